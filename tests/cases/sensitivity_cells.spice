* The cells of the sensitivity bench, cut down: the core's parts by net as in its drawn view, and a replica with nets of the same names
.subckt lna_core g s1 x y ybias rfout t vb1 vb2 vaux vdd vss
X9 x ccg cap_cmim l=24u w=24u
X17 vb2 vdd cap_cmim l=50u w=50u
X78 x trap cap_cmim l=13.6u w=13.6u
X205 ccg auxg vss rppd l=0.7u w=2u
X235 trap t vss rppd l=0.5u w=27u
Cw10 auxg x 6.82845e-15
Cw16 ccg vss 7.63694e-15
Cw55 trap x 1.83709e-15
Cw68 vss x 5.00813e-14
Cw71 x y
+ 2.1435e-14
Cw72 xy ybias 1.4141e-16
Rfloat0 x_wire 0 1e15
XA0 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1 pre_layout=0
.ends lna_core
.subckt aux_replica vdac x trap vdd vss
X1 x trap cap_cmim l=13.6u w=13.6u
C1 x vss 1f
.ends aux_replica
