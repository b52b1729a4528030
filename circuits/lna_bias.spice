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
* Mp1 feeds four vb1 diodes, so it is four copies of the 8.3 um device that fed one.
* With one vb1 and one vb2 diode, their mismatch alone moved M1's and M2's currents by 5.3%
* and 5.9% sigma at tt, and the transistors' best code from 21 to beyond 31 over four seeds
* (design review, C10). The kit draws each instance's length error once, whatever its finger
* count, so the diodes are four instances each, not four fingers: that halves their part,
* for 0.63 mW.
XMp1a vb1 pref vdd vdd sg13_lv_pmos w=8.3u l=0.5u ng=1
XMp1b vb1 pref vdd vdd sg13_lv_pmos w=8.3u l=0.5u ng=1
XMp1c vb1 pref vdd vdd sg13_lv_pmos w=8.3u l=0.5u ng=1
XMp1d vb1 pref vdd vdd sg13_lv_pmos w=8.3u l=0.5u ng=1
* idac is 7 uA so that the aux-type diode puts the window around the 24-unit bank's null
XMpdac idac pref vdd vdd sg13_lv_pmos w=0.7u l=0.5u ng=1

* vb1 diode: four instances, each a 5 um finger of M1 trimmed for its higher drain voltage
XMn1a vb1 vb1 vss vss sg13_lv_nmos w=6.3u l=0.13u ng=1
XMn1b vb1 vb1 vss vss sg13_lv_nmos w=6.3u l=0.13u ng=1
XMn1c vb1 vb1 vss vss sg13_lv_nmos w=6.3u l=0.13u ng=1
XMn1d vb1 vb1 vss vss sg13_lv_nmos w=6.3u l=0.13u ng=1

* vb2 diode: four instances of one finger of M2, source resistors copy Ld's drop.
* Mn2 sets I2 near 3.8 mA at tt. Each step of I2 from 2.7 mA made the native IM3 more
* expansive and the aux's null deeper, for 0.6 mW a step.
* Each Mn2, Rd and Mp2 is the one-instance path that I2 was set with (Rd then 1/40 of the
* loss of a 1.18 nH Ld); four in parallel carry four times its current at the same drop (C10).
XMn2a vb2 vb1 vss vss sg13_lv_nmos w=7u l=0.13u ng=1
XMn2b vb2 vb1 vss vss sg13_lv_nmos w=7u l=0.13u ng=1
XMn2c vb2 vb1 vss vss sg13_lv_nmos w=7u l=0.13u ng=1
XMn2d vb2 vb1 vss vss sg13_lv_nmos w=7u l=0.13u ng=1
XRda vdd pd2 vss rppd w=1u l=1.05u
XRdb vdd pd2 vss rppd w=1u l=1.05u
XRdc vdd pd2 vss rppd w=1u l=1.05u
XRdd vdd pd2 vss rppd w=1u l=1.05u
XMp2a vb2 vb2 pd2 vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMp2b vb2 vb2 pd2 vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMp2c vb2 vb2 pd2 vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMp2d vb2 vb2 pd2 vdd sg13_lv_pmos w=5u l=0.13u ng=1

* replica reference, 112 uA sourced from pref, flat with iref
* The reference's temperature law is the ratio of R_ref (rsil) to R_rep (rhigh) in aux_replica.
* The same length as Mp0 so that the ratio tracks over the corners. The long sink that mirrors it
* sits in aux_replica behind rep_en, so that it draws nothing after calibration.
XMpthr ithr pref vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=2
.ends lna_bias
