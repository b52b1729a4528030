* lna_core: folded-cascode LNA core with a 2f termination and a weak-inversion IM3-cancelling aux on the fold node
.subckt lna_core g s1 x y ybias rfout t vb1 vb2 vaux vdd vss

* input device
* Ten RF-model instances of 15 um (3 fingers of 5 um), one for each gate feed of the
* layout, because the RF model puts about 40 ohm of gate resistance on every instance.
* Together they carry 2.5 mA at gm/ID of about 11, where M1's own IM3 is expansive.
* Cin is large so that it takes little of Lg, whose loss is a fifth of the noise when hot.
XCin g gate cap_cmim w=50u l=50u
* Rb1 is 16 squares of rhigh. With the fold node on Ld = 0.84 nH and the trap, K stays
* above 4 at every corner, so the first cut's short Rb1 and its 0.06 dB of NF are not needed.
XRb1 vb1 gate vss rhigh w=0.5u l=8u
XM1_0 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_1 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_2 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_3 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_4 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_5 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_6 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_7 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_8 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
XM1_9 x gate s1 vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1
* Cex stays. Without it S21 rises 0.5 dB, but in the two-tone runs at tt the native OIP3
* falls 1 dB and the aux's null on the lower sideband is lost.
XCex gate s1 cap_cmim w=3.5u l=3.5u

* folded common gate
* Ten instances of 20 um (4 fingers of 5 um), one per gate feed. The 200 um in all
* keep M2's Vsd,sat low, since the swing at y sets the output-side IM3.
XM2_0 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_1 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_2 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_3 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_4 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_5 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_6 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_7 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_8 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1
XM2_9 y vb2 x vdd sg13_lv_pmos w=20u l=0.13u ng=4 rfmode=1

* 2f termination, Lt outside
* Ct (0.28 pF) with Lt = 0.4 nH resonates near 15 GHz, well above 2f, so x sees Rt in
* series with about -30 ohm at 2f. Tuned as a short at 2f (0.8 nH) it left the drawn core's
* native IM3 in quadrature. Rt (about 7 ohm) holds the phase when cap_cmim moves.
XCt x trap cap_cmim w=13.6u l=13.6u
* The kit draws rppd no shorter than 0.5 um, so Rt is 27 um wide at that length. Its ends
* take 35 ohm um each, which leaves the total at the 7.4 ohm of the first 20 x 0.3 um.
XRt trap t vss rppd w=27u l=0.5u

* aux, 24 units on the fold node
* 24 x 10 um at L = 0.13 um is 31 um2 of gate, twice the mismatch budget's floor. In weak
* inversion more units at the same current cost no gain, and each unit is one gate feed.
* Its drain on x keeps about 1.1 V across it.
* Cc (0.87 pF) is about seven times the bank's gate capacitance.
* Rs (126 ohm) with the bank's gate capacitance delays the gate by about 18 degrees at
* 5.2 GHz. That turns the aux's IM3 onto the native IM3, which is not real on the RF model,
* so that one bias nulls both sidebands. Twelve units with 250 ohm put the null 40 mV
* higher and left more quadrature on the lower sideband.
XCc x ccg cap_cmim w=24u l=24u
XRs ccg auxg vss rppd w=2u l=0.7u
* Raux is 12 squares of rhigh so that a full-scale code step settles on the aux gate
* within nine cycles at ss_cold (401 ns), with Cc and Rs as its load.
XRaux vaux auxg vss rhigh w=0.5u l=6u
XA0 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA1 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA2 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA3 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA4 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA5 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA6 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA7 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA8 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA9 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA10 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA11 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA12 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA13 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA14 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA15 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA16 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA17 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA18 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA19 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA20 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA21 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA22 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XA23 x auxg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

* output match and ybias
* Co (0.38 pF) with Lo = 2.5 nH outside is a lower-ratio match than the first cut's, so
* y's swing and the output side's compressive IM3 stay small. At 14 um it gave 0.6 dB more
* gain but an output side as large as the native's quadrature, and the aux could no longer
* null both sidebands (+1.8 dB of depth against +7.7 dB here at tt).
* M4 holds y near 0.5 V with about 12 ohm at the tone spacing.
* Cyb is Lo's return at 5.2 GHz, so its reactance sits in series with Lo. At 36 um it
* cost 1.1 dB of gain at ss_hot against the 60 um (5.4 pF) used here.
XCo y rfout cap_cmim w=16u l=16u
XM4 ybias ybias vss vss sg13_lv_nmos w=600u l=0.13u ng=120
XCyb ybias vss cap_cmim w=60u l=60u

* bias decoupling
XCb1 vb1 vss cap_cmim w=20u l=20u
* M2's gate ground: 3.75 pF gives 0.2 dB of gain and 0.5 of K over 1.9 pF
XCb2 vb2 vdd cap_cmim w=50u l=50u

.ends lna_core
