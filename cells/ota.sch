v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail, 32 x bias unit} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=fn}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {input pair, weak inversion, L 1u keeps Cgs low} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=fp}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {input pair} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M3 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=fn}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {folding source, 10 x reference diode} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M4 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=fp}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {folding source} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=fn}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {cascode, wide for low Vdsat} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=fp}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {cascode} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 400 200 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 440 230 0 1 {name=l31 lab=sp}
C {lab_pin.sym} 440 200 0 1 {name=l32 lab=vss}
T {cascode} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=vss}
T {cascode} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 1240 200 0 0 {name=l38 lab=cmg}
C {lab_pin.sym} 1280 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l40 lab=vss}
T {sink under CMFB, 2 x replica} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l41 lab=sn}
C {lab_pin.sym} 1660 200 0 0 {name=l42 lab=cmg}
C {lab_pin.sym} 1700 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1700 200 0 1 {name=l44 lab=vss}
T {sink under CMFB} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CC1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 2100 230 0 1 {name=l46 lab=cms}
T {sense, 100 fF} 2160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CC2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 0 430 0 1 {name=l48 lab=cms}
T {sense, 100 fF} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=CR1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l49 lab=rtp}
C {lab_pin.sym} 420 430 0 1 {name=l50 lab=rbp}
T {refresh, 100 fF keeps injection small} 480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CR2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l51 lab=rtn}
C {lab_pin.sym} 840 430 0 1 {name=l52 lab=rbn}
T {refresh} 900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l53 lab=rtp}
C {lab_pin.sym} 1240 400 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 1280 430 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 1280 400 0 1 {name=l56 lab=vss}
T {refresh to output in p1} 1320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MS1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l57 lab=rtp}
C {lab_pin.sym} 1660 400 0 0 {name=l58 lab=p1b}
C {lab_pin.sym} 1700 370 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 1700 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l61 lab=rtn}
C {lab_pin.sym} 2080 400 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 2120 430 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 2120 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=rtn}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=p1b}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MS3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l69 lab=rtp}
C {lab_pin.sym} 400 600 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 440 630 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 440 600 0 1 {name=l72 lab=vss}
T {refresh to vcm in p2} 480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MS3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l73 lab=rtp}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=p2b}
C {lab_pin.sym} 860 570 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 860 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MS4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l77 lab=rtn}
C {lab_pin.sym} 1240 600 0 0 {name=l78 lab=p2}
C {lab_pin.sym} 1280 630 0 1 {name=l79 lab=vcm}
C {lab_pin.sym} 1280 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MS4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l81 lab=rtn}
C {lab_pin.sym} 1660 600 0 0 {name=l82 lab=p2b}
C {lab_pin.sym} 1700 570 0 1 {name=l83 lab=vcm}
C {lab_pin.sym} 1700 600 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l85 lab=rbp}
C {lab_pin.sym} 2080 600 0 0 {name=l86 lab=p1}
C {lab_pin.sym} 2120 630 0 1 {name=l87 lab=cms}
C {lab_pin.sym} 2120 600 0 1 {name=l88 lab=vss}
T {near 0.3 V, NMOS alone} 2160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l89 lab=rbn}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=p1}
C {lab_pin.sym} 20 830 0 1 {name=l91 lab=cms}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l93 lab=rbp}
C {lab_pin.sym} 400 800 0 0 {name=l94 lab=p2}
C {lab_pin.sym} 440 830 0 1 {name=l95 lab=vbcm}
C {lab_pin.sym} 440 800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l97 lab=rbn}
C {lab_pin.sym} 820 800 0 0 {name=l98 lab=p2}
C {lab_pin.sym} 860 830 0 1 {name=l99 lab=vbcm}
C {lab_pin.sym} 860 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MP1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 1240 800 0 0 {name=l102 lab=prst}
C {lab_pin.sym} 1280 830 0 1 {name=l103 lab=vcm}
C {lab_pin.sym} 1280 800 0 1 {name=l104 lab=vss}
T {preset outputs to vcm while rst_n is low} 1320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MP1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 1660 800 0 0 {name=l106 lab=prstb}
C {lab_pin.sym} 1700 770 0 1 {name=l107 lab=vcm}
C {lab_pin.sym} 1700 800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MP2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 2080 800 0 0 {name=l110 lab=prst}
C {lab_pin.sym} 2120 830 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 2120 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l113 lab=outn}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=prstb}
C {lab_pin.sym} 20 970 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 20 1000 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l117 lab=cms}
C {lab_pin.sym} 400 1000 0 0 {name=l118 lab=prst}
C {lab_pin.sym} 440 1030 0 1 {name=l119 lab=vbcm}
C {lab_pin.sym} 440 1000 0 1 {name=l120 lab=vss}
T {preset CMFB node to its bias} 480 1040 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l121 lab=cms}
C {lab_pin.sym} 820 1000 0 0 {name=l122 lab=p1b}
C {lab_pin.sym} 860 1030 0 1 {name=l123 lab=cms}
C {lab_pin.sym} 860 1000 0 1 {name=l124 lab=vss}
T {dummy as large as one of MS5 and MS6, takes back the half channel that each leaves on cms as p1 falls} 900 1040 0 0 0.2 0.2 {}
C {iopin.sym} -300 160 0 0 {name=p5 lab=cms}
C {ipin.sym} -300 200 0 0 {name=p6 lab=cmg}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -300 280 0 0 {name=p8 lab=vbp}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -300 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} -300 400 0 0 {name=p11 lab=vbnc}
C {ipin.sym} -300 440 0 0 {name=p12 lab=vbcm}
C {ipin.sym} -300 480 0 0 {name=p13 lab=p1}
C {ipin.sym} -300 520 0 0 {name=p14 lab=p1b}
C {ipin.sym} -300 560 0 0 {name=p15 lab=p2}
C {ipin.sym} -300 600 0 0 {name=p16 lab=p2b}
C {ipin.sym} -300 640 0 0 {name=p17 lab=prst}
C {ipin.sym} -300 680 0 0 {name=p18 lab=prstb}
C {iopin.sym} -300 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -300 760 0 0 {name=p20 lab=vss}
