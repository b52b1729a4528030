Design failures
===============

Each entry is a circuit, bench or measurement that did not work on the way,
with what caused it and how it was fixed. Runs are named by the command that
showed the failure.

RF core
-------

Output side dominates IM3
  With the aux off, the full core gave an IIP3 of -9.4 dBm at 15.6 dB gain,
  while M1 alone (x held at AC ground) gave about -1.4 dBm. The swing at y,
  about 0.15 V a tone at -30 dBm, cuts into M2's drain headroom. M2 was
  widened from 100 to 200 um and the gain was held near 13.3 dB, which
  brought the aux-off figure to about -5 dBm (core_iip3 in
  ``benches/blocks/core.toml`` at tt).

M1 expands rather than compresses
  At gm/ID of about 11, M1 sits below its g3 zero crossing, so on a grounded
  fold node the aux only made IM3 worse. In the full circuit the aux mostly
  offsets the output side's compression. This moves the optimum away from the
  plan's picture of a compressive M1 and is open for the next pass on the
  core.

Aux costs gain
  Four aux units at 0.75 V took 2.8 dB of gain, against a budget below 1 dB.
  Eight or twelve units raised the IIP3 peak by no more than 0.1 dB at a
  larger gain cost, so the aux stays at four units.

Negative input resistance at ss_cold
  Rollett K fell to -0.61 between 1.1 and 1.5 GHz at ss_cold (core_sp), where
  the magnitude of S11 rose just above 1. M1's Cgd looks into a fold node that is inductive
  below resonance, which makes the input conductance negative there. Rb1 was
  shortened from 8 to 4 um of rhigh. Its shunt loss at the gate adds about
  7 ohm in series near 1.3 GHz and about 0.1 ohm at 5.2 GHz, and K min at
  ss_cold rose to 2.94 at a cost of 0.04 dB of NF.
  On the RF model with the trap and Ld at 0.84 nH, K stays above 4 at every
  corner, and Rb1 is back at 8 um for 0.1 dB of NF.

Aux too weak to cancel
  At tt the aux's IM3 current is 0.12 uA against 1.6 uA from M1's drain.
  Cancelling would need an aux g3 of about 0.03 A/V^3, and one unit gives at
  most 0.0026 A/V^3. The best bias is therefore the aux's g3 zero crossing,
  where it does the least harm. This needs an architecture change and is open.

y level against the aux's headroom
  A 900 um M4 lowered y enough to gain 0.35 dB of IIP3 at ss_cold, but at
  ff_hot y fell to 0.38 V, the aux left saturation and IIP3 dropped to
  -6.6 dBm. M4 is 600 um as a compromise.

Resistor temperature parameter
  A resistor's ``temp=16.85`` instance parameter gave 317 K at 125 C rather
  than 290 K. The noise benches read the corner temperature back through a
  B-source (``temper``) and set ``dtemp`` so that the source sits at 290.0 K.

Retune for gain lost the null
  The first retune on the RF model (Cex removed, I2 at 2.7 mA, Lg 4.05 nH)
  met every RF target with 12.3 dB at ss_hot, but in the core_iip3 block bench
  the aux added IM3 at every gate voltage. Each of the two changes cost about
  1 dB of native OIP3. Cex was restored and I2 raised.

Cancellation and gain pulled against each other
  The trap, gate network and 24 units that gave 6.9 dB of depth on the first
  RF-model core gave only 1.8 dB on the core retuned for gain, whose Co of
  14 um raised y's swing until the output side's IM3 was as large as the
  sideband difference. Co back at 17.8 um restored 5.6 dB but left S21 at
  9.55 dB at ss_hot (``signoff sim signoff/kayfold.toml sparam --corner
  ss_hot``). Co at 16 um with I2 at 4.2 mA gives 7.7 dB at the parked code
  and keeps every S21 figure above 10 dB, with little margin (design review,
  C4).

DAC window top at ss_cold
  With 24 aux units and a 3.41 mV LSB the top code drew 9.4% of I2 at
  ss_cold and S21 at code 31 fell to 9.81 dB. The LSB is now 2.99 mV at tt,
  which puts code 31 at 10.16 dB.

Aux gate settling with the new gate network
  Rs, a 0.87 pF Cc and 24 units on a 40-square rhigh took 675 ns to settle
  at ss_cold. Wider tree switches or a stiffer string changed little, since
  the gate's own RC dominated. Raux is 12 squares, which settles in 401 ns.

Layout
------

Rt too short to draw
  The trap's Rt was rppd 20 um wide and 0.3 um long. The kit's PCell draws
  no rppd body shorter than 0.5 um, so LVS failed on its length. Rt is now
  27 um by 0.5 um, which keeps the first size's 7.4 ohm (``signoff run
  signoff/lna_core.toml``).

K fell on the drawn core
  On the schematic K stayed above 4 from 0.1 to 20 GHz at every corner. On
  the first drawn core its minimum moved to 20 GHz and fell to 1.49 at
  ff_hot in the drawn_core bench and 1.62 at tt in sparam, because the magnitude of S22
  rose to 0.98 there and S12 by 4 dB. Taking the extracted capacitors out
  one pair at a time showed the cause, the 24.8 fF between x and y across
  M2, which bypasses the common gate. M2's sources now leave below the
  fingers and its drains above, so no bar lies over the other net's strips,
  and K's minimum came back to 2.06 at ff_hot and 2.51 at tt with 21.4 fF
  left. The rest is the PCell's own strips, 0.51 fF for each of M2's 40
  source and drain pairs, which only a narrower M2 would reduce.

Replica trip under wiring resistance
  One extraction of the replica with resistance (a scratch copy of
  signoff/aux_replica.toml with parasitics = "rc", outside CI) moved the
  first layout's trip by 1.7 to 5.3 LSB, because 25 to 60 ohm of wiring and
  vias sat in series with R_ref's 250 ohm. Wide straps and via arrays on
  every resistor terminal, the ports taken at the resistors and a doubled
  vss rail brought it to +0.18 to +0.43 LSB. The sign-off extraction is
  capacitance only and does not see it.

Cancellation lost on the drawn core
  On the extracted core the depth at tt fell from 7.03 dB (the schematic of
  the same circuit) to 0.59 dB (``signoff sim signoff/kayfold.toml iip3
  --corner tt``), because the native IM3 turned by about 45 degrees on both
  sidebands and its quadrature is out of the aux's reach. Retuning Ld to
  0.80 and 0.77 nH gave 0.96 and 1.18 dB. The wiring capacitance is not the
  cause, and the extracted devices are (IM3 cancellation, The drawn core).
  The cause was signoff's one-finger RF devices, whose gate charge is about
  30% higher than a finger of the drawn cell. The drawn view regroups
  them, and Lt at 0.4 nH turns the native IM3 back to nearly real, for
  9.83 dB at tt at the best code (IM3 cancellation, Attempts on the drawn
  view). The ss corners are still short.

Input match off on the drawn view
  With M1 regrouped into its drawn cells its gate charge fell by about a
  fifth, and S11 rose to -6.51 dB at tt and -5.73 dB at ff_hot
  (``signoff sim signoff/kayfold.toml sparam``, 2026-12-25). Lg went from
  3.75 to 4.8 nH. In the sign-off run of bed7108 (drawn view, Lt 0.4 nH) S11
  is -13.17 dB or lower at every corner and NF 2.90 dB at ss_hot, the worst
  corner.

Fault that broke the layout's match
  The planted substrate-tie fault moved M4's tie strip 28 um down, which also
  took M4's source off vss, since its Metal1 strap met vss only through the
  tie. While the sign-off run simulated its own extraction this went
  unnoticed, but once the fault's build had to write the drawn view,
  ``signoff extract`` refused the layout (17 nets against 16) and the fault
  counted as an error (sign-off run of 3df75cb, 2026-12-25). The patch now
  adds a Metal1 bridge from M4's source strap to the vss track, so that the
  layout still matches and only LU.b fails.

Slow corners compressive on the drawn view
  With Lt at 0.4 nH the native IM3 at ss_cold is still compressive (c
  -0.132+0.189j and -0.229-0.004j, scratch two-tone decks on the drawn view,
  2026-12-25), so the aux only adds IM3 there, and the calibration parks on
  code 18 for a depth of -5.84 dB (sign-off run of bed7108). The cause is M2's
  headroom at 1.08 V with M4's diode voltage at its highest, together with
  M1's bias: the same devices at 1.2 V are nearly free of it, and 6% less M1
  current takes it away but leaves a lower-sideband quadrature of +0.23j that
  no aux bias reaches. Not fixed after three attempts (IM3 cancellation,
  Attempts on the drawn view); pending as aux_depth_parked.

Model fit slow on the extracted core
  One whole run at tt with its model fit took more than 35 minutes on the
  first drawn core (``signoff sim signoff/kayfold.toml whole --corner tt``),
  where the schematic took under 10. The fit's ten AC runs a code each start
  from an operating point, and on the extracted netlist every one of them
  needed dynamic gmin stepping, about 2.5 s each. The fit deck and the
  transient decks now use the KLU solver (never .noise, which it breaks).
  On the fit's first steps it was three times faster, and the whole deck
  of a tt run on the drawn core, run again in ngspice with KLU, took 354 s
  against 615 s and gave the same code, gain, power and calibration time to
  five digits.

Kit PCell library in a shared temporary folder
  In the clean-clone CI run on be02998 the planted M1-bias fault's build stopped with
  FileNotFoundError on /tmp/via_stack_code_pre.py. The kit's PCell library
  writes a preprocessed copy of each PCell module under fixed names in the
  temporary folder while it loads, and removes it, so the three faults'
  layout builds, which signoff runs side by side, removed each other's
  files. The layout scripts now load the library with a temporary folder of
  their own; the drawn geometry is unchanged, and eight loads side by side
  pass.

Calibration path
----------------

Comparator offset from its latch
  The comparator first gave 0 for both +1 mV and -1 mV inputs. The NAND latch
  loaded the two StrongARM outputs unequally, depending on the stored state,
  which acted as an offset of several mV. Equal inverters now buffer both
  latch nodes ahead of a NOR latch.

Replica drain at ss
  The replica drain sat at 0.31 to 0.33 V at ss with a 32 um cascode biased by
  a 1/16 copy, because the cascode gate needed more than the 1.08 V supply. A
  128 um cascode with a 1/32 copy raised it to 0.38 V at ss and 0.43 V at tt.
  The remaining gap to the aux drain at y is open (cal_replica at ss_cold).

Reference switch drop
  The ithr pin fell to 0.31 V at ss_cold because 0.39 V dropped across a 4 um
  reference switch. A 16 um switch gives 0.41 V.

Aux gate settling
  The aux gate took 467 ns to settle within half an LSB at ss_cold with 2 um
  PMOS devices in the switch tree. 4 um devices give 444 ns, inside the 450 ns
  of nine clock cycles, with little margin (cal_settle).

Parked code after moving the DAC window
  Lowering the DAC window to centre the aux's best bias (diode width 0.47 to
  0.8 um) left the replica's trip current at its first value, so the SAR
  parked on code 30 at tt (``signoff sim signoff/kayfold.toml iip3 --corner
  tt``). The trip point is retuned from the tracking study.

DAC tree switches in the weak-inversion window
  Moving the window down to the weak-inversion aux (taps at 0.08 to 0.5 V over
  the corners) left the tree's 4 um PMOS with no gate drive, and a full-scale
  step on the new aux gate (rhigh, Cc and twelve 10 um units) took 805 ns at
  ss_cold against the 450 ns of nine cycles (``signoff sim
  benches/blocks/cal.toml cal_settle --corner ss_cold``). The NMOS now carries
  the gate at 4 um and the PMOS is 1 um, which settles in 365 ns.

Logic and benches
-----------------

Missing co-simulation file is only a warning
  When sar.vvp is missing or its path has capitals, ngspice prints a warning
  and runs on with the logic stuck. The benches build sar.vvp in the run folder
  under a lowercase name and fail on those warnings (``kayfold/ngspice.py``).

Two-tone step too coarse
  The first iip3 run used a fixed 10 ps step after 20 ns of settling and gave
  -11.4 dBm at code 30 with an IM3 slope of 1.17, far from the slope of 3 of a
  true third-order product, which points at a numerical floor. A comparison at
  code 16 gave -3.02 dBm with a 1 ps step, the same to 0.001 dB with 2.5 ps
  and gear integration (36 s against 84 s), and 0.2 dB less with 5 ps. The
  benches then used 2.5 ps and 6 ns of settling. Later runs showed 2.5 ps off
  by up to 2.4 dB wherever the IM3 is a small leftover of terms that partly
  cancel, which is where the aux works, so the two-tone step is now 1 ps.

Model off by up to 4 dB
  The model's first cut (polynomials in the terminal voltages, the aux by
  Bessel products) missed the transistor two-tone by 1.5 to 4 dB, with a
  quadrature error of about -0.38j in c on both sidebands. Running M1 alone
  against its model showed two causes: M1's gate charge is strongly
  nonlinear in moderate inversion, and the resonant input turns it into a
  quadrature gate voltage, and s1 swings about 9 mV on Ls while the DC
  sweeps never moved it. With the gate charge and the body terms in, M1
  alone agrees within 0.05 dB.

Exponential law overstates the aux at the window's top
  An aux unit driven by ideal tones at the bank's 107 uA gave 79 nA of IM3,
  which its DC curve reproduces, while the local exponential gave 153 nA.
  The model uses the measured I(vg) law over the whole swing and keeps the
  Bessel form as the weak-inversion reference.

Output side alone detuned x
  The first decomposition removed M1 for the output-side run, which took
  M1's capacitance off x and detuned it by about 20%. M1 is now kept but
  switched off, and the run's gain matches the native run's within 0.01 dB.

Two-tone step at a deep null
  At the parked code, where both sidebands nearly cancel, 0.5 ps read the
  worse OIP3 0.94 dB below 1 ps (note on IM3 cancellation, step check). The
  benches keep 1 ps, and the depth is stated at both steps.

Duplicate transient runs
  With ``.meas`` cards in the netlist and ``tran`` in ``.control``, ngspice ran
  the transient twice. Measures now live in the control section.

Model null two codes low
  The model put its best code at 24 at tt against the transistors' 26, and
  read the native IM3 about 14% small at the bottom of the window. M1's
  degree-4 fit gave its g3 10% below a dense local sweep of one unit, and the
  aux's drain, which swings with x, was left out. M1 is now fitted at degree
  5 with capped vds and vsb powers, and the aux law carries its DIBL factor.
  The model's native IM3 then agrees within 0.5 dB at code 0, but its best
  code moved to 28, two codes above the transistors', with a quadrature
  offset on both sidebands that no term tried so far explains.

The fit's carried network
  Solved at the middle code alone and carried to every other code through
  the aux bank's change of admittance, the network missed one solved
  directly at code 31 by 0.023 dB of IIP3 at ff_cold and 0.033 dB at ss_cold
  (0.010 at tt), against the fit's own 0.02 dB check (the model's fit on the
  extracted netlist of the model bench of 038e119, with each corner's models,
  outside signoff, 2026-12-25). The aux's current also
  flows in Ld's resistance, which moves x by 0.15 mV and M2's current by
  0.13% between codes 16 and 31 at tt, and the bank's two-port leaves that
  out. Solved at codes 16, 24 and 31 and carried from the nearest, it still
  missed by 0.021 dB at ss_cold's third mismatch seed in the clean-clone CI
  run on 6e1d9dd, which failed the whole bench there. The miss is nearly linear in the aux
  current and of the same size from either side, so each code is now carried
  from the solved codes on either side (0, 16 and 31) and the two are
  weighted by the aux current; on the same seed's tables the check reads
  0.003 dB (note on IM3 cancellation, The fit's cost).

One point from ``ac lin 2``
  ngspice steps a linear AC sweep by (stop - start) / (points - 1) only for
  more than two points, so ``ac lin 2`` gives the start frequency alone. The
  fit's source sweep has three points, and every AC table is checked for its
  count of points.

Reference mirror out of headroom at 1.08 V
  With the reference sink in aux_replica 10 um wide at L = 4 um, its diode
  sat at 0.81 V at ss_hot, which left the bias block's PMOS source 0.27 V and
  put it in triode: ithr fell 11% there, worth -1.7 LSB. The sink is now
  40 um wide, and the PMOS copy stays within 2% over the five corners. The
  sink's drain, one Vgs below vdd under its cascode, still leaves ithr 5%
  high at 1.32 V.

Trip deck on the drawn replica
  The calibration path's trip deck (benches/blocks/trip.sp) reads the
  replica's switch and reference mirror currents by their schematic
  instance names. The extraction renames the replica's devices, so on the
  drawn view ngspice printed 64 errors, went on, and signoff failed the run
  (``make sweep``'s first trip run at tt, 2026-12-25). The sweep's own deck,
  benches/sweep/trip.sp, takes the trip point from the vrep and vthr node
  voltages and the coil currents only. At tt on the drawn view its trip
  point is 28.36, so the SAR parks on 28, as the whole bench does.
  benches/blocks/trip.sp stays for the studies on the schematic.

SDC port that matches nothing
  A misspelt port in the SAR's SDC (cmq for cmp, in a scratch copy) only
  made the flow print a warning, and the flow finished with that input
  unconstrained, which would have read as met slack. The flow script's own
  timing sessions now fail on any warning or error, and the same misspelt
  port fails the bench.

Law sweep stopped at its last line
  The transistor sweep of the law check ran every third code and then the
  codes around the best, and counted IIP3 maxima with a function that needs
  consecutive codes, so two sweeps stopped after all their two-tone runs.
  Their IIP3 figures were read from the two-tone records afterwards, and the
  bench now counts maxima along the codes it ran, in order.

Comparator too slow at fast devices, 125 C and 1.08 V
  At the ff_hot_low crossing the comparator answered a step late at 10 mV
  below vdd. Its one preamplifier pair had rhigh in its tail, which drew a
  quarter more current at 125 C, and its drains sat 9 mV above its source,
  so its gain was about 0.1; the latch, whose losing side only fell to a
  weak tail's level, then decided 24.7 ns after the strobe, at the end of
  the clock's high phase. The preamplifier is now two stages with rppd tails
  like their loads, and a boost pulls the latch's tail to vss once a side
  has passed a skewed inverter's threshold. The worst delay over the locked
  corners and the crossings is 8.8 ns.

Best code moved by the bias diodes' mismatch
  At the four tt seeds of the sign-off run the transistors' best code moved
  from 21 to beyond 31 while the parked code moved by 2. Most of the spread of
  M1's current and I2 (4.75% and 6.83% sigma; make branch and make
  seed_check on the schematic, 2026-12-24) came from the vb1 and vb2
  diodes, one instance of one finger each, and the aux's null follows M1's
  current by about 1.6 codes a percent. Four fingers in one instance did not
  help much, because the kit draws the length error once an instance. The
  bias is now four instances of each one-finger device, which halves the
  spread; what is left, with M1's and M2's own mismatch, still misses
  cal_code_mismatch (calibration note, The best code under mismatch).
