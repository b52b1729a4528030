* the same core as extracted: one device a finger, and one PMOS device of two fingers
.subckt core x gate s1 y vb2 vdd vss
X0 x gate s1 vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1
X1 s1 gate x vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1
+ ad=1p
X2 y vb2 x vdd sg13_lv_pmos w=10u l=0.13u ng=2 pre_layout=0 rfmode=1
X3 y y vss vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
Cw0 x vss 1e-15
.ends core
