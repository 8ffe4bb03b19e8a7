* switch of two fingers and a mirror of four, merged as ext2spice writes them

.subckt cell a b g bias vdd vss
X0 a g b vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.4u w=1u l=0.13u M=2
X1 vdd bias a vdd sg13_lv_pmos ad=0.5p pd=3u as=0.4p ps=2.8u w=2u l=0.5u M=4
X2 b bias vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=57f ps=0.68u w=0.6u l=0.13u
C0 a vss 1.5f
C1 a b 0.2f
.ends
