v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD0 l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {reference diode, 0.5 uA from the pin; 0.8 um wide so that OTA 1 sources are 10 x (5 uA), which the drawn integrator's settling needs} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1 l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=vbn1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {0.156 uA} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP2 l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=vbn2}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {0.156 uA} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP3 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=rep1f}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {OTA 1 half circuit at half scale, source 2.5 uA} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP4 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=rep2f}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbp2}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {OTA 2 half circuit at half scale, source 0.625 uA} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP5 l=2u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=vbnc}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {0.156 uA} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vbn1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=vbn1}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {OTA 1 tail is 32 x} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l29 lab=vbn2}
C {lab_pin.sym} 400 200 0 0 {name=l30 lab=vbn2}
C {lab_pin.sym} 440 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l32 lab=vss}
T {OTA 2 tail is 8 x, a quarter of OTA 1} 480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l33 lab=rep1s}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=vbcm1}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=vss}
T {sink replica, takes what the source leaves, 1.25 uA} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MN4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l37 lab=rep2s}
C {lab_pin.sym} 1240 200 0 0 {name=l38 lab=vbcm2}
C {lab_pin.sym} 1280 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l40 lab=vss}
T {sink replica, takes what the source leaves, 0.31 uA} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN5 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l41 lab=vbnc}
C {lab_pin.sym} 1660 200 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 1700 230 0 1 {name=l43 lab=nbncs}
C {lab_pin.sym} 1700 200 0 1 {name=l44 lab=vss}
T {cascode bias, two stacked diodes near 0.5 V} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN8 l=10u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l45 lab=nbncs}
C {lab_pin.sym} 2080 200 0 0 {name=l46 lab=nbncs}
C {lab_pin.sym} 2120 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l48 lab=vss}
T {lower diode, 0.21 V at fast_hot and 0.30 V at slow_cold, so OTA 1's sink keeps 0.2 V of VDS at fast_hot. The long channel narrows the spread over the corners.} 2160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN6 l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vbp2}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=vbn1}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {0.156 uA into the OTA 2 source diode} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MP6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l53 lab=vbp2}
C {lab_pin.sym} 400 400 0 0 {name=l54 lab=vbp2}
C {lab_pin.sym} 440 370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l56 lab=vdd}
T {OTA 2 sources are 8 x at a quarter of the density} 480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MN7 l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l57 lab=vbpc}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=vbn1}
C {lab_pin.sym} 860 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l60 lab=vss}
T {0.156 uA} 900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MP7 l=6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l61 lab=vbpc}
C {lab_pin.sym} 1240 400 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 1280 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l64 lab=vdd}
T {long diode sets the PMOS cascode gate} 1320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=CD1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 1 {name=l65 lab=vbnc}
C {lab_pin.sym} 1680 430 0 1 {name=l66 lab=vss}
T {decouples switching kicks, 100 fF} 1740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CD2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l67 lab=vbpc}
C {lab_pin.sym} 2100 430 0 1 {name=l68 lab=vdd}
T {decouples switching kicks} 2160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l80 lab=rept1}
C {lab_pin.sym} -20 600 0 0 {name=l81 lab=vbn1}
C {lab_pin.sym} 20 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l83 lab=vss}
T {one tail finger, a quarter of OTA 1's tail} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MC1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l84 lab=vbcm1}
C {lab_pin.sym} 400 600 0 0 {name=l85 lab=vbpc}
C {lab_pin.sym} 440 570 0 1 {name=l86 lab=rep1f}
C {lab_pin.sym} 440 600 0 1 {name=l87 lab=vdd}
T {cascode finger as in OTA 1, so the source sees its drain voltage} 480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l88 lab=rept2}
C {lab_pin.sym} 820 600 0 0 {name=l89 lab=vbn2}
C {lab_pin.sym} 860 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l91 lab=vss}
T {one tail finger, a quarter of OTA 2's tail} 900 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l92 lab=vbcm2}
C {lab_pin.sym} 1240 600 0 0 {name=l93 lab=vbpc}
C {lab_pin.sym} 1280 570 0 1 {name=l94 lab=rep2f}
C {lab_pin.sym} 1280 600 0 1 {name=l95 lab=vdd}
T {cascode finger as in OTA 2} 1320 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MI1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l96 lab=rep1f}
C {lab_pin.sym} -20 800 0 0 {name=l97 lab=vcm}
C {lab_pin.sym} 20 830 0 1 {name=l98 lab=rept1}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=vss}
T {input finger at vcm, so the tail finger sees the tail's drain voltage} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MI2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l100 lab=rep2f}
C {lab_pin.sym} 820 800 0 0 {name=l101 lab=vcm}
C {lab_pin.sym} 860 830 0 1 {name=l102 lab=rept2}
C {lab_pin.sym} 860 800 0 1 {name=l103 lab=vss}
T {input finger at vcm} 900 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MK1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l104 lab=vbcm1}
C {lab_pin.sym} -20 1000 0 0 {name=l105 lab=vbnc}
C {lab_pin.sym} 20 1030 0 1 {name=l106 lab=rep1s}
C {lab_pin.sym} 20 1000 0 1 {name=l107 lab=vss}
T {sink cascode as in OTA 1 at half width, so the sink replica sees the sink's drain voltage} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MK2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l108 lab=vbcm2}
C {lab_pin.sym} 820 1000 0 0 {name=l109 lab=vbnc}
C {lab_pin.sym} 860 1030 0 1 {name=l110 lab=rep2s}
C {lab_pin.sym} 860 1000 0 1 {name=l111 lab=vss}
T {sink cascode as in OTA 2} 900 1040 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 40 0 0 {name=p2 lab=vbn1}
C {opin.sym} -300 80 0 0 {name=p3 lab=vbcm1}
C {opin.sym} -300 120 0 0 {name=p4 lab=vbp2}
C {opin.sym} -300 160 0 0 {name=p5 lab=vbn2}
C {opin.sym} -300 200 0 0 {name=p6 lab=vbcm2}
C {opin.sym} -300 240 0 0 {name=p7 lab=vbpc}
C {opin.sym} -300 280 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -300 300 0 0 {name=p11 lab=vcm}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vss}
