# Kayfold

Kayfold is a 5.2 GHz folded-cascode low-noise amplifier for the 5 GHz receiver of a wireless medical telemetry chip, on IHP SG13G2 with sg13_lv devices at 1.2 V. An NMOS common-source input with inductive degeneration drives a PMOS common-gate stage through a fold node x. A series trap tuned near the second harmonic keeps x quiet at 2f, and a lower-ratio L-C match takes y to 50 ohm, so that the core's own IM3 is expansive. A bank of weak-inversion auxiliary NMOS units on x, driven from x through a capacitor, adds a cubic term of the opposite sign for a small share of the output current. Its bias drifts with process and temperature, so a start-up calibration finds it at every power-up: a 5-bit rppd resistor-string DAC on an aux-type diode sets the aux gate, a replica of 48 aux units draws its current through an rhigh resistor, the reference draws a copy of iref through an rsil resistor, so that their ratio sets how the target follows temperature, and a StrongARM comparator behind a preamplifier compares the two drops, and a SystemVerilog SAR runs the search on a 20 MHz clock, parks the code and powers the comparator down. M1, M2 and the aux use the kit's RF device model (rfmode = 1), written as one instance for each gate feed. The product works from 1.08 to 1.32 V and from -40 to 125 C.

```
 rfin --Lg--Cin--+ M1 gate (vb1 via rhigh)        vdd_rf --Ld--+ x (fold node)
                 M1 drain (10 instances) --------------------+
                 M1 source --Ls-- vss_rf                     +--Ct--Rt--+ t --Lt-- vss_rf   (2f trap)
                                                             |
                                                             +-- M2 (PMOS CG, 10 instances, gate vb2) --+ y --Co-- rfout
                                                             |                                          |
                                                             +--Cc--+ aux gate (vdac via rhigh)         +--Lo-- ybias (M4 diode)
                                                             |      |
                                                             +------ aux drains (24 units), sources on vss

 iref --> lna_bias --> vb1, vb2, idac --> aux_dac --> vdac --> aux gate and aux_replica
                       ithr -----------------------------------------> aux_replica --> vrep, vthr --> comparator --> sar
```

## Results

The core and the replica are now drawn, and the sign-off run judges every bench on their extracted netlists (see Layout). Until that run is recorded here, every figure below is from the schematic on the kit's RF device model (rfmode = 1 on M1, M2 and the aux; no layout is drawn yet) and was made by the sign-off run `signoff run signoff/kayfold.toml` inside `.ci/run` in a clean clone on 2026-12-24, on commit 5f80e84 (the commit after it changed only documents and signoff/pending), at the five locked corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 125 C, slow passives), ff_cold and ff_hot (1.32 V, -40 and 125 C, fast passives). The worst corner is named.

| Row | Limit | Worst | At | Best corner | Source | Status |
|---|---|---|---|---|---|---|
| S21 at 5.2 GHz, worst of codes 0, 16, 31 | at least 10 dB | 10.155 dB | ss_cold (code 31) | 12.37 dB | schematic, RF model | met, 0.155 dB margin, extracted core not drawn yet |
| Noise figure at 5.2 GHz | at most 5 dB | 3.20 dB | ss_hot | 1.95 dB | schematic, RF model | met, extracted core not drawn yet |
| S11, 5.15 to 5.35 GHz | at most -8 dB | -12.46 dB | ff_hot | -15.34 dB | schematic, RF model | met, extracted core not drawn yet |
| Rollett K, 0.1 to 20 GHz | above 1 | 4.10 | ff_cold | 4.99 | schematic, RF model | met, extracted core not drawn yet |
| IIP3 at the parked code, worse sideband | at least -7 dBm | -0.12 dBm | ss_cold (code 18) | 11.01 dBm (tt, code 28) | schematic, RF model | met |
| Depth: worse-sideband OIP3 at the parked code against the aux's gate at 0 V, -30 dBm a tone (goal at tt) | at least 6 dB | 6.73 dB at tt | | | schematic, RF model | met at tt (22.68 against 15.95 dBm at code 28); 4.81 (ff_cold), 2.85 (ff_hot), -2.53 (ss_cold) and -1.91 dB (ss_hot) at the other corners |
| Gain of a -40 dBm tone after calibration, whole circuit | at least 10 dB | 10.11 dB | ss_hot (code 31) | 12.60 dB (ff_cold) | schematic, RF model | met, 0.11 dB margin (tt: 11.58 dB) |
| Enable to done | at most 4 us | 3.2475 us | every corner and seed | | schematic, RF model | met |
| Power at tt after calibration | at most 10 mW | 8.95 mW | tt | | schematic, RF model | met |
| Parked code within 1 LSB of the model's best | at most 1 LSB | 21 LSB | ss_hot | 0 (tt, ff_hot) | model and schematic, RF model | met at tt, ff_cold (1) and ff_hot; missed at ss_cold (18) and ss_hot (21), and at 14 of 20 mismatch seeds (worst 29, ss_hot; tt 1 to 3, ff_cold 0 to 7, ff_hot 0); pending |
| Model IIP3 against transistors at tt | within 3 dB | 2.42 dB | tt | | model and schematic, RF model | met (model 13.43 dBm, transistors 11.01 dBm at code 28) |
| Stretch: IIP3 at tt | at least 0 dBm | 11.01 dBm | tt | | schematic, RF model | met |
| Stretch: NF at tt | at most 3.5 dB | 2.43 dB | tt | | schematic, RF model | met |

The technique works at tt, where the whole circuit parks on code 28, the model's best, with 6.73 dB of depth. The transistors' own best code there is 26 (+11.96 dBm, 32-code sweep), so aiming at the model's best costs 1.0 dB of IIP3 at tt. The calibration now follows the model's best at tt, ff_cold and ff_hot: its reference is a copy of iref across R_ref in rsil against R_rep in rhigh, whose ratio rises with temperature (calibration note). At ss_cold and ss_hot there is no null for it to follow, because the native IM3 there is compressive or flat, and the calibration parks 18 and 21 codes from the model's best; those misses, the law's misses at sf and at tt below 5 C, and the best code moving from seed to seed are listed in signoff/pending with the design review's cases C5 to C11. Transistor sweeps at the four tt seeds show that the best code really moves with the seed. It follows the branch currents, about 1.6 codes for each percent of M1's current, and the replica cannot sense that. The bias diodes, which set most of that spread, are now four instances each. That halved it and keeps the transistors' best at the tt seeds within 25 to 31, but M1's own mismatch alone exceeds what 1 LSB allows (schematic, `make seed_check` and `make branch` on 2026-12-24; calibration note, The best code under mismatch). The planted fault "aux channel length doubled" fails cal_code at every corner (19 LSB at tt), but signoff cannot count it as caught while cal_code fails without it at the ss corners. The note on IM3 cancellation gives the decomposition, the attempts, the model against the transistors and the step check; the crossings note gives each block's bench at the corners between the locked ones.

## Run times

| Run | Time | Source |
|---|---|---|
| One whole-circuit run (calibration and tone) on the RF model | 173 to 257 s of ngspice analysis time, on one thread, with eight runs sharing 8 cores | the whole bench's analysis_s in the sign-off run of 2026-12-24 on 5f80e84, every corner and seed |
| The model's fit and evaluation that whole runs after it, at one corner | 262 to 532 s wall with four fits sharing 8 cores | run time printed by the law bench, `signoff sim -j 4 benches/law/law.toml law`, 2026-12-24 |
| One two-tone run of kayfold_analog at 1 ps on the RF model | about 2 min on one thread | iip3 bench at tt, 2026-12-24 |
| Model bench at tt (calibration, fit deck, three two-tone runs) | 23 min wall with seven other runs on 8 cores | `signoff sim signoff/kayfold.toml model --corner tt`, 2026-12-24 |
| CI, `.ci/run` in a clean clone, sign-off run included | 73 min 51 s wall, 409 min of CPU (401 user, 8.5 system), on 8 cores | `time bash .ci/run` with an empty HOME, 2026-12-24, on commit 5f80e84; SIGNOFF OPEN, exit 0 |
| Transistor two-tone sweep over 32 codes at tt | about 30 min wall with four workers | `STUDY_WORKERS=4 signoff sim benches/study/study.toml study --corner tt_27`, 2026-12-24 |

CI runs well past the 30 minutes it aims at. Since whole fits the model at every corner and seed, the 25 whole runs are most of its CPU time, and the faults check runs whole again at the five corners, clean and planted; signoff/kayfold.toml sets patience = 5 for it, since the extracted core makes each transient run about twice as long (481 s of analysis for one whole run at tt with `signoff sim signoff/kayfold.toml whole --corner tt` on the first drawn core, 2026-12-24, against 173 to 257 s on the schematic).

## Blocks

| Block | File | Ports |
|---|---|---|
| lna_core | circuits/lna_core.spice | g s1 x y ybias rfout t vb1 vb2 vaux vdd vss |
| coil | circuits/coil.spice | a b (parameter l), Q = 10 at 5.2 GHz (Lg, Ls, Ld, Lo, Lt) |
| lna_bias | circuits/lna_bias.spice | iref en vb1 vb2 ithr idac vdd vss |
| aux_dac | circuits/aux_dac.spice | d4 d3 d2 d1 d0 idac vdac vdd vss |
| aux_replica | circuits/aux_replica.spice | vdac ithr rep_en vrep vthr vdd vss |
| comparator | circuits/comparator.spice | inp inn clk en out vdd vss |
| sar_io | circuits/sar_io.spice | kit standard-cell buffers between the SAR and the analog blocks |
| sar | rtl/sar.sv | clk en cmp code[4:0] cmp_clk rep_en done |
| kayfold_analog | circuits/kayfold_analog.spice | rfin rfout iref en d4..d0 cmp_clk rep_en cmp vdd_rf vss_rf vdd vss |
| kayfold | circuits/kayfold.spice | rfin rfout iref en clk done code4..code0 vdd vss |

The schematics of the undrawn blocks carry estimated wire loads (cparasitic) on the nets that matter. The drawn blocks, lna_core and aux_replica, carry none, since their extraction gives the wiring; their estimated loads sit in a cell of their own, wire_loads (circuits/wire_loads.spice), which kayfold_analog places beside them, and which the configurations that simulate the drawn blocks replace with an empty one (circuits/wire_loads_drawn.spice). The kit's MOS subcircuit computes junction areas from w and ng when as and ad are left at 0, which every device here does. M1, M2 and the aux banks use the kit's RF model (rfmode = 1), whose gate resistance is per instance, so each is written as one instance per gate feed: M1 ten of 15 um (3 fingers), M2 ten of 20 um (4 fingers), the aux 24 of 10 um (2 fingers).

The top pins are rfin and rfout (50 ohm, AC coupled inside), vdd and vss, iref (50 uA sunk from the pin by the chip's bias), en (enable and calibration start), clk (20 MHz, running before en), done and code[4:0].

## Layout

The LNA core and the replica are drawn by one short gdstk script each, which places the kit's PCells one at a time and draws the wiring for that block. `make gds` writes build/gds/lna_core.gds and build/gds/aux_replica.gds (not committed). Each block has a configuration of kind analog of its own, with zero DRC errors, an LVS match and one row on the block alone at the five corners; signoff/kayfold.toml simulates both as extracted (capacitance only) in every bench.

| Block | Script | Configuration | Row on the block alone |
|---|---|---|---|
| lna_core | layout/lna_core.py | signoff/lna_core.toml | S21 at 5.2 GHz of at least 10 dB, with its coils and the bias block (benches/blocks/drawn_core.sp) |
| aux_replica | layout/aux_replica.py | signoff/aux_replica.toml | the replica's trip within 1 LSB of the schematic's at the same corner (benches/blocks/drawn_replica.sp) |

In the core, M1, the aux bank and M2 sit in one column, with the fold node x as a Metal2 bar in every row, joined by Metal3 straps and a spine to Ct and Cc beside the column. Every NMOS row has its substrate tie strip directly below it. Each RF cell of the schematic is one PCell with its own poly strap, fed once from its row's gate bus. The replica is a row of its 48 units with a dummy at each end, R_rep and R_ref in the order rhigh, rsil, rsil, rhigh, and the mirror pair in the same order.

![lna_core](doc/lna_core_layout.png)

![aux_replica](doc/aux_replica_layout.png)

Two of the kit's rules are also measured by the project's own script, `python3 -m kayfold.rules` (kayfold/rules.py), which signoff/kayfold.toml runs as the command bench rules: every part of an N+ area outside a well within 20 um of a substrate tie (LU.b), and the spaces beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e, Mn.e, Mn.f, TM2.bR). Each count is a row with a maximum of 0.

The extraction gives every finger of an RF device a device of its own, with rfmode = 1 and pre_layout = 0, so the RF model's one gate resistance an instance goes to every finger. The bench feeds (benches/feeds.py) puts back one gate resistance a drawn feed and judges S21, NF, S11 and K again; the item stands in signoff/pending under rf_gate_feeds.

## Using it

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sizing tables and the SAR, then runs the whole-circuit bench at tt and prints its figures |
| `make test` | what CI runs: tables, SAR build, the GDS, the pytest tests, the pending list, `signoff run` on signoff/lna_core.toml and signoff/aux_replica.toml, then on signoff/kayfold.toml |
| `make gds` | the two layouts, from layout/lna_core.py and layout/aux_replica.py |
| `make png` | the layout pictures in doc/ |
| `make search` | a plain Icarus run of the SAR against a modelled threshold, for a few thresholds |
| `make study` | the calibration tracking study, outside CI (about 15 minutes on 8 cores) |
| `make decompose` | the IM3 decomposition of the core at tt with typical, wcs and bcs passives, for the present core and the first cut, outside CI |
| `make law` | the reference law study: the model's best code and the calibration path's trip point at the five corners, sf, fs and -40 to 125 C at tt, outside CI (about 40 minutes on 8 cores) |
| `make law_check` | transistor two-tone sweeps at tt -40 C, tt 125 C and ff_cold that check the law, outside CI (about 20 minutes each) |
| `make crossings` | each block's shortest bench at sf, fs and the slow-cold, fast-hot-low-supply and crossed-passive corners, outside CI |

CI (`.ci/run`) installs what it uses and then calls `make test`. The Python scripts, measurements, the model and the tests need numpy, scipy (the model's spline and Bessel functions), scikit-rf (a cross-check of Rollett K), pytest, gdstk (the layout scripts) and klayout (the kit's PCells, the rule script and the pictures) from PyPI (requirements.txt). The simulators come with the machine: ngspice 45 with its Icarus co-simulation bridge (d_cosim, ivlng), Icarus Verilog, and the ihp-sg13g2 kit under `PDK_ROOT`.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which runs the benches at the locked corners and holds every figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. The locked limits are an exact copy in signoff/kayfold.limits.toml; benches, cells and faults are in signoff/kayfold.toml. The drawn blocks have their own configurations, signoff/lna_core.toml and signoff/aux_replica.toml, which take the five corners from signoff/corners.toml.

## Documents

| Title | File | Content |
|---|---|---|
| Design review | doc/design_review.rst | the review of the plan, one row for each failing case, with its fix and the run that covers it |
| Calibration | doc/calibration.rst | the search, the calibration path, its mismatch, the reference law and where it misses |
| Crossings | doc/crossings.rst | each block's shortest bench at the corners between the locked ones |
| IM3 cancellation | doc/cancellation.rst | how the aux cancels, the core on the RF model, the decomposition, the attempts, the model and its agreement with the transistors |
| Design failures | doc/design_failures.rst | the design failures met so far, with cause and fix |
