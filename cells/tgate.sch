v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
T {switch pair} -60 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.28u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {L=0.28u lowers VT, 20k at slow_cold} -60 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=M2 l=0.15u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 150 0 1 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {short L, least gate area for 20k} 200 165 0 0 0.2 0.2 {}
