* aux_replica: 48 aux units with their drain near x's level, R_rep and R_ref, switched by rep_en
.subckt aux_replica vdac ithr rep_en vrep vthr vdd vss lrep=3.36u lref=34.8u

* replica, 48 aux units
* Twice the aux bank in the same unit and model, to be interleaved with it. The replica's own
* mismatch then adds half the aux's variance to the trip.
Xrep1 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep2 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep3 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep4 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep5 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep6 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep7 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep8 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep9 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep10 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep11 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep12 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep13 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep14 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep15 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep16 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep17 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep18 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep19 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep20 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep21 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep22 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep23 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep24 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep25 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep26 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep27 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep28 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep29 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep30 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep31 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep32 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep33 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep34 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep35 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep36 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep37 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep38 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep39 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep40 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep41 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep42 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep43 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep44 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep45 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep46 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep47 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
Xrep48 nrd vdac vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

* drain switch, with vrep sensed above it
* The switch carries the replica current only, so at 80 um it drops about 2.5 mV and keeps the
* drain within a few mV of vrep. Its drop is not part of the comparison.
Xsw vrep rep_off nrd vdd sg13_lv_pmos w=80u l=0.13u ng=16

* enable inverter
Xoffn rep_off rep_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xoffp rep_off rep_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* load and reference strips, of two types so that their ratio carries the reference's law
* The trip current is ithr * R_ref / R_rep. R_ref is rsil (+3100 ppm/K) and R_rep is rhigh
* (-2300 ppm/K), so the trip current rises 2.4 times from -40 to 125 C, in the direction of the
* aux's best current (calibration note, the law). Both drop about 28 mV at the trip at tt, 10 mV
* more than Ld, so that the replica's drain sits near x; the drop follows ithr and rsil only.
* R_rep, two rhigh halves in parallel, about 240 ohm; 34 um2 each for matching
Xrep_a vdd vrep vss rhigh w=10u l={lrep}
Xrep_b vdd vrep vss rhigh w=10u l={lrep}
* R_ref, two rsil halves in series, about 250 ohm (35 squares)
Xref_a vdd nref vss rsil w=2u l={lref}
Xref_b nref vthr vss rsil w=2u l={lref}

* reference sink, a long 1:1 mirror of the bias block's ithr
* One LSB is under 10% of current, so each side is 160 um2 at L = 4 um. It is wide so that its
* low Vgs keeps the bias block's PMOS source out of triode at 1.08 V (at 10 um it lost 11% at
* ss_hot). The mirror is switched in its sources by equal switches carrying equal current, so
* that their drops cancel.
Xthr_diode ithr ithr ndiode_s vss sg13_lv_nmos w=40u l=4u ng=8
Xthr_out nsink ithr nsink_s vss sg13_lv_nmos w=40u l=4u ng=8
Xthr_on ndiode_s rep_en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
Xsink_on nsink_s rep_en vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* cascode below vthr, so that the sink's drain sits one Vgs below vdd rather than at vthr; it is
* still above the diode's drain, which leaves ithr 5% high at 1.32 V (calibration note)
Xrefcas vthr rep_en nsink vss sg13_lv_nmos w=16u l=0.13u ng=8

* filters against comparator kickback, returned to vdd so that supply moves both inputs alike
Xfrep vrep vdd cap_cmim w=14u l=14u
Xfthr vthr vdd cap_cmim w=14u l=14u

.ends aux_replica
