# Kayfold

Kayfold is a 5.2 GHz folded-cascode low-noise amplifier for the 5 GHz receiver of a wireless medical telemetry chip, on IHP SG13G2 with sg13_lv devices at 1.2 V. An NMOS common-source input with inductive degeneration drives a PMOS common-gate stage through a fold node x. A series termination on x (Ct, Rt and Lt, resonant near 15 GHz) sets the second-order interaction at 2f so that the core's own IM3 is nearly real at tt, and a lower-ratio L-C match takes y to 50 ohm. A bank of weak-inversion auxiliary NMOS units on x, driven from x through a capacitor, adds a cubic term of the opposite sign for a small share of the output current. Its bias drifts with process and temperature, so a start-up calibration finds it at every power-up: a 5-bit rppd resistor-string DAC on an aux-type diode sets the aux gate, a replica of 48 aux units draws its current through an rhigh resistor, the reference draws a copy of iref through an rsil resistor, so that their ratio sets how the target follows temperature, and a StrongARM comparator behind a preamplifier compares the two drops, and a SystemVerilog SAR runs the search on a 20 MHz clock, parks the code and powers the comparator down. M1, M2 and the aux use the kit's RF device model (rfmode = 1), written as one instance for each gate feed. The product works from 1.08 to 1.32 V and from -40 to 125 C.

```
 rfin --Lg--Cin--+ M1 gate (vb1 via rhigh)        vdd_rf --Ld--+ x (fold node)
                 M1 drain (10 instances) --------------------+
                 M1 source --Ls-- vss_rf                     +--Ct--Rt--+ t --Lt-- vss_rf   (2f termination)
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

Every figure below was made by the sign-off run `signoff run signoff/kayfold.toml` inside `.ci/run` in a clean clone on 2026-12-25, on commit bed7108, at the five locked corners: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 125 C, slow passives), ff_cold and ff_hot (1.32 V, -40 and 125 C, fast passives). In that run lna_core is its drawn view (signoff's extraction, capacitance only, with the RF fingers regrouped into the drawn cells; Layout) and aux_replica its extraction, and the other blocks are schematics; M1, M2 and the aux use the kit's RF device model (rfmode = 1). The worst corner is named. The run on 42b39ce (2026-12-25), after the shared number parser and record helpers, gave every figure again, and so did the run on 3df75cb, whose only failure was the substrate-tie fault's build (design failures, Fault that broke the layout's match).

| Row | Limit | Worst | At | Best corner | Source | Status |
|---|---|---|---|---|---|---|
| S21 at 5.2 GHz, worst of codes 0, 16, 31 | at least 10 dB | 12.08 dB | ss_cold | 14.07 dB (ff_cold) | drawn core, extracted replica | met, 2.08 dB of margin |
| Noise figure at 5.2 GHz | at most 5 dB | 2.90 dB | ss_hot | 1.81 dB (ff_cold) | drawn core, extracted replica | met, 2.10 dB of margin |
| S11, 5.15 to 5.35 GHz | at most -8 dB | -13.17 dB | ss_hot | -16.16 dB (ff_cold) | drawn core, extracted replica | met, 5.17 dB of margin |
| Rollett K, 0.1 to 20 GHz | above 1 | 3.36 | ff_cold | 4.07 (ss_hot) | drawn core, extracted replica | met |
| IIP3 at the parked code, worse sideband | at least -7 dBm | -2.11 dBm | ss_cold (code 18) | 8.68 dBm (ff_hot, code 31) | drawn core, extracted replica | met, 4.89 dB of margin (tt 7.22 dBm at code 28, ss_hot 2.70, ff_cold 6.01) |
| Depth: worse-sideband OIP3 at the parked code against the aux's gate at 0 V, -30 dBm a tone (goal at tt) | at least 6 dB | 5.10 dB at tt | | | drawn core, extracted replica | missed, pending; 9.83 dB at the best code, 24 (make sensitivity) |
| The same at every corner (own row aux_depth_parked) | at least 0 dB | -5.84 dB | ss_cold (code 18) | 5.10 dB (tt) | drawn core, extracted replica | missed at ss_cold and ss_hot (-3.62 dB, code 31), pending; ff_cold 3.70, ff_hot 5.04 dB |
| Gain of a -40 dBm tone after calibration, whole circuit | at least 10 dB | 12.03 dB | ss_hot (code 31) | 14.33 dB (ff_cold) | drawn core, extracted replica | met (tt 13.41 dB) |
| Enable to done | at most 4 us | 3.2475 us | every corner and seed | | drawn core, extracted replica | met |
| Power at tt after calibration | at most 10 mW | 8.95 mW | tt | | drawn core, extracted replica | met |
| Parked code within 1 LSB of the model's best | at most 1 LSB | 18 LSB | ss_cold | 0 (ff_hot) | model fitted on the drawn core, and the drawn core | met at tt (28 against 27) and ff_hot; missed at ss_cold (18 against 0), ss_hot (31 against 18) and ff_cold (22 against 18), and at 16 of 20 mismatch seeds (worst 23, ss_hot); pending |
| Model IIP3 against transistors at tt, parked code | within 3 dB | 2.49 dB | tt | | model fitted on the drawn core, and the drawn core | met (model 9.71 dBm, transistors 7.22 dBm at code 28) |
| The same at the model's best code (own row model_agreement_best) | within 3 dB | 3.46 dB | tt | | model fitted on the drawn core, and the drawn core | missed, pending (model 11.60 dBm, transistors 8.13 dBm at code 27; the transistors' best is 24) |
| Stretch: IIP3 at tt | at least 0 dBm | 7.22 dBm | tt | | drawn core, extracted replica | met |
| Stretch: NF at tt | at most 3.5 dB | 2.23 dB | tt | | drawn core, extracted replica | met |
| Own rules: LU.b and wide-line spacing on both GDS | 0 of each | 0 | | | layouts | met |
| SAR testbench: failed checks over 219 searches | 0 | 0 | | | RTL in Icarus | met |
| SAR reset test: unknown outputs | 0 | 0 | | | RTL in Icarus | met |
| SAR in the stock OpenROAD flow: violations after routing | 0 | 0 | | | routed SAR | met |
| SAR setup slack, 5% derate | at least 0 | 28.94 ns | slow | 29.45 ns (fast) | routed SAR | met |
| SAR hold slack, 5% derate | at least 0 | 0.116 ns | fast | 0.349 ns (slow) | routed SAR | met |

The model's network, solved at three codes and carried to the others (note on IM3 cancellation, The model), agreed with one solved directly at code 24 within 0.0049 dB of IIP3 at every corner and seed, the worst at ss_cold seed 4 (whole.model_network_check_db), against the fit's own 0.02 dB.

The technique's depth at each corner's parked code, beside the IIP3 row:

| Corner | Parked code | IIP3 (dBm) | Worse OIP3, parked (dBm) | Aux's gate at 0 V (dBm) | Depth (dB) |
|---|---|---|---|---|---|
| tt | 28 | 7.22 | 20.58 | 15.49 | +5.10 |
| ss_cold | 18 | -2.11 | 10.45 | 16.29 | -5.84 |
| ss_hot | 31 | 2.70 | 14.65 | 18.27 | -3.62 |
| ff_cold | 22 | 6.01 | 20.34 | 16.64 | +3.70 |
| ff_hot | 31 | 8.68 | 22.65 | 17.61 | +5.04 |

The drawn blocks pass DRC and LVS in their own configurations (SIGNOFF PASS for lna_core, which signoff took through its `extracted` key as the drawn view, and for aux_replica).

On the drawn view the cancellation works at tt and at the fast corners and not at the slow ones. The 2f termination (Lt 0.4 nH) turns the native IM3 nearly real at tt, where the aux's best code gives 9.83 dB of depth and every case of the sensitivity record keeps at least 4.06 dB (IM3 cancellation, Sensitivity on the drawn view). The calibration parks four codes above that null, so the parked depth is 5.10 dB, short of the 6 dB goal. At ss_cold and ss_hot the native IM3 is compressive or in quadrature, the weak-inversion aux only adds IM3, and the calibration parks it on; three attempts at the slow corners are recorded in the cancellation note (Attempts on the drawn view), and both rows stay pending. The planted fault "aux channel length doubled" fails cal_code at all five corners, but signoff cannot count it as caught while cal_code fails without it. The planted substrate-tie fault is caught by the own LU.b row, the M1-bias fault by s21, and the SAR polarity fault by sar_bench (SAR note, Bench).

## Run times

| Run | Time | Source |
|---|---|---|
| One whole-circuit run on the drawn core and the extracted replica, with the KLU solver: calibration and the tone's gain window | 236 to 287 s of ngspice analysis time, with eight or more runs sharing 8 cores | the whole bench's analysis_s at the five corners in the sign-off run of 2026-12-25 on bed7108 (381 to 396 s on 95df279, on signoff's finger view) |
| The same to the parked code only, at a mismatch seed | 144 to 200 s | the same run, at every seed (186 to 280 s on 95df279) |
| The model's fit at tt on the extracted core, on one thread | 56 s of CPU without the coils (as the whole bench runs it) and 60 s with them (as the model bench runs it), against 480 s before | the fit of 56de20e on an idle machine and the fit deck of 038e119 beside five other runs, on the same netlist, 2026-12-25 (note on IM3 cancellation, The fit's cost) |
| One two-tone run of kayfold_analog at 1 ps on the RF model | about 2 min on one thread on the schematic, about 6 min on the extracted core | iip3 bench at tt, 2026-12-24, on each |
| The iip3 bench at tt: calibration to the parked code, then its three two-tone runs side by side | 6 min 48 s wall | iip3 at tt in the sign-off run of 2026-12-25 on bed7108, from its run folder's first and last file times (7 min 42 s alone on 0671a71, on signoff's finger view) |
| Model bench at tt: calibration and fit side by side, then the two-tone runs at the parked and the model's best code side by side | 300 s wall (361 s on 95df279 with one two-tone run) | the model bench's run time in the sign-off run of 2026-12-25 on bed7108 |
| CI, `.ci/run` in a clean clone, the three sign-off runs included | 28 min 1 s wall, 149 min of CPU (146 user, 3 system), on 8 cores; the whole design's checks 18 min 23 s, the planted faults' reruns 9 min 23 s | `time bash .ci/run` with an empty HOME, 2026-12-25, on commit bed7108; SIGNOFF PASS lna_core and aux_replica, SIGNOFF OPEN kayfold, exit 0, 457 pytest tests passed. On 42b39ce, the last code commit, the same day: 29 min 17 s wall, 157 min of CPU (154 user, 3 system), checks 19 min 37 s, faults 9 min 20 s, the same verdicts and every figure the same. On 3df75cb, the commit before, it took 28 min 40 s wall and 154 min of CPU and failed on the substrate-tie fault's build (design failures, Fault that broke the layout's match); on 95df279, on signoff's finger view, 37 min 37 s wall and 198 min of CPU |
| The SAR's flow bench: the stock OpenROAD flow to its final stage on two cores, then one timing session for each corner | 80 s wall, the flow 1.3 min of it (111 s and 1.8 min on d13b28f) | sar_flow in the sign-off run of 2026-12-25 on 95df279, from its run folder's first and last file times; 68.8 s alone (`signoff sim signoff/kayfold.toml sar_flow --corner tt --samples 0 -j 2`, 2026-12-25) |
| The SAR's testbench and reset test in Icarus | about 1 s | sar_bench in the same run |
| `make sweep`: the model's fit with coils at 17 conditions, then the trip points, on 3 cores | 457 s and 373 s wall | the sweep's runs of 2026-12-25 (Model sweep over corners and temperature) |
| Transistor two-tone sweep of 15 codes at tt on the drawn view, three workers | 22 min 51 s wall | `SWEEP_WORKERS=3 signoff sim -j 1 --out build/sweep/twotone --corner tt benches/sweep/sweep.toml twotone`, 2026-12-25 |
| The aux's contribution at -40 dBm at tt: calibration, then two two-tone runs at 0.5 ps and reltol 1e-6 side by side | about 11 min wall | `make contribution`'s command, 2026-12-25 |
| Transistor two-tone sweep over 32 codes at tt on the drawn view, three workers | 25 min 52 s wall | `SWEEP_STEP=1 SWEEP_WORKERS=3 signoff sim -j 1 --out build/work/twotone_tt --corner tt benches/sweep/sweep.toml twotone`, 2026-12-25, beside the sensitivity run |
| `make sensitivity`: six codes, then twelve cases of two two-tone runs, four workers | 18 min 52 s wall | 2026-12-25, on 660db23 with the Makefile's workers at 4 |

The whole design's checks take 18 min 23 s of CI (run on bed7108). signoff then plants the four faults, each in a copy on two of the 8 cores; the circuit faults write their drawn view again (`make -B build/drawn/lna_core.spice`), and the aux-length fault reruns the whole bench at the five corners, calibration and fit, which takes 9 min 23 s. The benches run faster on the drawn view than on signoff's finger view (the whole bench's analysis 236 to 287 s against 381 to 396 s); the drawn view holds 44 RF instances where the finger view held 118 devices, which we take to be the cause, though no run isolated it. The drawn blocks' sign-off runs go beside the whole design's. Each whole run fits the model beside its calibration transient, and at a mismatch seed, where its rows read only the calibration time and the code, it ends once the code is parked. The iip3 bench takes the IM3 slope (-35 against -30 dBm), which no row judges, at tt only; at the other corners it runs -30 dBm and the aux's gate at 0 V.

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
| sar | rtl/sar.sv (testbenches in benches/sar/, flow in flow/sar/) | clk en cmp code[4:0] cmp_clk rep_en done |
| kayfold_analog | circuits/kayfold_analog.spice | rfin rfout iref en d4..d0 cmp_clk rep_en cmp vdd_rf vss_rf vdd vss |
| kayfold | circuits/kayfold.spice | rfin rfout iref en clk done code4..code0 vdd vss |

The schematics of the undrawn blocks carry estimated wire loads (cparasitic) on the nets that matter. The drawn blocks, lna_core and aux_replica, carry none, since their extraction gives the wiring; their estimated loads sit in a cell of their own, wire_loads (circuits/wire_loads.spice), which kayfold_analog places beside them, and which the configurations that simulate the drawn blocks replace with an empty one (circuits/wire_loads_drawn.spice). The kit's MOS subcircuit computes junction areas from w and ng when as and ad are left at 0, which every device here does. M1, M2 and the aux banks use the kit's RF model (rfmode = 1), whose gate resistance is per instance, so each is written as one instance per gate feed: M1 ten of 15 um (3 fingers), M2 ten of 20 um (4 fingers), the aux 24 of 10 um (2 fingers).

The top pins are rfin and rfout (50 ohm, AC coupled inside), vdd and vss, iref (50 uA sunk from the pin by the chip's bias), en (enable and calibration start), clk (20 MHz, running before en), done and code[4:0].

## Layout

The LNA core and the replica are drawn by one short gdstk script each, which places the kit's PCells one at a time and draws the wiring for that block. `make gds` writes build/gds/lna_core.gds and build/gds/aux_replica.gds (not committed). Each block has a configuration of kind analog of its own, with zero DRC errors, an LVS match and one row on the block alone at the five corners; signoff/kayfold.toml simulates both as extracted (capacitance only) in every bench, the core as its drawn view.

| Block | Script | Configuration | Row on the block alone |
|---|---|---|---|
| lna_core | layout/lna_core.py | signoff/lna_core.toml | S21 at 5.2 GHz of at least 10 dB, with its coils and the bias block (benches/blocks/drawn_core.sp) |
| aux_replica | layout/aux_replica.py | signoff/aux_replica.toml | the replica's trip within 1 LSB of the schematic's at the same corner (benches/blocks/drawn_replica.sp) |

In the core, M1, the aux bank and M2 sit in one column, with the fold node x as a Metal2 bar in every row, joined by Metal3 straps and a spine to Ct and Cc beside the column. Every NMOS row has its substrate tie strip directly below it. Each RF cell of the schematic is one PCell with its own poly strap, fed once from its row's gate bus. The replica is a row of its 48 units with a dummy at each end, R_rep and R_ref in the order rhigh, rsil, rsil, rhigh, and the mirror pair in the same order.

![lna_core](doc/lna_core_layout.png)

![aux_replica](doc/aux_replica_layout.png)

Two of the kit's rules are also measured by the project's own script, `python3 -m kayfold.rules` (kayfold/rules.py), which signoff/kayfold.toml runs as the command bench rules: every part of an N+ area outside a well within 20 um of a substrate tie (LU.b), and the spaces beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e, Mn.e, Mn.f, TM2.bR). Each count is a row with a maximum of 0.

signoff's extraction writes every finger of an RF device as a device of its own, and the kit's RF model gives such a device a longer gate-charge length and a gate resistance of its own. `make drawn` therefore writes the drawn view, build/drawn/lna_core.spice (not committed): signoff's extraction (`signoff extract layout/extract.toml lna_core`) with the RF fingers regrouped into the schematic's instances by kayfold/drawn.py, every extracted capacitor and every other device kept. signoff/lna_core.toml and signoff/kayfold.toml sign off on it through signoff's `extracted` key, which checks it against the schematic and Magic's capacitance, and every bench on lna_core simulates it.

## Using it

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sizing tables and the SAR, then runs the whole-circuit bench at tt and prints its figures |
| `make test` | what CI runs: tables, SAR build, the GDS and the drawn view, the pytest tests, the pending list, then `make signoff`: `signoff run` on signoff/kayfold.toml, with the runs on signoff/lna_core.toml and signoff/aux_replica.toml beside it, whose logs follow its own |
| `make gds` | the two layouts, from layout/lna_core.py and layout/aux_replica.py |
| `make drawn` | the two layouts and the core's drawn view, build/drawn/lna_core.spice, which every bench on lna_core simulates |
| `make png` | the layout pictures in doc/ |
| `make sar_bench` | the SAR's self-checking testbench and reset test in Icarus, as signoff runs them |
| `make sar_flow` | the SAR through the stock OpenROAD flow and its timing at the slow and fast corners, and the flow's picture in doc/ |
| `make sweep` | the model's IIP3, gain and NF at every code at the five corners and from -40 to 125 C at tt, on the drawn view, with the code the calibration predicts; writes doc/model_sweep.rst (about 14 minutes on 3 cores), outside CI |
| `make plots` | the datasheet's curves in doc/, from the sweep and from sparam, noise, whole and a transistor two-tone sweep at tt (about 30 minutes more), outside CI |
| `make contribution` | the aux's contribution at -40 dBm a tone at tt for the datasheet, outside CI |
| `make study` | the calibration tracking study, outside CI (about 15 minutes on 8 cores) |
| `make decompose` | the IM3 decomposition of the drawn core at tt with typical, wcs and bcs passives and at ss_cold, with the native IM3's turn under 20 fF on g, x and y at tt, outside CI (about 14 minutes on 3 cores) |
| `make sensitivity` | the depth at tt at the base case's best code with 20 fF on g, x and y, x's extracted capacitance at 0.8 and 1.2, and Ct, Cc and Rs at -10% and +10%, outside CI (about 19 minutes on 4 cores) |
| `make law` | the reference law study: the model's best code and the calibration path's trip point at the five corners, sf, fs and -40 to 125 C at tt, outside CI (about 40 minutes on 8 cores) |
| `make law_check` | transistor two-tone sweeps at tt -40 C, tt 125 C and ff_cold that check the law, outside CI (about 20 minutes each) |
| `make crossings` | each block's shortest bench at sf, fs and the slow-cold, fast-hot-low-supply and crossed-passive corners, outside CI |

CI (`.ci/run`) installs what it uses and then calls `make test`. The Python scripts, measurements, the model and the tests need numpy, scipy (the model's spline and Bessel functions), scikit-rf (a cross-check of Rollett K), pytest, gdstk (the layout scripts) and klayout (the kit's PCells, the rule script and the pictures) from PyPI (requirements.txt). The datasheet's plot script also needs matplotlib. The tools come with the machine: ngspice 45 with its Icarus co-simulation bridge (d_cosim, ivlng), Icarus Verilog, the ihp-sg13g2 kit under `PDK_ROOT`, and for the SAR's flow OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD, Yosys (with read_slang) and KLayout; `.ci/run` stops when one of them is missing.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which runs the benches at the locked corners and holds every figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. The locked limits are an exact copy in signoff/kayfold.limits.toml; benches, cells and faults are in signoff/kayfold.toml. The drawn blocks have their own configurations, signoff/lna_core.toml and signoff/aux_replica.toml, which take the five corners from signoff/corners.toml.

## Documents

| Title | File | Content |
|---|---|---|
| Datasheet | doc/datasheet.rst | what Kayfold is, pins, operating conditions, every row with its worst corner, margin and source, the calibration, the aux's contribution and the main curves |
| SAR | doc/sar.rst | the search logic, its testbench and reset test, and its OpenROAD flow |
| Model sweep over corners and temperature | doc/model_sweep.rst | generated by `make sweep`: the model at every code and corner, and the best and predicted codes over temperature |
| Design review | doc/design_review.rst | the review of the plan, one row for each failing case, with its fix and the run that covers it |
| Calibration | doc/calibration.rst | the search, the calibration path, its mismatch, the reference law and where it misses |
| Crossings | doc/crossings.rst | each block's shortest bench at the corners between the locked ones |
| IM3 cancellation | doc/cancellation.rst | how the aux cancels, the core on the RF model, the decomposition, the attempts, the model and its agreement with the transistors |
| Design failures | doc/design_failures.rst | the design failures met so far, with cause and fix |
