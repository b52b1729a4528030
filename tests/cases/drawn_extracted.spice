* tests/cases: a core as signoff extracts it, one device a finger: six NMOS fingers on gate
* (drains on x or s1, areas 0.5p on the x side and 1.5p on the s1 side), four PMOS fingers on
* vb2, a diode-connected NMOS and a wiring capacitor
.subckt core x gate s1 y vb2 vdd vss
X0 x gate s1 vss sg13_lv_nmos ad=0.5p pd=2u as=1.5p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X1 s1 gate x vss sg13_lv_nmos ad=1.5p pd=4u as=0.5p ps=2u w=5u l=0.13u pre_layout=0 rfmode=1
X2 x gate s1 vss sg13_lv_nmos ad=0.5p pd=2u as=1.5p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X5 s1 gate x vss sg13_lv_nmos ad=1.5p pd=4u as=0.5p ps=2u w=5u l=0.13u pre_layout=0 rfmode=1
X6 x gate s1 vss sg13_lv_nmos ad=0.5p pd=2u as=1.5p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X10 s1 gate x vss sg13_lv_nmos ad=1.5p pd=4u as=0.5p ps=2u w=5u l=0.13u pre_layout=0 rfmode=1
X7 y vb2 x vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=5u l=0.13u pre_layout=0 rfmode=1
X8 x vb2 y vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=5u l=0.13u pre_layout=0 rfmode=1
X9 y vb2 x vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=5u l=0.13u pre_layout=0 rfmode=1
X11 x vb2 y vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=5u l=0.13u pre_layout=0 rfmode=1
X3 y y vss vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=0.13u pre_layout=0
Cw0 x vss 1e-15
.ends core
