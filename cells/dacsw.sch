v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference switches} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=bot}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vrefp}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vrefn}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=upb}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=dn}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=mid}
C {ipin.sym} -400 10 0 0 {name=p8 lab=midb}
C {iopin.sym} -400 40 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 70 0 0 {name=p10 lab=vss}
T {reference switches} -60 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=bot}
C {lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {13k to 0.9 V at slow_cold} -60 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 120 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l5 sig_type=std_logic lab=bot}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 150 0 1 {name=l7 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 280 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {12k to 0.3 V at slow_cold} 200 165 0 0 0.2 0.2 {}
T {common-mode gate} -60 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M3 l=0.28u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=vss}
T {same as tgate} -60 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M4 l=0.15u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l13 sig_type=std_logic lab=bot}
C {lab_pin.sym} 240 440 0 0 {name=l14 sig_type=std_logic lab=midb}
C {lab_pin.sym} 280 470 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 440 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same as tgate} 200 485 0 0 0.2 0.2 {}
