IM3 cancellation
================

Kayfold linearises its core with an auxiliary NMOS bank on the fold node x.
The bank's gate is driven from x through Cc and biased from the DAC through
rhigh, and its drains sum into x. Because x moves against the output current,
the aux's linear term subtracts from the output and its cubic term adds with
the opposite sign of its g3. In weak inversion g3 is positive and
g3/g1 = 1/(6 (n Ut)^2), about 150 V^-2, so a few tens of microamperes give a
cubic term large enough to cancel an expansive native IM3 while the linear
term costs only a few tenths of a dB of gain. The aux therefore cancels only
an expansive native IM3, and the core is built to have one: a 2f termination
on x (Ct, Rt and Lt) sets the second-order interaction through x so that the
native IM3 is nearly real, and a lower-ratio output match keeps the swing at
y, and with it the output side's compressive IM3, small.

We judge the aux by the output-referred intercept of the worse IM3 sideband
at its best code against the same core with the aux's gate at 0 V, never by
IIP3 alone, because the aux's linear term cuts gain and a gain cut alone
raises IIP3. The figure is called the depth. The IM3 of each sideband is also
recorded as

.. math::

   c_{low} = \frac{V(2f_1 - f_2)}{V(f_1)^2 \, V(f_2)^*}, \qquad
   c_{high} = \frac{V(2f_2 - f_1)}{V(f_2)^2 \, V(f_1)^*}

in V^-2 at rfout, which does not depend on the window's start. For a
memoryless cubic y = a1 x + a3 x^3 it is 3 a3 / (4 a1^3), so a positive real
part is expansive and a negative one compressive. An imaginary part of
opposite sign on the two sidebands is the mark of a memory term whose
impedance differs between 2f1 and 2f2 or is reactive at the tone spacing.

Every two-tone figure here is two tones of -30 dBm available power at 5.2
and 5.3 GHz from 50 ohm into 50 ohm, on a fixed 1 ps step, read over one
10 ns common period after 6 ns of settling, with the kit's RF device model on
M1, M2 and the aux.

The core on the RF device model
-------------------------------

The kit's RF model (rfmode = 1) adds a gate resistance for every instance
(rgo, about 40 ohm for sg13_lv_nmos and 22 ohm for sg13_lv_pmos), a
substrate network and non-quasi-static delay. On it the first cut, with one
instance per device, gave S21 7.9 dB and NF 4.45 dB at tt, and with M1 and M2
split into ten instances each 11.4 and 2.48 dB (Design review of the plan,
second round, R24). The core now writes M1 as ten instances of 15 um (three
5 um fingers), M2 as ten of 20 um (four fingers) and the aux as 24 of 10 um
(two fingers), one instance for each gate feed that the layout will draw.

Splitting further did not pay. M1 as 15 instances of two fingers or 30 of one
gained at most 0.09 dB of NF after retuning and lost 0.6 to 0.9 dB of S21, and
a narrower, further split or longer M2 lost gain too. Gain came back from the
decoupling and the bias instead. Cyb (Lo's return at 5.2 GHz) went from 36 to
60 um for 1.1 dB at ss_hot, Cb2 from 36 to 50 um for 0.2 dB, and Cin from 36
to 50 um with Rb1 at 8 um of rhigh for 0.1 dB of NF. I2 went from 2.7 to
4.2 mA at tt, because each step of I2 made the native IM3 more expansive and
the aux's null deeper. The output match and the trap were then set by the
cancellation (next sections), and they cost about 1.5 dB of gain against a
core tuned for gain alone: Co at 14 um gave 0.6 dB more but left the aux
unable to null both sidebands.

The table gives the benches' figures at codes 0 and 31 (S21) and the worst over
codes 0, 16 and 31 (NF, S11, K), from ``signoff sim signoff/kayfold.toml
sparam noise --corner C`` on 2026-12-24 with the circuits of this commit. On
the default device model the first cut gave S21 12.23 dB at its worst corner
(ss_hot) and NF 2.11 dB at tt (sign-off run of 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, code 0 / 31 (dB)
     - NF (dB)
     - S11 (dB)
     - K
     - I2 (mA)
   * - tt
     - 11.92 / 11.60
     - 2.43
     - -14.13
     - 4.42
     - 4.17
   * - ss_cold
     - 11.00 / 10.16
     - 2.25
     - -15.09
     - 4.59
     - 3.02
   * - ss_hot
     - 10.42 / 10.22
     - 3.20
     - -12.73
     - 4.98
     - 3.50
   * - ff_cold
     - 12.89 / 12.37
     - 1.95
     - -15.36
     - 4.09
     - 5.00
   * - ff_hot
     - 12.54 / 12.37
     - 2.94
     - -12.47
     - 4.25
     - 5.70

Every row meets its limit on the schematic, but S21 keeps only 0.16 dB of
margin at ss_cold (code 31, where the bank draws 5.8% of I2) and 0.22 dB at
ss_hot, against the plan's 11.5 dB. The gain spent on the cancellation is the
reason, and extraction will take more. This is recorded in the design review
as C4.

Decomposition
-------------

``make decompose`` splits the core's IM3 at tt and at tt with the wcs and bcs
passives. It runs the core with its bias and coils at -30 dBm a tone and
prints c, each sideband's OIP3 and the gain for four conditions: the core
with the aux's gate at 0 V (the native IM3), M1 alone (x held at an AC ground
by 10 nF, referred to the output through the core's own transimpedance from
x), the output side alone (M1 kept but switched off so that x keeps its
capacitance, with an ideal current into x carrying M1's two tones as measured
in the native run), and the aux at a few gate voltages. The ideal sources are
diagnostic and never stand in the IP. The same bench runs the first cut,
taken from commit 7465710 at run time.

The first cut at tt (``make decompose``, 2026-12-24 04:11 UTC):

================================ ============== ============== ============ =========
Condition                        c lower        c upper        OIP3 (dBm)   Gain (dB)
================================ ============== ============== ============ =========
aux gate at 0 V                  -0.394+0.054j  -0.506-0.088j  12.74        14.79
M1 alone                         +0.498+0.083j  +0.493+0.090j  12.85        14.87
output side alone                -0.168+0.579j  +0.069+0.378j  12.35        14.79
aux gate at 0.55 V               -0.511+0.125j  -0.578+0.019j  12.24        14.15
================================ ============== ============== ============ =========

M1 alone is expansive and real, but the first cut's native IM3 is
compressive, so its aux (drain on y, strong inversion) could only trade gain.
The present core is decomposed in the table below.

At tt with typical passives (``make decompose``, 2026-12-24 05:10 UTC):

=========================== ============== ============== ============ ========== =========
Condition                   c lower        c upper        OIP3 lo, hi  OIP3 (dBm) Gain (dB)
=========================== ============== ============== ============ ========== =========
aux gate at 0 V             +0.255-0.011j  +0.215-0.124j  16.02, 15.96 15.96      11.83
M1 alone                    +0.920+0.032j  +0.957+0.039j  10.46, 10.09 10.09      11.87
output side alone           -0.185+0.111j  -0.156+0.071j  16.76, 17.57 16.76      11.83
aux gate at 0.26 V          +0.158+0.008j  +0.131-0.086j  18.10, 17.96 17.96      11.77
aux gate at 0.28 V          +0.098+0.020j  +0.079-0.061j  20.10, 19.89 19.89      11.72
aux gate at 0.29 V          +0.059+0.027j  +0.046-0.045j  21.96, 21.79 21.79      11.68
aux gate at 0.30 V          +0.016+0.035j  +0.010-0.026j  24.22, 25.42 24.22      11.64
aux gate at 0.31 V          -0.030+0.044j  -0.028-0.005j  22.81, 25.35 22.81      11.57
aux gate at 0.32 V          -0.073+0.052j  -0.063+0.016j  20.55, 21.81 20.55      11.50
=========================== ============== ============== ============ ========== =========

At tt with wcs passives (``make decompose``, 2026-12-24 05:04 UTC):

=========================== ============== ============== ============ ========== =========
Condition                   c lower        c upper        OIP3 lo, hi  OIP3 (dBm) Gain (dB)
=========================== ============== ============== ============ ========== =========
aux gate at 0 V             +0.236-0.073j  +0.201-0.185j  16.19, 15.52 15.52      11.42
M1 alone                    +1.043+0.031j  +1.082+0.034j  9.93, 9.54   9.54       11.46
output side alone           -0.173+0.083j  -0.152+0.040j  17.30, 17.91 17.30      11.43
aux gate at 0.26 V          +0.153-0.047j  +0.132-0.145j  18.08, 16.96 16.96      11.37
aux gate at 0.28 V          +0.101-0.032j  +0.089-0.119j  19.86, 18.15 18.15      11.32
aux gate at 0.29 V          +0.068-0.021j  +0.062-0.103j  21.56, 19.09 19.09      11.29
aux gate at 0.30 V          +0.032-0.010j  +0.033-0.083j  24.93, 20.37 20.37      11.24
aux gate at 0.31 V          -0.007+0.003j  +0.003-0.061j  31.50, 22.00 22.00      11.19
aux gate at 0.32 V          -0.042+0.015j  -0.024-0.039j  23.62, 23.28 23.28      11.12
=========================== ============== ============== ============ ========== =========

At tt with bcs passives (``make decompose``, 2026-12-24 05:17 UTC):

=========================== ============== ============== ============ ========== =========
Condition                   c lower        c upper        OIP3 lo, hi  OIP3 (dBm) Gain (dB)
=========================== ============== ============== ============ ========== =========
aux gate at 0 V             +0.272+0.067j  +0.230-0.054j  15.58, 16.20 15.58      12.18
M1 alone                    +0.815+0.030j  +0.855+0.041j  10.94, 10.61 10.61      12.21
output side alone           -0.209+0.144j  -0.167+0.110j  16.02, 16.93 16.02      12.18
aux gate at 0.26 V          +0.159+0.077j  +0.128-0.018j  17.60, 18.83 17.60      12.11
aux gate at 0.28 V          +0.088+0.083j  +0.065+0.005j  19.25, 21.82 19.25      12.06
aux gate at 0.29 V          +0.042+0.086j  +0.024+0.020j  20.24, 24.99 20.24      12.02
aux gate at 0.30 V          -0.009+0.090j  -0.022+0.037j  20.51, 23.59 20.51      11.96
aux gate at 0.31 V          -0.064+0.093j  -0.069+0.057j  19.54, 20.43 19.54      11.90
aux gate at 0.32 V          -0.115+0.095j  -0.114+0.077j  18.30, 18.56 18.30      11.81
=========================== ============== ============== ============ ========== =========

Decomposition of the drawn core
-------------------------------

The same bench now runs on lna_core as drawn, which is signoff's extraction
with the RF fingers regrouped into the drawn PCells (``make drawn``), with
every extracted capacitor kept and the drawn blocks' empty wire loads, as the
sign-off simulates it. The bench fails on any other view of the core, and it
no longer runs the first cut. Besides the three tt corners it runs ss_cold
(ss, 1.08 V, -40 C, wcs passives), where the native IM3 is compressive. The
2f interaction is the native IM3 less M1 alone less the output side, taken in
c, and its OIP3 follows from that c beside the native run's tones. The aux's
gate is swept from 0.26 to 0.38 V by the ideal source, past the DAC window's
top of 0.320 V. At tt the native run is repeated with 20 fF (a cparasitic)
from g, from x or from y to vss.

Leaving out the DAC, replica and comparator changes the native IM3 very
little. The iip3 bench with the aux's gate at 0 V gave OIP3 14.24 dBm and c of
+0.148-0.244j and +0.062-0.375j at tt (``signoff sim signoff/kayfold.toml
iip3 --corner tt --samples 0``, 2026-12-25, circuits of 7dcf915), against
14.25 dBm and the same c to 0.001 below. The tt decks of the run below were
also rerun by hand at a 0.5 ps step and at reltol 1e-5. On the runs of the
whole core this moved c by up to 0.016 V^-2 (2.5 degrees) and a sideband's
OIP3 by up to 0.22 dB, and on M1 alone and the output side by under
0.007 V^-2, so turns of 2 degrees or less are within the bench's own spread.

The tables come from ``make decompose`` on the bench of commit 857cce9 with
the circuits of 7dcf915 (Lg 3.75 nH, Lt 0.8 nH), 2026-12-25, 13:37 to 13:51
UTC (13 min 38 s wall on three cores). They are the design input for the
attempts below and were not run again after them.

At tt with typical passives (best aux gate 0.26 V, depth +0.30 dB):

========================= ============== ============== ================== ============ ========== =========
Condition                 c lower (V^-2) c upper (V^-2) Phase lo, hi (deg) OIP3 lo, hi  OIP3 (dBm) Gain (dB)
========================= ============== ============== ================== ============ ========== =========
aux gate at 0 V           +0.147-0.245j  +0.063-0.374j  -59, -81           15.40, 14.25 14.25      13.31
M1 alone (x at AC ground) +0.609-0.356j  +0.592-0.353j  -30, -31           11.48, 11.66 11.48      13.26
output side alone         -0.190+0.136j  -0.162+0.099j  145, 149           16.27, 17.26 16.27      13.26
2f interaction (the rest) -0.271-0.025j  -0.367-0.121j  -175, -162         15.61, 14.17 14.17
aux gate at 0.26 V        +0.031-0.251j  -0.050-0.351j  -83, -98           15.93, 14.55 14.55      13.23
aux gate at 0.28 V        -0.042-0.256j  -0.119-0.337j  -99, -109          15.81, 14.51 14.51      13.17
aux gate at 0.30 V        -0.142-0.266j  -0.214-0.318j  -118, -124         15.17, 14.20 14.20      13.07
aux gate at 0.32 V        -0.251-0.281j  -0.318-0.298j  -132, -137         14.19, 13.65 13.65      12.91
aux gate at 0.34 V        -0.314-0.308j  -0.376-0.288j  -136, -143         13.53, 13.30 13.30      12.66
aux gate at 0.36 V        -0.244-0.349j  -0.302-0.307j  -125, -135         13.66, 13.71 13.66      12.32
aux gate at 0.38 V        +0.011-0.408j  -0.046-0.369j  -88, -97           13.84, 14.34 13.84      11.88
========================= ============== ============== ================== ============ ========== =========

The native IM3 at tt with 20 fF from one net to vss:

========== ============== ============== ================== ================= ========== =========
Load       c lower (V^-2) c upper (V^-2) Phase lo, hi (deg) Turn lo, hi (deg) OIP3 (dBm) Gain (dB)
========== ============== ============== ================== ================= ========== =========
none       +0.147-0.245j  +0.063-0.374j  -59, -81           +0, +0            14.25      13.31
20 fF on g +0.127-0.305j  +0.057-0.421j  -67, -82           -8, -2            13.73      13.27
20 fF on x +0.142-0.251j  +0.056-0.379j  -60, -82           -2, -1            14.20      13.33
20 fF on y +0.145-0.239j  +0.058-0.364j  -59, -81           +0, -0            14.35      13.28
========== ============== ============== ================== ================= ========== =========

At tt with wcs passives (best aux gate 0.28 V, depth +0.27 dB):

========================= ============== ============== ================== ============ ========== =========
Condition                 c lower (V^-2) c upper (V^-2) Phase lo, hi (deg) OIP3 lo, hi  OIP3 (dBm) Gain (dB)
========================= ============== ============== ================== ============ ========== =========
aux gate at 0 V           +0.106-0.302j  +0.021-0.421j  -71, -87           14.94, 13.75 13.75      13.02
M1 alone (x at AC ground) +0.673-0.377j  +0.648-0.366j  -29, -29           11.12, 11.29 11.12      12.97
output side alone         -0.175+0.109j  -0.154+0.066j  148, 157           16.85, 17.75 16.85      12.97
2f interaction (the rest) -0.392-0.034j  -0.474-0.122j  -175, -166         14.05, 13.11 13.11
aux gate at 0.26 V        +0.000-0.297j  -0.076-0.391j  -90, -101          15.27, 14.01 14.01      12.95
aux gate at 0.28 V        -0.065-0.294j  -0.136-0.372j  -102, -110         15.20, 14.03 14.03      12.89
aux gate at 0.30 V        -0.155-0.293j  -0.217-0.347j  -118, -122         14.79, 13.89 13.89      12.79
aux gate at 0.32 V        -0.251-0.295j  -0.303-0.319j  -130, -134         14.11, 13.58 13.58      12.64
aux gate at 0.34 V        -0.303-0.309j  -0.345-0.303j  -134, -139         13.62, 13.39 13.39      12.41
aux gate at 0.36 V        -0.230-0.346j  -0.266-0.322j  -124, -130         13.80, 13.81 13.80      12.09
aux gate at 0.38 V        +0.018-0.414j  -0.020-0.394j  -87, -93           13.80, 14.06 13.80      11.67
========================= ============== ============== ================== ============ ========== =========

At tt with bcs passives (best aux gate 0.26 V, depth +0.43 dB):

========================= ============== ============== ================== ============ ========== =========
Condition                 c lower (V^-2) c upper (V^-2) Phase lo, hi (deg) OIP3 lo, hi  OIP3 (dBm) Gain (dB)
========================= ============== ============== ================== ============ ========== =========
aux gate at 0 V           +0.192-0.172j  +0.113-0.319j  -42, -71           15.81, 14.79 14.79      13.48
M1 alone (x at AC ground) +0.561-0.342j  +0.553-0.350j  -31, -32           11.73, 11.93 11.73      13.43
output side alone         -0.217+0.166j  -0.180+0.138j  143, 142           15.55, 16.54 15.55      13.43
2f interaction (the rest) -0.153+0.005j  -0.260-0.107j  178, -158          18.07, 15.59 15.59
aux gate at 0.26 V        +0.063-0.193j  -0.018-0.306j  -72, -93           16.82, 15.22 15.22      13.40
aux gate at 0.28 V        -0.017-0.209j  -0.099-0.299j  -95, -108          16.70, 15.11 15.11      13.34
aux gate at 0.30 V        -0.126-0.232j  -0.211-0.290j  -119, -126         15.69, 14.55 14.55      13.23
aux gate at 0.32 V        -0.248-0.266j  -0.334-0.280j  -133, -140         14.31, 13.69 13.69      13.06
aux gate at 0.34 V        -0.323-0.307j  -0.410-0.278j  -136, -146         13.42, 13.14 13.14      12.80
aux gate at 0.36 V        -0.258-0.355j  -0.344-0.296j  -126, -139         13.49, 13.52 13.49      12.44
aux gate at 0.38 V        +0.003-0.403j  -0.080-0.345j  -90, -103          13.86, 14.60 13.86      11.98
========================= ============== ============== ================== ============ ========== =========

At ss_cold (best aux gate 0.26 V, depth +0.03 dB):

========================= ============== ============== ================== ============ ========== =========
Condition                 c lower (V^-2) c upper (V^-2) Phase lo, hi (deg) OIP3 lo, hi  OIP3 (dBm) Gain (dB)
========================= ============== ============== ================== ============ ========== =========
aux gate at 0 V           -0.448-0.255j  -0.569-0.502j  -150, -139         12.89, 11.19 11.19      12.64
M1 alone (x at AC ground) +0.586-0.474j  +0.572-0.475j  -39, -40           11.24, 11.28 11.24      12.62
output side alone         -0.417+0.285j  -0.356+0.189j  146, 152           12.98, 13.94 12.98      12.60
2f interaction (the rest) -0.618-0.066j  -0.786-0.217j  -174, -165         12.08, 10.88 10.88
aux gate at 0.26 V        -0.450-0.255j  -0.567-0.497j  -150, -139         12.87, 11.22 11.22      12.65
aux gate at 0.28 V        -0.453-0.255j  -0.570-0.496j  -151, -139         12.85, 11.21 11.21      12.65
aux gate at 0.30 V        -0.459-0.255j  -0.575-0.494j  -151, -139         12.81, 11.19 11.19      12.64
aux gate at 0.32 V        -0.473-0.254j  -0.588-0.490j  -152, -140         12.71, 11.15 11.15      12.64
aux gate at 0.34 V        -0.502-0.251j  -0.615-0.482j  -153, -142         12.51, 11.06 11.06      12.63
aux gate at 0.36 V        -0.563-0.247j  -0.671-0.464j  -156, -145         12.12, 10.88 10.88      12.62
aux gate at 0.38 V        -0.684-0.238j  -0.780-0.430j  -161, -151         11.41, 10.49 10.49      12.58
========================= ============== ============== ================== ============ ========== =========

At the three tt corners the output side and the 2f interaction are
compressive, within 40 degrees of real, and take most of M1 alone's real part
away, so the native IM3's phase (-42 to -87 degrees) is set by M1 alone's own
quadrature (29 to 32 degrees off real), which the nearly real aux term can't
null (best depth 0.27 to 0.43 dB). At ss_cold the 2f interaction and the
output side grow to more than twice their tt size while M1 alone changes
little, so the interaction sets the phase and the native IM3 turns compressive
(-150 and -139 degrees). With 20 fF on g the native IM3 turns by -8 degrees on
the lower sideband and -2 on the upper and loses 0.5 dB of OIP3, and on x or y
it turns by 2 degrees or less, within the bench's spread.

What makes the quadrature
-------------------------

The runs behind this section were made on copies of the core as it first
stood on the RF model (Ct 90 fF with a 2.3 nH Lt, twelve aux units, Co
17.8 um), at tt. With the aux's gate at 0 V, M1 alone gave c of +1.18 and
+1.21 (real, equal on both sidebands), the output side alone was small
(-0.09), and the rest, the second-order interaction through x, was -0.95 and
-1.10 with the sideband difference in it. Diagnostic changes moved the
difference between the sidebands (lower minus upper, +0.123+0.222j) as
follows: vb1, vb2 or ybias from an ideal source +0.16+0.25j, +0.12+0.23j and
+0.08+0.18j; M1 or M2 on rfmode = 0 +0.11+0.22j and +0.12+0.22j; x shorted at
100 MHz +0.14+0.12j; a trap made flat at 6.4 ohm from 10.4 to 10.6 GHz
+0.07+0.18j. So neither the RF model's gate resistance and delay, nor the
bias nodes, nor the trap's slope across the 2f band make the quadrature.
About half of its imaginary part is x's impedance at the 100 MHz tone
spacing (Ld's reactance), which would need about 1.9 nF to short.

The aux's own IM3 is real in that core, so it moves both sidebands alike and
can null at most one. With a sideband difference of 0.25 against a worse
native of 0.21, no real aux could give more than 2.3 dB. Two levers follow.
A trap that gives x a low and nearly real impedance at 2f removes most of
the compressive interaction, so the native turns expansive and large against
the difference. A series rppd between Cc and the aux's gate, working against
the bank's gate capacitance, delays the gate and turns the aux's IM3 onto
the native's phase, as the seed paper's source inductor tunes the magnitude
and phase of the auxiliary transistor's IM3 ("Design Issues for Low Voltage
Low Power CMOS Folded Cascode LNAs", section 6).

Attempts
--------

Each attempt is judged by the depth: the worse sideband's OIP3 at the best
aux bias minus the same core's with the aux's gate at 0 V, at tt, -30 dBm a
tone, 1 ps. Attempts 1 to 5 were made on copies of the core as it first stood
on the RF model (gain 11.1 dB), attempts 6 to 11 on the core retuned for gain
(Co 14 um, I2 3.2 mA, Ld 1.18 nH, gain 13.2 dB), with an ideal source on the
aux's gate. The scripts that made them were diagnostic and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 46 12 12 12 14

   * - #
     - Change
     - Best bias
     - Depth
     - Gain at 0 V
     - Why, and what it showed
   * - 0
     - none (Q = 10 trap of 90 fF and 2.3 nH)
     - 0.22 V
     - +0.07 dB
     - 11.13 dB
     - the reference: the lower sideband nulls, the upper keeps -0.21j
   * - 1
     - trap as the plan's R20 has it: Lt 0.4 nH, Ct 0.57 pF, Rt 7.4 ohm, Ld 0.765 nH
     - 0.32 V
     - +4.22 dB
     - 9.60 dB
     - the trap turns the native expansive (+0.50), but the real aux leaves -0.19j
       on the upper sideband, and the trap costs 1.5 dB of gain
   * - 2
     - 455 ohm between Cc and the aux's gate only
     - 0.34 V
     - +2.20 dB
     - 11.01 dB
     - the gate delay turns the aux's IM3 by 20 to 40 degrees, but the 2.3 dB
       ceiling of that core holds
   * - 3
     - 1, with Cc 24 um, Rs 93 ohm and 24 aux units
     - 0.31 V
     - +8.43 dB
     - 9.30 dB
     - both levers together null both sidebands, at a gain below the S21 limit
   * - 4
     - Lt 0.8 nH with Ct 0.28 pF at 10.6 GHz, Ld 0.95 nH, Cc 24 um, Rs 93 ohm, 24 units
     - 0.28 V
     - +5.34 dB
     - 10.38 dB
     - a trap of higher characteristic impedance wins back 0.8 dB of gain, with
       x still near 7 ohm and real at 2f. The aux's phase falls a little short
   * - 5
     - 4 with Rs 126 ohm
     - 0.30 V
     - +6.88 dB
     - 10.37 dB
     - meets the target on that core. Tuning the trap to 10.5 GHz instead of
       10.6 GHz cost 1.4 dB of depth
   * - 6
     - the retuned core with the changes of 5 (Ld 0.84 nH)
     - 0.26 V
     - +1.80 dB
     - 12.2 dB
     - the retune's Co of 14 um raised y's swing, and the output side grew to
       -0.21+0.16j, as large as the sideband difference
   * - 7
     - 6 with Co back to 17.8 um
     - 0.30 V
     - +5.58 dB
     - 11.02 dB
     - the lower-ratio match brings the depth back, but S21 falls to 9.55 dB at
       ss_hot
   * - 8
     - 6 with Co 16 um
     - 0.28 V
     - +5.55 dB
     - 11.66 dB
     - a compromise between the two (20 mV steps)
   * - 9
     - 8 with 20% more I1
     - 0 V
     - none
     - 12.00 dB
     - M1 at a lower gm/ID turns the native compressive, and the aux only adds IM3
   * - 10
     - 8 with the trap at 1.2 nH and 0.19 pF
     - 0.27 V
     - +1.90 dB
     - 11.87 dB
     - a higher trap impedance at 2f leaves the native too small
   * - 11
     - 8 with I2 raised to 4.2 mA (Mn2 7 um)
     - 0.30 V
     - +7.82 dB
     - 11.84 dB
     - the larger gm of M2 makes the native more expansive (+0.26) and the null
       deeper, for 0.2 dB of gain at the best bias. This is the configuration taken
   * - 11a
     - 11 with Co 15 um
     - 0.29 V
     - +5.51 dB
     - 12.20 dB
     - 0.37 dB more gain for 2.3 dB less depth
   * - 11b
     - 11 with 12 aux units and Rs 250 ohm
     - above 0.33 V
     - +4.59 dB
     - 11.94 dB
     - the null moves above the window and keeps more quadrature on the lower
       sideband

In attempt 11 at 0.30 V both sidebands are near zero (c = +0.017+0.039j and
+0.010-0.029j) and the worse OIP3 is 23.78 dBm against 15.96 dBm with the
aux's gate at 0 V. The depth is sharp: +6.96 dB at 0.295 V and +6.59 dB at
0.31 V, about three codes either side.

The model
---------

kayfold/model.py predicts gain, NF and the IIP3 of each sideband for every
code at the -30 dBm test level, by the harmonic input method of Volterra
analysis written as nonlinear currents, on the circuit's own linear network.
Its fit deck (benches/model.py with benches/model/fit.sp) runs at the corner
and seed through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with kayfold_analog as
its first drawing instance, so that its devices draw the same mismatch as the
whole-circuit run.

The network is the circuit linearised by ngspice, so every device's RF-model
admittance and every parasitic stays in it. The fit deck includes a copy of
kayfold_analog with zero-DC current sources beside each nonlinear element (M1
from x to s1, M2 from x to y, the aux bank from x to vss, M1's gate charge
from its gate to s1) and zero-DC voltage sources in the coils. AC runs, one
drive at a time, give the transfer H(drive, probe, f) to every controlling
voltage and to rfout at f1, f2, 2f1-f2, 2f2-f1, 2f1, 2f2, f1+f2, f2-f1 and
near DC.

Between codes it is mostly the aux bank's bias that moves, so the deck solves
the network at three codes only (0, 16 and 31) and carries it to the others
through the bank's change of admittance. The bank is a two-port between its
gate and x, and a deck of its own (benches/model/devices.sp, the bank's
extracted fingers between two ideal sources) gives its admittance Y at every
code's gate and drain levels. With Z the responses to a unit current into the
gate and into x, which the drive of the aux gate and the aux's own injection
give, the ports of the changed network settle at (1 + Z_pp dY)^-1 v0_p and
every node at v0 - Z dY v_p. The aux current also flows in Ld's resistance,
which moves x and M2's current slightly (0.15 mV and 0.13% between codes 16
and 31 at tt, in the fit's operating points on the extracted core, 2026-12-25),
and the two-port leaves that out. Its effect is nearly linear
in the aux current, so each code is carried from the solved codes on either
side and the two are weighted by the aux current, which cancels it to first
order. At code 24 the network is solved once more, and the model's gain and
each sideband's IIP3 there must agree with the carried network's within
0.02 dB, or the fit fails.

ngspice takes no list of frequencies for an AC run and solves the operating
point again for each one, on the extracted core by gmin stepping. Each drive
therefore gets one linear sweep that holds all the frequencies it needs: the
devices' drives run from 1 kHz in 0.1 GHz steps to 10.6 GHz, 107 points of
which the model reads nine, the source 5.2 to 5.4 GHz (``ac lin 2`` gives a
single point), and each coil 5.2 GHz, for the noise figure. The sweeps sit
1 kHz above the mixing products, so that DC is read at 1 kHz, where every
coupling capacitor is open; the reader checks the count and the frequency of
every point. The operating points of all 32 codes come from one DC sweep of
the code, each from the one before. The whole bench reads no noise figure, so
its fit does not drive the coils.

The nonlinear elements are:

.. list-table::
   :header-rows: 1

   * - Element
     - Law
     - From
   * - M1
     - polynomial of degree 5 in vgs, vds and vsb, with the powers of vds
       and vsb held to 3 and 2
     - an in-circuit sweep of iref, vdd_rf and a DC current into s1
   * - M1's gate charge
     - q = Q2 v^2 + Q3 v^3 + Q4 v^4, current j w q at each product
     - Cgg of one M1 unit at M1's bias, at nine offsets of +-40 mV
   * - M2
     - polynomial of degree 4 in vsg and vsd
     - a sweep of vdd_rf and a DC current into y
   * - aux bank
     - its measured I(vg), exp of a spline of ln I, over the whole swing,
       read at vg + sigma vd with sigma its DIBL factor (drain on x)
     - a sweep of a current into its gate at three levels of vdd_rf,
       checked at every code's operating point

With two-sided Fourier coefficients over the tones' phases, the first-order
voltages are v1 = H(source, k, f) E/2 at f1 and f2. Each element's
second-order current at s (2f1, 2f2, f1+f2, f1-f2, DC) is the mixing product
of its law over the first-order swing, and the second-order voltages are
v2(s) = sum over elements of H(j, k, s) i2(s). The third-order current at
t (2f1-f2, 2f2-f1, f1, f2) is the element's own mixing product plus the
Fourier coefficient of its slope along the swing at t - s times v2(s), and
the output is V(t) = sum of H(j, out, t) i3(t). IIP3 of each sideband is
Pin + 10 log10 of the tone over its IM3 at rfout, as the transistor bench
reads it. Gain is 20 log10 of 2 H(source, out, f1). NF sums 4 k T gamma gm
for M1, M2 and the bank (gamma from the EKV inversion coefficient, which
gives the bank's shot noise 2 q I, so the NF moves with the code), the
coils' loss resistors, M1's gate resistance and the source at 290 K.

The aux's local exponential, I0 exp(vg / n Ut), gives the Bessel products
``2 I0 I2(|A|/n Ut) I1(|B|/n Ut)`` at 2f1-f2 and a mean current rise of
``I0(|A|/n Ut) I0(|B|/n Ut)``. The model prints that form beside the measured
law. It agrees at the bottom of the window but overstates the IM3 about
twice at its top, where the bank leaves weak inversion.

In weak inversion DIBL moves the barrier by sigma vd, so the bank carries
I0 exp((vg + sigma vd) / n Ut) (Tsividis, Operation and Modeling of the MOS
Transistor, section 4.7). Its drain is x, which swings about as much as its
gate, so sigma = 0.025 at tt makes the bank's cubic term about 10% stronger.

M1 was first fitted at degree 4, which read its g3 10% below a dense local
sweep of one unit (0.146 against 0.161 to 0.164 A/V^3), and the native IM3
with it. At degree 5 the in-circuit fit gives 0.163. Without caps on the
powers of vds and vsb the higher degrees fitted noise, because the sweep sets
vsb by five source shifts only.

Left out: the nonlinear charges other than M1's gate (M2's Cgs, the
junctions at x and y, the aux's gate) and M4. Added one at a time to the
model at tt, the charges at x and y moved IIP3 by at most 0.6 dB near the
null and the best code by at most one; the aux's gate charge and M4 were not
tried. M1 and M2 are swept at the middle code only, since their currents
move by under 0.5% over the codes. The laws are applied quasi-statically, since an M1 unit
driven by ideal tones at 5.2 GHz gave its DC polynomial's IM3 within 1.2
degrees and 0.5%.

The fit's cost
--------------

The fit used to solve the whole circuit's operating point once for every
code and again for every AC run: 489 analyses at tt, each of which reaches
the extracted core's operating point only by gmin stepping, and 34,000 AC
points of which the model read a few hundred. It now makes one DC sweep of
the code and the seven device sweeps in one deck, and 32 AC runs without the
coils (the whole bench) or 47 with them (the model bench) in a second one,
each from a nodeset, plus 64 small runs of the bank. The second deck's
analyses start from the top code's node voltages, which the first writes with
wrnodev. A nodeset halves an operating point (0.2 to 0.34 s against 0.42 to
0.7 s, single operating points of the fit deck at tt on the extracted core,
2026-12-25), but KLU can set one only on a node that has a diagonal entry,
and vdd_rf, held by its source and an inductor, has none, so the nodeset
leaves out the nets that the bench's sources hold.

The CPU time of the fit at tt on the extracted core, on one thread, on
2026-12-25. The before run shared the 8 cores with five other runs, the after
runs had the machine to themselves:

======================================================== ============
Fit                                                      CPU time
======================================================== ============
Before, the fit deck of 038e119 (``time ngspice -b``)    480 s
After, without the coils, as the whole bench runs it      56 s
After, with the coils, as the model bench runs it         60 s
======================================================== ============

Of the 56 s the first deck takes 35 (its device sweeps are as before), the
second 16 and the bank's deck 5. The whole bench runs its fit beside its
calibration transient, so the fit no longer adds to its wall time.

Before and after agree. The before runs are the model bench of 038e119
(``signoff sim signoff/kayfold.toml model --corner C``); the after runs are
the model bench of be02998, in the same command at ss_hot and in the sign-off
run at tt. The per-code column compares the before runs' fits with the fit of
be02998 on the same netlists. All ran on 2026-12-25.

========= =========== ============ ======================== ===================== ==============
Corner    Best code   IIP3 maxima  Largest IIP3 change over Model agreement (dB), Parked code
          (before /   (before /    the 32 codes, worse      before / after
          after)      after)       sideband (dB)
========= =========== ============ ======================== ===================== ==============
tt        22 / 22     1 / 1        0.0002 (code 23)         0.699 / 0.699          28
ss_hot    0 / 0       1 / 1        0.0002 (code 9)          0.418 / 0.418          31
========= =========== ============ ======================== ===================== ==============

The sign-off run prints the check at code 24 at every corner and seed as
whole.model_network_check_db; its worst is in the README (Results). Carried
from one side only, the check missed its 0.02 dB at a mismatch seed, which is
why each code is carried from both (design failures, The fit's carried
network).

The model against the transistors
---------------------------------

The model column is the degree-5 model with the aux's drain control, from
the law bench at tt (``signoff sim benches/law/law.toml law``, 2026-12-24),
which fits the model at the corner as the model bench does. The transistor
column is the sweep over all 32 codes (``STUDY_WORKERS=4 signoff sim
benches/study/study.toml study --corner tt_27``, 2026-12-24, 1 ps), on the
same core. IIP3 is the worse sideband's.

==== ======== =========== ================= ============== =========================
Code Aux (uA) Model (dBm) Transistors (dBm) Model - trans. Gain, model / trans. (dB)
==== ======== =========== ================= ============== =========================
0    4.06     4.10        4.60              -0.50          11.92 / 11.92
1    4.47     4.15        4.65              -0.50          11.92 / 11.92
2    4.92     4.20        4.71              -0.51          11.91 / 11.91
3    5.41     4.25        4.78              -0.53          11.91 / 11.91
4    5.96     4.32        4.85              -0.53          11.91 / 11.91
5    6.56     4.39        4.94              -0.55          11.91 / 11.91
6    7.22     4.46        5.03              -0.57          11.90 / 11.90
7    7.95     4.55        5.14              -0.59          11.90 / 11.90
8    8.74     4.64        5.25              -0.61          11.90 / 11.90
9    9.63     4.75        5.38              -0.63          11.89 / 11.89
10   10.59    4.86        5.52              -0.66          11.89 / 11.89
11   11.66    4.99        5.68              -0.69          11.88 / 11.88
12   12.83    5.14        5.86              -0.72          11.88 / 11.88
13   14.12    5.30        6.07              -0.77          11.87 / 11.87
14   15.54    5.49        6.29              -0.80          11.87 / 11.87
15   17.10    5.69        6.55              -0.86          11.86 / 11.86
16   18.81    5.92        6.84              -0.92          11.85 / 11.85
17   20.70    6.18        7.17              -0.99          11.84 / 11.84
18   22.77    6.48        7.55              -1.07          11.83 / 11.83
19   25.05    6.81        7.99              -1.18          11.82 / 11.82
20   27.55    7.19        8.49              -1.30          11.81 / 11.81
21   30.30    7.64        9.06              -1.42          11.80 / 11.80
22   33.31    8.15        9.71              -1.56          11.79 / 11.78
23   36.62    8.75        10.44             -1.69          11.77 / 11.77
24   40.26    9.47        11.19             -1.72          11.76 / 11.75
25   44.24    10.33       11.79             -1.46          11.74 / 11.73
26   48.61    11.37       11.96             -0.59          11.72 / 11.71
27   53.40    12.59       11.62             +0.97          11.70 / 11.69
28   58.64    13.37       10.95             +2.42          11.68 / 11.67
29   64.39    11.88       10.19             +1.69          11.66 / 11.65
30   70.67    10.70       9.50              +1.20          11.63 / 11.62
31   77.54    9.78        8.89              +0.89          11.60 / 11.59
==== ======== =========== ================= ============== =========================

The transistors have exactly one maximum, at code 26 (+11.96 dBm), with IIP3
0.18 and 0.34 dB lower one code either side. The model has one maximum too,
at code 28 (+13.37 dBm), two codes high, and it differs from the transistors
by -1.72 to +2.42 dB over the window: about 0.5 dB low at the bottom of the
window, where the bank is weak, up to 1.7 dB low below the null and 2.4 dB
high at its own maximum. At the transistors' best code 26 it reads
11.37 dBm against 11.96 dBm, 0.59 dB. The degree-4 model without the drain
control, which this one replaced, put its maximum at code 24 and read
9.59 dBm at code 26, 2.38 dB low. Where the two sidebands cancel deeply, the
residue is a small difference of large terms, and the terms the model leaves
out (M2's gate charge, the junctions at x and y) weigh more. The transistor
figure itself moves by 0.94 dB with the step there (next section). The
calibration aims at the model's best code, as cal_code defines it; at tt that
costs 1.0 dB of transistor IIP3 against code 26 (calibration note).

Step check
----------

At the parked code 26 at tt, a 0.5 ps step against the benches' 1 ps
(kayfold.wholecircuit.twotone with step=0.5e-12 on the netlist of the iip3
run, 2026-12-24) gave:

=================== ================ ================== ==========
Run                 Worse OIP3, 1 ps Worse OIP3, 0.5 ps Difference
=================== ================ ================== ==========
code 26             23.68 dBm        22.75 dBm          0.94 dB
aux's gate at 0 V   15.96 dBm        15.85 dBm          0.11 dB
=================== ================ ================== ==========

Away from the null the two steps agree to about 0.1 dB, as on the default
device model. At the null the IM3 is a residue of terms that cancel, and the
step matters more on the RF model: the depth is 7.72 dB at 1 ps and 6.90 dB at
0.5 ps, both above the 6 dB goal. The IM3 slope at the parked code between
-35 and -30 dBm is 1.58 rather than 3 for the same reason, since higher-order
terms are no longer small against the cancelled third-order one.

On the schematic, before the layout
-----------------------------------

This records the schematic core, before it was drawn. The drawn view, which
is what is judged now, follows from The drawn view on.

On the schematic at tt the aux nulls both sidebands. The whole circuit parks on code 26, and
the worse sideband's OIP3 there is 23.68 dBm against 15.96 dBm with the aux's
gate at 0 V, a depth of 7.72 dB for 0.22 dB of gain. With an ideal source on
the aux's gate the decomposition bench finds 8.26 dB at tt, 7.76 dB with the
wcs passives and 4.93 dB with the bcs passives, where the lower sideband
keeps +0.09j.

The table below is from the sign-off run of 2026-12-24 on the circuits of
issue 6, before the calibration path was rebuilt. With the rebuilt path and
the rsil over rhigh law the whole circuit parks on code 28 at tt, where the
iip3 bench gives a depth of 6.68 dB (22.64 against 15.96 dBm, ``signoff sim
signoff/kayfold.toml iip3 --corner tt --samples 0``, 2026-12-24); the
calibration note gives the law and the README each corner's figures from the
last sign-off run. On the issue 6 circuits the iip3 bench gave:

========= ====== ============================ ===================== ========
Corner    Code   Worse OIP3, parked (dBm)     Aux's gate at 0 V     Depth
========= ====== ============================ ===================== ========
tt        26     23.68                        15.96                 +7.72 dB
ss_cold   19     10.38                        13.07                 -2.69 dB
ss_hot    28     14.24                        15.75                 -1.51 dB
ff_cold   23     20.57                        15.86                 +4.70 dB
ff_hot    30     19.77                        17.12                 +2.65 dB
========= ====== ============================ ===================== ========

IIP3 at the parked code was -0.30 dBm or better at every corner, so the IIP3
row held. The plan's 3 dB of depth at every corner is still not met: at the
ss corners there is no null to follow, and at ff_hot the null lies above the
DAC window's top (design review, C5 and C9).

The drawn core
--------------

With the core and the replica drawn and extracted, the whole circuit still
parks on code 28 at tt, but the cancellation is nearly gone. The iip3 bench
on the drawn core (``signoff sim signoff/kayfold.toml iip3 --corner tt``,
2026-12-24) gives a worse-sideband OIP3 of 15.24 dBm at code 28 against
14.65 dBm with the aux's gate at 0 V, a depth of 0.59 dB, and an IIP3 of
2.82 dBm, as the sign-off run of 64d1c99 (2026-12-25) gave again. At the
other corners that run gives 2.12 dB (ff_cold), 1.12 dB (ff_hot), -4.76 dB
(ss_cold) and -2.88 dB (ss_hot). The same two-tone decks on the schematic of the same circuit give
7.03 dB, so the loss comes from extraction and not from the layout's one
circuit change (Rt).

The aux's own IM3 keeps its phase. The native IM3 turns instead, by about
45 degrees on both sidebands:

==================== ================ ================ ==========
Core (tt, code 28)   c lower, aux off c upper, aux off Depth (dB)
==================== ================ ================ ==========
schematic            +0.256-0.013j    +0.212-0.132j    +7.03
extracted            +0.251+0.238j    +0.265+0.117j    +0.59
gate feeds restored  +0.267+0.236j    +0.280+0.111j    +0.91
no wiring capacitors +0.162+0.581j    +0.194+0.479j    -0.38
no capacitors on x   +0.290+0.317j    +0.325+0.196j    +0.86
no x-y capacitor     +0.240+0.233j    +0.255+0.115j    +0.31
pre_layout = 1       +0.402+0.110j    +0.381-0.040j    +2.01
Ld 0.80 nH           +0.275+0.281j    +0.300+0.156j    +0.96
Ld 0.77 nH           +0.296+0.316j    +0.330+0.188j    +1.18
==================== ================ ================ ==========

Each row is the two-tone deck of that iip3 run (1 ps, -30 dBm a tone, code
28 and the aux's gate at 0 V) run again in ngspice with KLU on a copy of its
netlist, changed as named. The wiring capacitance is not the cause: taking
it out doubles the quadrature. One gate resistance a drawn feed (the feeds
bench's change) and retuning Ld barely help. Putting the kit's pre-layout
terms back (pre_layout = 1, which also counts the fringe twice and costs
2.8 dB of gain) halves it, so the turn comes from the extracted devices
themselves, one device a finger with the post-layout model, rather than
from the wiring. The next step is to find which device group carries it (M1,
M2, the aux or M4) by putting the schematic's instances back one group at a
time, and then to realign the aux's gate network (Rs and Cc) with the native
phase that the drawn core has. Until then the depth goal stands in
signoff/pending, and the IIP3 row, which the drawn core still meets at tt,
is what gates.

The drawn view
--------------

The drawn core is now judged as drawn. ``make drawn`` takes signoff's
extraction of lna_core (``signoff extract``) and puts the schematic's RF
instances back in place of the extraction's one-finger devices: ten M1 cells
of three fingers, ten M2 cells of four and 24 aux cells of two, each with
pre_layout = 0 and an equal share of the extracted drain and source areas and
perimeters. Every extracted capacitor and every other device is kept. The
kit's RF card gives a device of fewer than three fingers a 40 nm longer
gate-charge length and one gate resistance of its own, so one finger as its
own device is not a finger of the drawn cell (design review, R25). signoff
takes this netlist through its ``extracted`` key, matches it against the
schematic and checks its capacitance, and every bench on lna_core simulates
it. The feeds bench, which put the drawn gate resistance back in series with
each finger, is gone with the finger view.

At tt, code 28, the two views of the same circuits (Lg 3.75 nH, Lt 0.8 nH)
gave:

========================= =========== ========== ========== ==========
View                      S21 (dB)    OIP3 off   Depth      IIP3
========================= =========== ========== ========== ==========
signoff's fingers         12.34       14.65 dBm  +0.59 dB   2.82 dBm
drawn PCells              12.88       14.24 dBm  -0.30 dB   0.89 dBm
========================= =========== ========== ========== ==========

The finger view's figures are from the sign-off run of 95df279 (2026-12-25),
the drawn view's from ``signoff sim signoff/kayfold.toml`` with the sparam,
iip3 and model benches at tt on 7dcf915 (2026-12-25). S21 is the worst of
codes 0, 16 and 31, OIP3 off the worse sideband's with the aux's gate at 0 V.

On the drawn view M1 carries about a fifth less gate charge, so the input
match moved up in frequency and S11 missed at every corner (-6.51 dB at tt,
-5.73 dB at ff_hot, against -10.0 dB at worst on the finger view),
and the native IM3 swung from about +45 degrees on the finger view to -59 and
-81 degrees (c +0.147-0.245j and +0.063-0.374j, Decomposition of the drawn
core). The aux, whose own term stays
near +170 and +155 degrees, could then only add quadrature.

Attempts on the drawn view
--------------------------

The decomposition of the drawn core says what to move. At tt, M1 alone is
expansive with about 30 degrees of quadrature, and the output side and the 2f
interaction take away most of its real part, so the native IM3 is left in
quadrature. The interaction is the part that follows the passives (-0.15,
-0.27 and -0.39 V^-2 on the lower sideband at bcs, tt and wcs), so it is the
part to tune. At ss_cold the output side and the interaction both grow to more
than twice their tt size and the native IM3 turns compressive.

Unless a run is named, the figures below are two-tone decks of the iip3 bench
run in a scratch folder on the drawn view's netlists from a ``signoff sim``
run (drawn core, extracted replica, schematic bias and DAC), with the aux
gate held by an ideal source (a diagnostic, never in the IP) and the coils
changed as stated, 2026-12-25. The decks are not kept.

**First attempt: the 2f termination and the input match.** Lg goes from 3.75
to 4.8 nH, which centres the match on the drawn M1. With Lt still at 0.8 nH
the sparam and noise benches gave S11 of -14.6 dB at ss_cold and -13.7 dB at
ff_hot and an NF of 2.95 dB at ss_hot (``signoff sim signoff/kayfold.toml``,
2026-12-25), and with Lt at 0.4 nH the sign-off run of bed7108 gives -13.17 dB
at worst (ss_hot) and 2.90 dB. Then Lt was stepped down at tt, aux gate at
0 V:

======== ================ ================ ==========
Lt (nH)  c lower          c upper          OIP3 (dBm)
======== ================ ================ ==========
0.80     +0.152-0.235j    +0.098-0.336j    14.48
0.72     +0.214-0.187j    +0.161-0.289j    14.73
0.64     +0.257-0.126j    +0.205-0.228j    15.06
0.56     +0.280-0.063j    +0.228-0.165j    15.44
0.48     +0.287-0.007j    +0.234-0.109j    15.48
0.40     +0.284+0.040j    +0.230-0.063j    15.49
0.32     +0.275+0.077j    +0.221-0.026j    15.49
======== ================ ================ ==========

Each 80 pH turns the native IM3 by about 0.06 V^-2 of imaginary part on both
sidebands while its real part stays. At 0.4 nH the two sidebands' imaginary
parts straddle zero, the trap resonates near 15 GHz and x sees Rt with about
-30 ohm at 2f. With the aux's gate at 0.29, 0.30 and 0.31 V the worse
sideband's OIP3 is 22.63, 23.74 and 20.48 dBm, a depth of 8.25 dB at 0.30 V
(about code 25) for 0.23 dB of gain. The attempt was kept (commit 660db23).
With the DAC the whole circuit parks on code 28 at tt, where the iip3 bench
gives 20.59 against 15.49 dBm, a depth of 5.10 dB, an IIP3 of 7.22 dBm and
0.30 dB of gain (``signoff sim signoff/kayfold.toml iip3 --corner tt
--samples 0``, 2026-12-25). The model's best code is 27 (the model bench at
tt, same day).

At the other corners, with Lt at 0.4 nH and the aux's gate from the ideal
source:

========= ================== ========================= ========== ============
Corner    Aux gate (V)       Worse OIP3, on / off      Depth      Gain cost
========= ================== ========================= ========== ============
ff_cold   0.28               23.11 / 16.64 dBm         +6.47 dB   0.12 dB
ff_hot    0.20               20.71 / 17.61 dBm         +3.10 dB   0.56 dB
ss_hot    0.22               18.92 / 18.27 dBm         +0.65 dB   0.05 dB
ss_cold   0.32               15.94 / 16.29 dBm         -0.35 dB   0.00 dB
========= ================== ========================= ========== ============

At ss_hot the native IM3 is small (c +0.086+0.125j and -0.007-0.028j) and its
lower sideband's quadrature sets it, and at ss_cold it is compressive
(-0.132+0.189j and -0.229-0.004j), so the weak-inversion aux only adds to it.
With the DAC the calibration parks on code 18 at ss_cold, where the iip3 bench
gives a depth of -5.84 dB (``signoff sim signoff/kayfold.toml iip3 --corner
ss_cold --samples 0``, 2026-12-25).

**Second attempt: headroom on the output side at ss_cold.** At ss_cold the
fold node sits at 1.066 V and y at 0.590 V on M4, so M2 has 0.48 V across it
at 0.72 V of gate drive, against 0.65 V at tt. The same ss_cold devices at
1.2 V supply give c -0.053-0.027j on the upper sideband and at 1.32 V
+0.026-0.039j, so the compression comes with the supply. The native runs at
ss_cold (aux gate at 0 V, Lt 0.4 nH) with one change each:

============================== ================ ================ ==========
Change                         c lower          c upper          OIP3 (dBm)
============================== ================ ================ ==========
none                           -0.132+0.189j    -0.229-0.004j    16.29
M4 twice as wide (y lower)     -0.057+0.183j    -0.142-0.001j    17.27
I2 -20% (Mn2 5.6 um)           -0.152+0.374j    -0.289+0.151j    14.06
I2 +15% (Mn2 8.05 um)          -0.164+0.107j    -0.251-0.078j    15.70
I2 +30% (Mn2 9.1 um)           -0.228+0.049j    -0.314-0.135j    14.57
M2 1.5 times as wide           -0.102-0.000j    -0.169-0.141j    16.44
M4 twice, I2 +15%              -0.068+0.105j    -0.139-0.069j    17.98
============================== ================ ================ ==========

A lower y helps, but twice the M4 (600 um more of diode and its layout) takes
only 40% of the compression away, and I2 either way makes it worse. Not kept:
none of them leaves an expansive native IM3, which the aux needs.

**Third attempt: M1's bias and the 2f termination at ss_cold.** M1's
current moves the native IM3 most. With the vb1 diodes widened from 6.3 to
7.5 um (I1 about 16% lower) the native IM3 at ss_cold turns expansive
(+0.588+0.319j and +0.457+0.072j, 12.18 dB of gain), and narrowed to 5.3 um
(I1 about 19% higher) it turns strongly compressive (-0.543+0.111j and
-0.638-0.048j). At 6.7 um (I1 about 6% lower):

========= ================ ================ ========== ========
Corner    c lower          c upper          OIP3 (dBm) Gain (dB)
========= ================ ================ ========== ========
ss_cold   +0.076+0.227j    -0.029+0.018j    16.31      12.74
ss_hot    +0.232+0.134j    +0.128-0.029j    15.80      12.09
tt        +0.430+0.041j    +0.370-0.068j    13.70      13.51
========= ================ ================ ========== ========

The compression at ss_cold is gone, but the lower sideband keeps +0.23j,
which no aux bias can reach, and at ss_hot +0.13j. The same quadrature stays
with an ideal 1 nF on vb1 or on vb2, with an ideal 100 nH to ground on the gate
or on y (each behind 1 uF), and with Rb1 a quarter as long, so it is not a
tone-spacing term on those nodes. At tt the native IM3 grows to +0.43, and
the aux's null moves to the window's top (7.37 dB at 0.31 V, 5.04 dB at
0.30 V). With Lt at 0.32, 0.24 and 0.16 nH at ss_cold the upper sideband's
real part stays at -0.24 to -0.27 V^-2 while the lower's quadrature grows
(+0.27j to +0.39j), so the 2f termination sets the phase at tt but not the
compression at ss_cold. Not kept: no setting gives the ss corners a native
IM3 that the aux can null, and the lower bias moves tt's null out of the
window.

**Where it stands.** At tt the depth at the best code is 9.83 dB (code 24,
Sensitivity on the drawn view) and at the parked code 5.10 dB, for at most
0.3 dB of gain, and ff_cold (6.47 dB) and ff_hot (3.10 dB, for 0.56 dB of
gain) reach 3 dB with the aux's gate from the ideal source. At the ss corners
the best is the aux's gate at 0 V or near it (+0.65 dB at ss_hot, 0 dB at
ss_cold), short of 3 dB. At ss_cold the compression comes with M2's headroom
at 1.08 V and M1's bias, and once the bias takes it away a quadrature on the
lower sideband is left that is not a tone-spacing term on the bias, gate or
output nodes. The next work is to find that term, for which the
decomposition bench needs a split of the interaction at 2f1 and 2f2, and an
output bias that holds y lower at ss_cold. The calibrated aux at ss_cold
(code 18, -5.84 dB) is the calibration's part, which parks off the null
there. Both stand in signoff/pending.

Sensitivity on the drawn view
-----------------------------

The null must hold against the drawn core's own parasitics, which the
calibration cannot see, so the code stays where the base case is best and
each case changes one thing: 20 fF from g, x or y to ground, every extracted
capacitor on x scaled by 0.8 or 1.2, and Ct, Cc or Rs by 10% either way
(through the instance's multiplier, which scales the MIM's capacitance and
the rppd's resistance exactly). ``make sensitivity`` runs it at tt. The local
change at the time of the run was the Makefile's worker count (4).

The depth at code 24, held in every case, from ``signoff sim -j 1 --out build/sensitivity --corner tt --samples 0 benches/sensitivity/sensitivity.toml sensitivity`` (``make sensitivity``) on 2026-12-25 at commit 660db23 with local changes, read from build/sensitivity/spec/sensitivity/tt/command.log. The least depth is +4.06 dB. The held code is the base case's best by the worse sideband's OIP3 (23.55 dBm at 23, 25.32 dBm at 24, 24.00 dBm at 25, 22.65 dBm at 26, 21.52 dBm at 27, 20.58 dBm at 28).

===========  ===================================  ==========  ========================  ===========================  ===================
Case         Change                               Depth (dB)  OIP3 lower / upper (dBm)  Aux off lower / upper (dBm)  Gain / aux off (dB)
===========  ===================================  ==========  ========================  ===========================  ===================
base         as drawn                             +9.83       25.38 / 25.32             15.49 / 16.17                13.56 / 13.77
g_20f        20 fF from g to vss                  +4.06       21.49 / 19.23             15.35 / 15.17                13.00 / 13.19
x_20f        20 fF from x to vss                  +8.35       27.82 / 24.01             15.66 / 16.32                13.58 / 13.78
y_20f        20 fF from y to vss                  +8.96       24.56 / 25.76             15.60 / 16.37                13.55 / 13.75
x_wires_0.8  extracted capacitors on x times 0.8  +8.45       23.76 / 26.91             15.31 / 15.99                13.57 / 13.77
x_wires_1.2  extracted capacitors on x times 1.2  +8.20       27.96 / 23.88             15.67 / 16.35                13.55 / 13.76
ct_0.9       Ct -10%                              +6.64       21.82 / 29.32             15.18 / 16.09                13.57 / 13.77
ct_1.1       Ct +10%                              +6.08       26.91 / 21.84             15.76 / 16.15                13.54 / 13.74
cc_0.9       Cc -10%                              +9.61       25.09 / 25.22             15.48 / 16.16                13.57 / 13.77
cc_1.1       Cc +10%                              +9.83       25.53 / 25.32             15.49 / 16.17                13.56 / 13.76
rs_0.9       Rs -10%                              +7.44       29.77 / 22.96             15.51 / 16.19                13.57 / 13.78
rs_1.1       Rs +10%                              +7.41       22.88 / 26.53             15.46 / 16.14                13.56 / 13.76
===========  ===================================  ==========  ========================  ===========================  ===================

No case is below 3 dB.

Every case keeps at least 4 dB. The gate is the tender node: 20 fF on g
detunes the input and turns the native IM3 as the decomposition found, and
the depth falls to 4.06 dB. Ct moves the 2f termination and costs about
3.5 dB either way, while x's wiring, Cc and y barely matter.

The model on the drawn view
---------------------------

The model bench now runs the transistor two-tone at the model's best code as
well as at the parked code. At tt with Lt at 0.4 nH the model's best is code
27 (11.60 dBm), the whole circuit parks on 28, and the model bench gives
2.49 dB of error at the parked code and 3.46 dB at the model's best
(``signoff sim signoff/kayfold.toml model --corner tt --samples 0``,
2026-12-25, the circuits of 660db23). The 32-code transistor sweep at tt on
the drawn view (``SWEEP_STEP=1 SWEEP_WORKERS=3 signoff sim -j 1 --corner tt
benches/sweep/sweep.toml twotone``, 2026-12-25, 3df75cb's circuits) finds
its best at code 24 (11.82 dBm) with one maximum, against the model's curve
from the same day's model run (worse sideband, the table typed from the two
runs' logs):

==== ========== ================== ============== ==========
Code Aux gate   Transistors (dBm)  Model (dBm)    Difference
==== ========== ================== ============== ==========
0    0.2135 V   2.27               1.97           -0.30 dB
8    0.2409 V   2.98               2.59           -0.39 dB
16   0.2683 V   4.76               4.12           -0.64 dB
20   0.2820 V   6.80               5.74           -1.06 dB
21   0.2855 V   7.60               6.33           -1.27 dB
22   0.2889 V   8.62               7.03           -1.59 dB
23   0.2923 V   9.97               7.89           -2.08 dB
24   0.2957 V   11.82              8.94           -2.88 dB
25   0.2992 V   10.57              10.21          -0.36 dB
26   0.3026 V   9.24               11.43          +2.19 dB
27   0.3060 V   8.13               11.60          +3.47 dB
28   0.3094 V   7.22               9.71           +2.49 dB
29   0.3129 V   6.47               8.42           +1.95 dB
30   0.3163 V   5.86               7.45           +1.59 dB
31   0.3197 V   5.35               6.70           +1.35 dB
==== ========== ================== ============== ==========

Both curves have one maximum. The model's lies three codes high: its upper
sideband nulls at code 25 and its lower at 27, where the transistors' worse
sideband peaks at 24, and near a null a few hundredths of V^-2 in c make
several dB of IIP3. Away from the null the two agree within 0.4 dB up to
code 8 and within 2 dB from code 29 up. model_agreement_best stands in
signoff/pending.
