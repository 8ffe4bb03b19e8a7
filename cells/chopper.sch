v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopper} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ip}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=op}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=chop}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=chopb}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vss}
T {straight path, chop high} -60 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.28u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=chop}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {8 fingers, about 2.5k at slow_cold: its noise sits at the input} -60 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=M2 l=0.15u w=11.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l5 sig_type=std_logic lab=ip}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 280 150 0 1 {name=l7 sig_type=std_logic lab=op}
C {lab_pin.sym} 280 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {8 fingers, sized with the NMOS} 200 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=M3 l=0.28u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 500 120 0 0 {name=l10 sig_type=std_logic lab=chop}
C {lab_pin.sym} 540 150 0 1 {name=l11 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {8 fingers, about 2.5k at slow_cold: its noise sits at the input} 460 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 120 0 0 {name=M4 l=0.15u w=11.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 760 120 0 0 {name=l14 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 800 150 0 1 {name=l15 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {8 fingers, sized with the NMOS} 720 165 0 0 0.2 0.2 {}
T {crossed path, chopb high} -60 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M5 l=0.28u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 440 0 0 {name=l18 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=vss}
T {8 fingers, about 2.5k at slow_cold: its noise sits at the input} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M6 l=0.15u w=11.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 440 0 0 {name=l22 sig_type=std_logic lab=chop}
C {lab_pin.sym} 280 470 0 1 {name=l23 sig_type=std_logic lab=op}
C {lab_pin.sym} 280 440 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {8 fingers, sized with the NMOS} 200 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M7 l=0.28u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l25 sig_type=std_logic lab=ip}
C {lab_pin.sym} 500 440 0 0 {name=l26 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 540 470 0 1 {name=l27 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {8 fingers, about 2.5k at slow_cold: its noise sits at the input} 460 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=M8 l=0.15u w=11.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l29 sig_type=std_logic lab=ip}
C {lab_pin.sym} 760 440 0 0 {name=l30 sig_type=std_logic lab=chop}
C {lab_pin.sym} 800 470 0 1 {name=l31 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 440 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {8 fingers, sized with the NMOS} 720 485 0 0 0.2 0.2 {}
