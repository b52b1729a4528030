* aux_replica: aux device copy (four units, as many as the aux) with cascode, R_rep and R_ref, switched by rep_en
* lrep sets the trip current, I_rep = Ithr * R_ref / R_rep (4 Ithr when lrep equals lref).
* wfloor sets the replica drain level through the cascode bias.
.subckt aux_replica vdac ithr rep_en vrep vthr vdd vss lrep=17.3u lref=10.6u wfloor=4.5u

* replica, four aux units
Xrep1 nrd vdac vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xrep2 nrd vdac vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xrep3 nrd vdac vss vss sg13_lv_nmos w=2u l=0.13u ng=2
Xrep4 nrd vdac vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* cascode, gate pulled to vss when off so it doubles as the branch switch
* It is 128 um wide, about 4 uA/um at the trip, because at ss_cold its gate can't rise above vdd.
Xcas vrep vcas nrd vss sg13_lv_nmos w=128u l=0.13u ng=64

* cascode bias: a 1/32 cascode copy on a y-like diode
Xtop vcas vcas nfloor vss sg13_lv_nmos w=4u l=0.13u ng=2
Xfloor nfloor nfloor vss vss sg13_lv_nmos w={wfloor} l=0.13u ng=2
Xbias nfeed vcas vss rhigh w=1u l=12.5u
Xfeed nfeed rep_off vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xclamp vcas rep_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* enable inverter
Xoffn rep_off rep_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xoffp rep_off rep_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* load and reference strips, same width so the ratio holds over rppd corners
Xrep_a vdd vrep vss rppd w=2u l={lrep}
Xrep_b vdd vrep vss rppd w=2u l={lrep}
Xref_a vdd nref vss rppd w=2u l={lref}
Xref_b nref vthr vss rppd w=2u l={lref}

* reference switch below vthr, so its drop stays out of the comparison (16 um keeps ithr above 0.4 V at ss_cold)
Xrefsw vthr rep_en ithr vss sg13_lv_nmos w=16u l=0.13u ng=8

* filters against comparator kickback, returned to vdd so supply moves both inputs alike
Xfrep vrep vdd cap_cmim w=14u l=14u
Xfthr vthr vdd cap_cmim w=14u l=14u

* wire loads until drawn
Xwire_vrep vrep vss cparasitic c=10f
Xwire_vthr vthr vss cparasitic c=10f
Xwire_nrd nrd vss cparasitic c=10f
.ends aux_replica
