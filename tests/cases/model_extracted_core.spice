* lna_core in the form an extraction gives: devices renumbered, one finger each, drain and source swapped on every second finger
.subckt lna_core g s1 x y ybias rfout t vb1 vb2 vaux vdd vss
X0 x gate s1 vss sg13_lv_nmos ad=1.6p pd=10.6u as=1.8p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X1 s1 gate x vss sg13_lv_nmos ad=1.6p pd=10.6u as=1.8p ps=11u w=5u l=0.13u pre_layout=0 rfmode=1
X2 x gate s1 vss sg13_lv_nmos ad=1.6p pd=10.6u as=1.6p ps=10.6u w=5u l=0.13u pre_layout=0 rfmode=1
X3 y vb2 x vdd sg13_lv_pmos ad=1.6p pd=10.6u as=1.6p ps=10.6u w=5u l=0.13u pre_layout=0 rfmode=1
X4 vss auxg x vss sg13_lv_nmos ad=1.6p pd=10.6u as=1.6p ps=10.6u w=5u l=0.13u pre_layout=0 rfmode=1
X5 x auxg vss vss sg13_lv_nmos ad=1.6p pd=10.6u as=1.6p ps=10.6u w=5u l=0.13u pre_layout=0 rfmode=1
X6 ybias ybias vss vss sg13_lv_nmos ad=1.6p pd=10.6u as=1.6p ps=10.6u w=5u l=0.13u pre_layout=0
Cw0 x vss 2.1e-14
Cw1 gate s1 3.0e-15
.ends lna_core
