* a drawn core cut to one M1 instance, one aux unit and two wiring capacitors, with a bias and a coil
.subckt lna_core g s1 x y ybias rfout t vb1 vb2 vaux vdd vss
XM1_0 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 pre_layout=0
XM2_0 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1 pre_layout=0
XA0 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1 pre_layout=0
XRaux vaux auxg vss rhigh w=0.5u l=6u
Cw29 gate x 3.31003e-15
Cw49 s1 x 1.91597e-14
.ends lna_core

.subckt lna_bias iref en vb1 vb2 ithr idac vdd vss
R1 iref vb1 10k
R2 vb2 vss 10k
.ends lna_bias

.subckt coil a b l=2n
L1 a b {l}
.ends coil
