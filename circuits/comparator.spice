* comparator: StrongARM latch, NOR set-reset latch and output inverter
.subckt comparator inp inn clk en out vdd vss

* clock gate, so en low parks the latch in reset with no static path
Xgate clk en strobe_b vdd vss comparator_nand
Xstrobe strobe_b strobe vdd vss comparator_inv

* input pair, large area for offset because one LSB moves the input by only 6 to 10 mV
Xin_p side_p inp tail vss sg13_lv_nmos w=16u l=0.4u ng=8
Xin_n side_n inn tail vss sg13_lv_nmos w=16u l=0.4u ng=8
Xtail tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* regeneration
Xlatch_np out_n out_p side_p vss sg13_lv_nmos w=4u l=0.2u ng=2
Xlatch_nn out_p out_n side_n vss sg13_lv_nmos w=4u l=0.2u ng=2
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
