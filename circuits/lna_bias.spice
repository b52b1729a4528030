* lna_bias: mirrors from iref for the core, the replica reference and the DAC
.subckt lna_bias iref en vb1 vb2 ithr idac vdd vss

* enable
XMi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsw pref en iref vss sg13_lv_nmos w=4u l=0.13u ng=2
XMpu pref en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpd vb1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMpu2 vb2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* pmos reference, 50 uA from iref
XMp0 pref pref vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XMp1 vb1 pref vdd vdd sg13_lv_pmos w=8.3u l=0.5u ng=1
* idac is 7 uA so that the aux-type diode puts the window around the 24-unit bank's null
XMpdac idac pref vdd vdd sg13_lv_pmos w=0.7u l=0.5u ng=1

* vb1 diode: one 5 um finger of M1, trimmed for its higher drain voltage
XMn1 vb1 vb1 vss vss sg13_lv_nmos w=6.3u l=0.13u ng=1

* vb2 diode: one finger of M2, source resistor copies Ld's drop at 1/40
* Mn2 sets I2 near 3.8 mA at tt. Each step of I2 from 2.7 mA made the native IM3 more
* expansive and the aux's null deeper, for 0.6 mW a step.
* Rd stays at 1/40 of the loss of a 1.18 nH Ld, and I2 above is set with it.
XMn2 vb2 vb1 vss vss sg13_lv_nmos w=7u l=0.13u ng=1
XRd vdd pd2 vss rppd w=1u l=1.05u
XMp2 vb2 vb2 pd2 vdd sg13_lv_pmos w=5u l=0.13u ng=1

* replica reference, 112 uA sourced from pref, flat with iref
* The reference's temperature law is the ratio of R_ref (rsil) to R_rep (rhigh) in aux_replica.
* The same length as Mp0 so that the ratio tracks over the corners. The long sink that mirrors it
* sits in aux_replica behind rep_en, so that it draws nothing after calibration.
XMpthr ithr pref vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=2
.ends lna_bias
