* two RF instances on gate, one of three fingers each, and a PMOS of four on vb2
.subckt core x gate s1 y vb2 vdd vss
XM1_0 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_1 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM2_0 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM4 y y vss vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends core
