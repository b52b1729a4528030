* comparator: two preamplifier stages, StrongARM latch, NOR set-reset latch and output inverter
.subckt comparator inp inn clk en out vdd vss

* clock gate, so en low parks the latch in reset with no static path
Xgate clk en strobe_b vdd vss comparator_nand
Xstrobe strobe_b strobe vdd vss comparator_inv

* preamplifiers, on while en is high
* The inputs sit a few tens of mV below vdd, where a StrongARM pair leaves its latch's mismatch
* nearly unamplified, so these stages set the offset and move the common mode down.
* Every tail is rppd like the loads, so that each load drops a fixed share of its pair's source
* level at any temperature. An rhigh tail drew a quarter more current at 125 C, and at ff the
* first pair's drains then sat a few mV above its source.
* enable for both tails
Xpre_on pre_on en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* first pair, 512 um2 each for a 0.28 mV offset
* It runs near moderate inversion, because at W/L = 128 its Vgs fell to 0.15 V at ff, 125 C,
* too little for any load drop.
Xpre_p pre_n inp pre_tail vss sg13_lv_nmos w=128u l=4u ng=32
Xpre_n pre_p inn pre_tail vss sg13_lv_nmos w=128u l=4u ng=32
* loads, 20 kohm, large for matching
Xload_p vdd pre_p vss rppd w=2u l=154u
Xload_n vdd pre_n vss rppd w=2u l=154u
* tail, about 62 kohm for a load drop of about 0.15 V and a gain of about 3
Xpre_r pre_tail pre_on vss rppd w=1u l=240u

* second pair, 128 um2 each
* Its inputs sit a load drop below vdd, which leaves it more headroom than the first.
Xamp_p amp_n pre_p amp_tail vss sg13_lv_nmos w=64u l=2u ng=16
Xamp_n amp_p pre_n amp_tail vss sg13_lv_nmos w=64u l=2u ng=16
* loads, 20 kohm
Xampload_p vdd amp_p vss rppd w=2u l=154u
Xampload_n vdd amp_n vss rppd w=2u l=154u
* tail, about 42 kohm for a gain of about 4
Xamp_r amp_tail pre_on vss rppd w=1u l=160u

* latch input pair, 32 um2 each, enough behind a preamplifier gain of about 12
* The tail is a weak 1/4 device so that the pair integrates at low overdrive before the latch
* takes over.
Xin_p side_p amp_p tail vss sg13_lv_nmos w=32u l=1u ng=8
Xin_n side_n amp_n tail vss sg13_lv_nmos w=32u l=1u ng=8
Xtail tail strobe vss vss sg13_lv_nmos w=1u l=4u ng=1

* tail boost
* With the weak tail alone the losing side only falls to the tail level, and at a high input
* common mode or at ss, 125 C that took it most of the strobe to pass the buffers. Once either
* side falls below a skewed inverter's threshold a strong tail pulls it to vss. The series
* switch opens that path as soon as the strobe falls, so that it never fights the reset.
Xfire_p out_p fire_p vdd vss comparator_skew
Xfire_n out_n fire_n vdd vss comparator_skew
Xboost_p tail fire_p boost vss sg13_lv_nmos w=2u l=0.13u ng=1
Xboost_n tail fire_n boost vss sg13_lv_nmos w=2u l=0.13u ng=1
Xboost_on boost strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* regeneration, NMOS 4 um2 each
Xlatch_np out_n out_p side_p vss sg13_lv_nmos w=8u l=0.5u ng=2
Xlatch_nn out_p out_n side_n vss sg13_lv_nmos w=8u l=0.5u ng=2
Xlatch_pp out_n out_p vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
Xlatch_pn out_p out_n vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2

* reset
Xreset_op out_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xreset_on out_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xreset_sp side_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xreset_sn side_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Equal inverters isolate the latch nodes, because a set-reset latch loads them unequally by its state
* and that shows up as an offset of several mV.
Xbuf_n out_n set vdd vss comparator_inv
Xbuf_p out_p clear vdd vss comparator_inv

* hold, set rises when inp is above inn
Xhold set held held_b vdd vss comparator_nor
Xkeep clear held_b held vdd vss comparator_nor
Xout held_b out vdd vss comparator_inv

* wire loads until drawn
Xwire_p out_p vss cparasitic c=5f
Xwire_n out_n vss cparasitic c=5f
.ends comparator

.subckt comparator_nor a b y vdd vss
Xpa top a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xpb y b top vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator_nor

.subckt comparator_nand a b y vdd vss
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator_nand

.subckt comparator_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends comparator_inv

* inverter with a raised threshold from a weak pull-down, 0.69 V against 0.62 V at tt
.subckt comparator_skew a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.3u l=1u ng=1
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends comparator_skew
