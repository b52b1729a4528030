* kayfold_analog: LNA core, coils, bias and the calibration path
.subckt kayfold_analog rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd_rf vss_rf vdd vss
+ lg=3.75n ls=0.34n ld=0.84n lo=2.5n lt=0.8n

* signal path
XLg rfin g coil l={lg}
XLs s1 vss_rf coil l={ls}
XLd vdd_rf x coil l={ld}
XLo y ybias coil l={lo}
XLt t vss_rf coil l={lt}
Xcore g s1 x y ybias rfout t vb1 vb2 vdac vdd vss lna_core

* bias
Xbias iref en vb1 vb2 ithr idac vdd vss lna_bias

* calibration
Xdac d4 d3 d2 d1 d0 idac vdac vdd vss aux_dac
Xreplica vdac ithr rep_en vrep vthr vdd vss aux_replica
Xcmp vrep vthr cmp_clk rep_en cmp vdd vss comparator

* wire loads
XPvdac vdac vss cparasitic c=10f
XPvrep vrep vss cparasitic c=5f
XPvthr vthr vss cparasitic c=5f
Xwires g s1 x y t vrep vthr vss wire_loads
.ends kayfold_analog
