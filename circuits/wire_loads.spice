* wire_loads: estimated wiring of the core and the replica, for configurations that simulate their schematics
.subckt wire_loads g s1 x y t vrep vthr vss

* lna_core
XPg g vss cparasitic c=20f
XPs1 s1 vss cparasitic c=10f
XPx x vss cparasitic c=20f
XPy y vss cparasitic c=20f
* the trap's 5 fF sits on t, one Rt of about 7 ohm from the net between Ct and Rt
XPt t vss cparasitic c=5f

* aux_replica
* the replica drain's 20 fF sits on vrep, one switch of a few ohm away
XPvrep vrep vss cparasitic c=30f
XPvthr vthr vss cparasitic c=10f
.ends wire_loads
