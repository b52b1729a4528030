* aux_replica: aux copy of 24 units with cascode, R_rep and R_ref, switched by rep_en
* lrep sets the trip current, I_rep = Ithr * lref / lrep.
* wfloor sets the replica drain level through the cascode bias.
.subckt aux_replica vdac ithr rep_en vrep vthr vdd vss lrep=45u lref=10.6u wfloor=4.5u

* replica, 24 aux units
* The same 10 um units as the aux bank, so that at the trip the replica carries the aux's current.
Xrep1 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep2 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep3 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep4 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep5 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep6 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep7 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep8 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep9 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep10 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep11 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep12 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep13 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep14 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep15 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep16 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep17 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep18 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep19 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep20 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep21 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep22 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep23 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xrep24 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* cascode, gate pulled to vss when off so it doubles as the branch switch
* It is 128 um wide because at ss_cold its gate can't rise above vdd; at the weak-inversion trip it runs far below 1 uA/um.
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
* R_rep is two long strips in series because the weak-inversion trip is only about 35 uA.
Xrep_a vdd nrep vss rppd w=2u l={lrep}
Xrep_b nrep vrep vss rppd w=2u l={lrep}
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
