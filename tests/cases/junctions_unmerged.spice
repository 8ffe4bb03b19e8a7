* the same cell with one instance per finger; the second switch finger is written
* with drain and source swapped

.subckt cell a b g bias vdd vss
X0 a g b vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.4u w=1u l=0.13u
X1 b g a vss sg13_lv_nmos ad=0.1p pd=0.6u as=0.2p ps=1.4u w=1u l=0.13u
X2 vdd bias a vdd sg13_lv_pmos ad=0.5p pd=3u as=0.4p ps=2.8u w=2u l=0.5u
X3 a bias vdd vdd sg13_lv_pmos ad=0.2p pd=1.2u as=0.3p ps=1.6u w=2u l=0.5u
X4 vdd bias a vdd sg13_lv_pmos ad=0.3p pd=1.6u as=0.2p ps=1.2u w=2u l=0.5u
X5 a bias vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.5p ps=3u w=2u l=0.5u
X6 b bias vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=57f ps=0.68u w=0.6u l=0.13u
C0 a vss 1.5f
C1 a b 0.2f
.ends
