lna core as drawn, s-parameters
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/lna_bias.spice

.param lg=4.8n ls=0.34n ld=0.84n lo=2.5n lt=0.4n vaux_v=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 50u
Vthr ithr 0 {vdd-0.35}
Vdac idac 0 0.6
Vaux vauxs 0 {vaux_v}
Raux vauxs vaux 1k
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XLg rfin g coil l={lg}
XLs s1 0 coil l={ls}
XLd vdd x coil l={ld}
XLo y ybias coil l={lo}
XLt t 0 coil l={lt}
Xbias iref en vb1 vb2 ithr idac vdd 0 lna_bias
Xdut g s1 x y ybias rfout t vb1 vb2 vaux vdd 0 lna_core
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* branch currents from the coils: Ls carries I1, Lo I2, Ld I1 + I2 + I3
op
let i1_ma = 1000 * i(l.xls.l1)
let i2_ma = 1000 * i(l.xlo.l1)
let i3_ma = 1000 * i(l.xld.l1) - i1_ma - i2_ma
let i3_over_i2 = i3_ma / i2_ma
let power_mw = -1000 * v(vdd) * i(vdd)
let x_v = v(x)
let y_v = v(y)
let ybias_v = v(ybias)
print i1_ma i2_ma i3_ma i3_over_i2 power_mw x_v y_v ybias_v
sp lin 41 5.1g 5.4g
wrdata sp_band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 40 100meg 25g
wrdata sp_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
