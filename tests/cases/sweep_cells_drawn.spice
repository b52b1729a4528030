* The cells of bench model, one device of each drawn block kept (the core's RF device as its drawn view regroups it)
.subckt lna_core g s1 x y ybias rfout t vb1 vb2 vaux vdd vss
X0 ybias ybias vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
XM2_0 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1 ad=5.3e-12 pd=3.2e-05 as=3.8e-12 ps=2.15e-05 pre_layout=0
.ends lna_core
.subckt aux_replica vdac ithr rep_en vrep vthr vdd vss
X0 ithr ithr ndiode_s vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=4u pre_layout=0
X1 nrd vdac vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0 rfmode=1
.ends aux_replica
