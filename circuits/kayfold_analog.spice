* kayfold_analog: LNA core, coils, bias and the calibration path
.subckt kayfold_analog rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd_rf vss_rf vdd vss
+ lg=4.8n ls=0.34n ld=0.84n lo=2.5n lt=0.4n

* signal path
* Lg (4.8 nH) centres the match on M1 as drawn, whose three-finger instances carry less
* gate charge than single fingers do. Lt (0.4 nH) puts the trap's resonance near 15 GHz,
* so that x sees Rt and about -30 ohm at 2f. That turns the 2f interaction until the
* native IM3 is nearly real at tt, where the aux's own term can null it. At 0.8 nH, a
* short at 2f, the native sat at -59 and -81 degrees and the aux gave 0.3 dB.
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
