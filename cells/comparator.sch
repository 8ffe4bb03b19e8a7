v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=rst_n}
C {opin.sym} -400 -80 0 0 {name=p5 lab=d}
C {opin.sym} -400 -50 0 0 {name=p6 lab=db}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vss}
T {input pair and tail} -60 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {WL=8 um2 for about 2 mV offset sigma} -60 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 120 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l5 sig_type=std_logic lab=xn}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 150 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches M1} 200 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 120 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fast strobe, off in precharge} 460 165 0 0 0.2 0.2 {}
T {cross-coupled latch} -60 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l13 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 440 0 0 {name=l14 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 470 0 1 {name=l15 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 440 0 1 {name=l16 sig_type=std_logic lab=vss}
T {regeneration, L=1u for matching} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l17 sig_type=std_logic lab=ln}
C {lab_pin.sym} 240 440 0 0 {name=l18 sig_type=std_logic lab=lp}
C {lab_pin.sym} 280 470 0 1 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 440 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches M4} 200 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 440 0 0 {name=l22 sig_type=std_logic lab=ln}
C {lab_pin.sym} 540 470 0 1 {name=l23 sig_type=std_logic lab=lp}
C {lab_pin.sym} 540 440 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {regeneration, L=0.5u for matching} 460 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 440 0 0 {name=l26 sig_type=std_logic lab=lp}
C {lab_pin.sym} 800 470 0 1 {name=l27 sig_type=std_logic lab=ln}
C {lab_pin.sym} 800 440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matches M6} 720 485 0 0 0.2 0.2 {}
T {precharge} -60 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 790 0 1 {name=l31 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 760 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {resets lp in the low half} -60 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 760 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 730 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 760 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 790 0 1 {name=l35 sig_type=std_logic lab=ln}
C {lab_pin.sym} 280 760 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {resets ln} 200 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 760 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 760 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 790 0 1 {name=l39 sig_type=std_logic lab=xp}
C {lab_pin.sym} 540 760 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {clears xp, no memory} 460 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 760 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 730 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 760 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 790 0 1 {name=l43 sig_type=std_logic lab=xn}
C {lab_pin.sym} 800 760 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {clears xn} 720 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 760 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 730 0 1 {name=l45 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1040 790 0 1 {name=l46 sig_type=std_logic lab=vss}
T {wire load, matched} 980 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 760 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 730 0 1 {name=l47 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1300 790 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire load, matched} 1240 805 0 0 0.2 0.2 {}
T {reset inverter} -60 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l49 sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 1080 0 0 {name=l50 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 1110 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1080 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum logic} -60 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1080 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1050 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1080 0 0 {name=l54 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 280 1110 0 1 {name=l55 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 1080 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {minimum logic} 200 1125 0 0 0.2 0.2 {}
T {isolation buffers} -60 1320 0 0 0.3 0.3 {}
T {lp and ln are buffered twice because the latch state loads them unevenly and adds offset.} -60 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1430 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1400 0 1 {name=l57 sig_type=std_logic lab=lpb}
C {lab_pin.sym} -20 1430 0 0 {name=l58 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 1460 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1430 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wide pull-down: trips at 0.27 to 0.39 V over the corners, below the 0.46 to 0.58 V that both sides fall to before they part, so only the losing side sets the latch} -60 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1430 0 0 {name=M15 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1400 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1430 0 0 {name=l62 sig_type=std_logic lab=lp}
C {lab_pin.sym} 280 1460 0 1 {name=l63 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 280 1430 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {narrow long pull-up for the low threshold} 200 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1430 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1400 0 1 {name=l65 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 500 1430 0 0 {name=l66 sig_type=std_logic lab=ln}
C {lab_pin.sym} 540 1460 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1430 0 1 {name=l68 sig_type=std_logic lab=vss}
T {wide pull-down: trips at 0.27 to 0.39 V over the corners, below the 0.46 to 0.58 V that both sides fall to before they part, so only the losing side sets the latch} 460 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1430 0 0 {name=M17 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1400 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1430 0 0 {name=l70 sig_type=std_logic lab=ln}
C {lab_pin.sym} 800 1460 0 1 {name=l71 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 800 1430 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {narrow long pull-up for the low threshold} 720 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1430 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1400 0 1 {name=l73 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 1430 0 0 {name=l74 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1060 1460 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1430 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum logic} 980 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1430 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1400 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1430 0 0 {name=l78 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1320 1460 0 1 {name=l79 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 1430 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {minimum logic} 1240 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1630 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1600 0 1 {name=l81 sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 1630 0 0 {name=l82 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 20 1660 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1630 0 1 {name=l84 sig_type=std_logic lab=vss}
T {minimum logic} -60 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1630 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1630 0 0 {name=l86 sig_type=std_logic lab=lnb}
C {lab_pin.sym} 280 1660 0 1 {name=l87 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 1630 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {minimum logic} 200 1675 0 0 0.2 0.2 {}
T {set-reset latch} -60 1870 0 0 0.3 0.3 {}
T {The set side is an AOI gate so that rst overrides a decision made while rst_n is low.} -60 1900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1980 0 0 {name=l90 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 2010 0 1 {name=l91 sig_type=std_logic lab=q_n1}
C {lab_pin.sym} 20 1980 0 1 {name=l92 sig_type=std_logic lab=vss}
T {stacked pull-down} -60 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1980 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1950 0 1 {name=l93 sig_type=std_logic lab=q_n1}
C {lab_pin.sym} 240 1980 0 0 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 2010 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1980 0 1 {name=l96 sig_type=std_logic lab=vss}
T {stacked pull-down} 200 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 1 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 1980 0 0 {name=l98 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 2010 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1980 0 1 {name=l100 sig_type=std_logic lab=vss}
T {reset pull-down} 460 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1980 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1950 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1980 0 0 {name=l102 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 2010 0 1 {name=l103 sig_type=std_logic lab=q_p1}
C {lab_pin.sym} 800 1980 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {in series with reset} 720 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1980 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1980 0 0 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 2010 0 1 {name=l107 sig_type=std_logic lab=q_p1}
C {lab_pin.sym} 1060 1980 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {in series with reset} 980 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1980 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 1 {name=l109 sig_type=std_logic lab=q_p1}
C {lab_pin.sym} 1280 1980 0 0 {name=l110 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1320 2010 0 1 {name=l111 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 1980 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {in series with reset} 1240 2025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l113 sig_type=std_logic lab=qb_n1}
C {lab_pin.sym} -20 2180 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 2210 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2180 0 1 {name=l116 sig_type=std_logic lab=vss}
T {stacked pull-down} -60 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2180 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2150 0 1 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 240 2180 0 0 {name=l118 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 2210 0 1 {name=l119 sig_type=std_logic lab=qb_n1}
C {lab_pin.sym} 280 2180 0 1 {name=l120 sig_type=std_logic lab=vss}
T {stacked pull-down} 200 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2180 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2150 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2180 0 0 {name=l122 sig_type=std_logic lab=rn}
C {lab_pin.sym} 540 2210 0 1 {name=l123 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 2180 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {single pull-up} 460 2225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2180 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2150 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 2180 0 0 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 2210 0 1 {name=l127 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 2180 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {single pull-up} 720 2225 0 0 0.2 0.2 {}
T {output buffers} -60 2420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l129 sig_type=std_logic lab=qx}
C {lab_pin.sym} -20 2500 0 0 {name=l130 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 2530 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2500 0 1 {name=l132 sig_type=std_logic lab=vss}
T {minimum logic} -60 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2500 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2470 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2500 0 0 {name=l134 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 2530 0 1 {name=l135 sig_type=std_logic lab=qx}
C {lab_pin.sym} 280 2500 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {minimum logic} 200 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2500 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2470 0 1 {name=l137 sig_type=std_logic lab=d}
C {lab_pin.sym} 500 2500 0 0 {name=l138 sig_type=std_logic lab=qx}
C {lab_pin.sym} 540 2530 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2500 0 1 {name=l140 sig_type=std_logic lab=vss}
T {drives the DAC logic} 460 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2500 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2470 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 2500 0 0 {name=l142 sig_type=std_logic lab=qx}
C {lab_pin.sym} 800 2530 0 1 {name=l143 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 2500 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {drives the DAC logic} 720 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2500 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2470 0 1 {name=l145 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1020 2500 0 0 {name=l146 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 2530 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2500 0 1 {name=l148 sig_type=std_logic lab=vss}
T {minimum logic} 980 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2500 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2470 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2500 0 0 {name=l150 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 2530 0 1 {name=l151 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1320 2500 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {minimum logic} 1240 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l153 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 2700 0 0 {name=l154 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 20 2730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l156 sig_type=std_logic lab=vss}
T {drives the DAC logic} -60 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2700 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2670 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2700 0 0 {name=l158 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 280 2730 0 1 {name=l159 sig_type=std_logic lab=db}
C {lab_pin.sym} 280 2700 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {drives the DAC logic} 200 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 960 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 930 0 1 {name=lw1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 990 0 1 {name=lw2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1170 960 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1170 930 0 1 {name=lw3 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1170 990 0 1 {name=lw4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 960 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 930 0 1 {name=lw5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 990 0 1 {name=lw6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1430 960 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1430 930 0 1 {name=lw7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1430 990 0 1 {name=lw8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 960 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 930 0 1 {name=lw9 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1560 990 0 1 {name=lw10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1690 960 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1690 930 0 1 {name=lw11 sig_type=std_logic lab=q}
C {lab_pin.sym} 1690 990 0 1 {name=lw12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 960 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=lw13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 990 0 1 {name=lw14 sig_type=std_logic lab=vss}
T {wire loads of the latch nodes, which also keep the regeneration from stalling the simulator} 1040 1020 0 0 0.2 0.2 {}
