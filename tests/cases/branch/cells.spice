* a small netlist in the shape of lna_bias and lna_core, for the branch bench's tests
.subckt lna_bias iref en vb1 vb2 ithr idac vdd vss
XMp0 pref pref vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XMp1a vb1 pref vdd vdd sg13_lv_pmos w=8.3u l=0.5u ng=1
XMn1a vb1 vb1 vss vss sg13_lv_nmos w=6.3u l=0.13u ng=1
XMn2a vb2 vb1 vss vss sg13_lv_nmos w=7u l=0.13u ng=1
XRda vdd pd2 vss rppd w=1u l=1.05u
XMp2a vb2 vb2 pd2 vdd sg13_lv_pmos w=5u l=0.13u ng=1
.ends lna_bias
.subckt lna_core g s1 x y ybias rfout t vb1 vb2 vaux vdd vss
XCin g gate cap_cmim w=50u l=50u
XRb1 vb1 gate vss rhigh w=0.5u l=8u
XM1_0 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM2_0 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XA0 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
.ends lna_core
.subckt aux_dac a b
XMx a b b b sg13_lv_nmos w=1u l=0.13u ng=1
.ends aux_dac
