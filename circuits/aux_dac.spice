* aux_dac: 5-bit rppd string on an aux-type diode, transmission-gate tree
* Written by scripts/aux_dac_netlist.py; edit the script, not this file.
* wdiode sets the window bottom (code 0 sits at the diode's Vgs at idac).
* lseg sets the LSB (one rppd segment carries idac).
.subckt aux_dac d4 d3 d2 d1 d0 idac vdac vdd vss wdiode=1600u lseg=3.03u

* bottom diode, same type and length as the aux so the window follows its threshold
* At 7 uA in 5 um fingers, as the aux units have, the diode sits deep in weak
* inversion and puts code 0 at about 4 uA of the bank's current at tt. The aux's
* higher drain voltage (DIBL) is part of that ratio.
Xdiode t0 t0 vss vss sg13_lv_nmos w={wdiode} l=0.13u ng=320

* string, segment k sits between taps k+1 and k
Xseg31 idac t31 vss rppd w=2u l={lseg}
Xseg30 t31 t30 vss rppd w=2u l={lseg}
Xseg29 t30 t29 vss rppd w=2u l={lseg}
Xseg28 t29 t28 vss rppd w=2u l={lseg}
Xseg27 t28 t27 vss rppd w=2u l={lseg}
Xseg26 t27 t26 vss rppd w=2u l={lseg}
Xseg25 t26 t25 vss rppd w=2u l={lseg}
Xseg24 t25 t24 vss rppd w=2u l={lseg}
Xseg23 t24 t23 vss rppd w=2u l={lseg}
Xseg22 t23 t22 vss rppd w=2u l={lseg}
Xseg21 t22 t21 vss rppd w=2u l={lseg}
Xseg20 t21 t20 vss rppd w=2u l={lseg}
Xseg19 t20 t19 vss rppd w=2u l={lseg}
Xseg18 t19 t18 vss rppd w=2u l={lseg}
Xseg17 t18 t17 vss rppd w=2u l={lseg}
Xseg16 t17 t16 vss rppd w=2u l={lseg}
Xseg15 t16 t15 vss rppd w=2u l={lseg}
Xseg14 t15 t14 vss rppd w=2u l={lseg}
Xseg13 t14 t13 vss rppd w=2u l={lseg}
Xseg12 t13 t12 vss rppd w=2u l={lseg}
Xseg11 t12 t11 vss rppd w=2u l={lseg}
Xseg10 t11 t10 vss rppd w=2u l={lseg}
Xseg9 t10 t9 vss rppd w=2u l={lseg}
Xseg8 t9 t8 vss rppd w=2u l={lseg}
Xseg7 t8 t7 vss rppd w=2u l={lseg}
Xseg6 t7 t6 vss rppd w=2u l={lseg}
Xseg5 t6 t5 vss rppd w=2u l={lseg}
Xseg4 t5 t4 vss rppd w=2u l={lseg}
Xseg3 t4 t3 vss rppd w=2u l={lseg}
Xseg2 t3 t2 vss rppd w=2u l={lseg}
Xseg1 t2 t1 vss rppd w=2u l={lseg}
Xseg0 t1 t0 vss rppd w=2u l={lseg}

* code buffers
Xinv0b d0 d0b vdd vss aux_dac_inv
Xinv0t d0b d0t vdd vss aux_dac_inv
Xinv1b d1 d1b vdd vss aux_dac_inv
Xinv1t d1b d1t vdd vss aux_dac_inv
Xinv2b d2 d2b vdd vss aux_dac_inv
Xinv2t d2b d2t vdd vss aux_dac_inv
Xinv3b d3 d3b vdd vss aux_dac_inv
Xinv3t d3b d3t vdd vss aux_dac_inv
Xinv4b d4 d4b vdd vss aux_dac_inv
Xinv4t d4b d4t vdd vss aux_dac_inv

* tree level d0
Xg1l0 t0 s1_0 d0b d0t vdd vss aux_dac_gate
Xg1h0 t1 s1_0 d0t d0b vdd vss aux_dac_gate
Xg1l1 t2 s1_1 d0b d0t vdd vss aux_dac_gate
Xg1h1 t3 s1_1 d0t d0b vdd vss aux_dac_gate
Xg1l2 t4 s1_2 d0b d0t vdd vss aux_dac_gate
Xg1h2 t5 s1_2 d0t d0b vdd vss aux_dac_gate
Xg1l3 t6 s1_3 d0b d0t vdd vss aux_dac_gate
Xg1h3 t7 s1_3 d0t d0b vdd vss aux_dac_gate
Xg1l4 t8 s1_4 d0b d0t vdd vss aux_dac_gate
Xg1h4 t9 s1_4 d0t d0b vdd vss aux_dac_gate
Xg1l5 t10 s1_5 d0b d0t vdd vss aux_dac_gate
Xg1h5 t11 s1_5 d0t d0b vdd vss aux_dac_gate
Xg1l6 t12 s1_6 d0b d0t vdd vss aux_dac_gate
Xg1h6 t13 s1_6 d0t d0b vdd vss aux_dac_gate
Xg1l7 t14 s1_7 d0b d0t vdd vss aux_dac_gate
Xg1h7 t15 s1_7 d0t d0b vdd vss aux_dac_gate
Xg1l8 t16 s1_8 d0b d0t vdd vss aux_dac_gate
Xg1h8 t17 s1_8 d0t d0b vdd vss aux_dac_gate
Xg1l9 t18 s1_9 d0b d0t vdd vss aux_dac_gate
Xg1h9 t19 s1_9 d0t d0b vdd vss aux_dac_gate
Xg1l10 t20 s1_10 d0b d0t vdd vss aux_dac_gate
Xg1h10 t21 s1_10 d0t d0b vdd vss aux_dac_gate
Xg1l11 t22 s1_11 d0b d0t vdd vss aux_dac_gate
Xg1h11 t23 s1_11 d0t d0b vdd vss aux_dac_gate
Xg1l12 t24 s1_12 d0b d0t vdd vss aux_dac_gate
Xg1h12 t25 s1_12 d0t d0b vdd vss aux_dac_gate
Xg1l13 t26 s1_13 d0b d0t vdd vss aux_dac_gate
Xg1h13 t27 s1_13 d0t d0b vdd vss aux_dac_gate
Xg1l14 t28 s1_14 d0b d0t vdd vss aux_dac_gate
Xg1h14 t29 s1_14 d0t d0b vdd vss aux_dac_gate
Xg1l15 t30 s1_15 d0b d0t vdd vss aux_dac_gate
Xg1h15 t31 s1_15 d0t d0b vdd vss aux_dac_gate

* tree level d1
Xg2l0 s1_0 s2_0 d1b d1t vdd vss aux_dac_gate
Xg2h0 s1_1 s2_0 d1t d1b vdd vss aux_dac_gate
Xg2l1 s1_2 s2_1 d1b d1t vdd vss aux_dac_gate
Xg2h1 s1_3 s2_1 d1t d1b vdd vss aux_dac_gate
Xg2l2 s1_4 s2_2 d1b d1t vdd vss aux_dac_gate
Xg2h2 s1_5 s2_2 d1t d1b vdd vss aux_dac_gate
Xg2l3 s1_6 s2_3 d1b d1t vdd vss aux_dac_gate
Xg2h3 s1_7 s2_3 d1t d1b vdd vss aux_dac_gate
Xg2l4 s1_8 s2_4 d1b d1t vdd vss aux_dac_gate
Xg2h4 s1_9 s2_4 d1t d1b vdd vss aux_dac_gate
Xg2l5 s1_10 s2_5 d1b d1t vdd vss aux_dac_gate
Xg2h5 s1_11 s2_5 d1t d1b vdd vss aux_dac_gate
Xg2l6 s1_12 s2_6 d1b d1t vdd vss aux_dac_gate
Xg2h6 s1_13 s2_6 d1t d1b vdd vss aux_dac_gate
Xg2l7 s1_14 s2_7 d1b d1t vdd vss aux_dac_gate
Xg2h7 s1_15 s2_7 d1t d1b vdd vss aux_dac_gate

* tree level d2
Xg3l0 s2_0 s3_0 d2b d2t vdd vss aux_dac_gate
Xg3h0 s2_1 s3_0 d2t d2b vdd vss aux_dac_gate
Xg3l1 s2_2 s3_1 d2b d2t vdd vss aux_dac_gate
Xg3h1 s2_3 s3_1 d2t d2b vdd vss aux_dac_gate
Xg3l2 s2_4 s3_2 d2b d2t vdd vss aux_dac_gate
Xg3h2 s2_5 s3_2 d2t d2b vdd vss aux_dac_gate
Xg3l3 s2_6 s3_3 d2b d2t vdd vss aux_dac_gate
Xg3h3 s2_7 s3_3 d2t d2b vdd vss aux_dac_gate

* tree level d3
Xg4l0 s3_0 s4_0 d3b d3t vdd vss aux_dac_gate
Xg4h0 s3_1 s4_0 d3t d3b vdd vss aux_dac_gate
Xg4l1 s3_2 s4_1 d3b d3t vdd vss aux_dac_gate
Xg4h1 s3_3 s4_1 d3t d3b vdd vss aux_dac_gate

* tree level d4
Xg5l0 s4_0 vdac d4b d4t vdd vss aux_dac_gate
Xg5h0 s4_1 vdac d4t d4b vdd vss aux_dac_gate

* wire loads until drawn
Xwire_vdac vdac vss cparasitic c=20f
Xwire_idac idac vss cparasitic c=20f
.ends aux_dac

* The taps sit at 0.08 to 0.5 V over the corners, where the PMOS is nearly off, so the NMOS
* carries the gate. Its 4 um settle a full-scale step on the aux gate within nine cycles at ss_cold.
.subckt aux_dac_gate a b on onb vdd vss
Xn a on b vss sg13_lv_nmos w=4u l=0.13u ng=2
Xp a onb b vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends aux_dac_gate

.subckt aux_dac_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends aux_dac_inv
