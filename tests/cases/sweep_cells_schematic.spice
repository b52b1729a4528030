* The cells of bench model, schematic blocks
.subckt lna_core g s1 x y ybias rfout t vb1 vb2 vaux vdd vss
XM4 ybias ybias vss vss sg13_lv_nmos w=5u l=0.13u ng=1
XM2 y vb2 x vdd sg13_lv_pmos w=5u l=0.13u ng=1 rfmode=1
.ends lna_core
.subckt aux_replica vdac ithr rep_en vrep vthr vdd vss
Xthr_out ithr ithr ndiode_s vss sg13_lv_nmos w=5u l=4u ng=1
.ends aux_replica
