lna core two-tone iip3 against vaux
.param amp=0.02
.param lg=4.8n ls=0.34n ld=0.84n lo=2.5n lt=0.4n vaux_v=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 50u
Vthr ithr 0 {vdd-0.35}
Vdac idac 0 0.6
Vaux vauxs 0 {vaux_v}
Raux vauxs vaux 1k
* two tones of -30 dBm available power each into 50 ohm
V1 t1 0 dc 0 sin(0 {amp} 5.2g)
V2 t2 t1 dc 0 sin(0 {amp} 5.3g)
Rs t2 rfin 50
Rl rfout 0 50
XLg rfin g coil l={lg}
XLs s1 0 coil l={ls}
XLd vdd x coil l={ld}
XLo y ybias coil l={lo}
XLt t 0 coil l={lt}
Xbias iref en vb1 vb2 ithr idac vdd 0 lna_bias
Xdut g s1 x y ybias rfout t vb1 vb2 vaux vdd 0 lna_core
Xwires g s1 x y t 0 0 0 wire_loads
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5

* 6 ns to settle, then the last 10 ns common period on a 1 ps grid
foreach millivolt 0 220 240 260 280 300 320 340 360 380 400
  let volt = $millivolt / 1000
  alter vaux dc = $&volt
  op
  let i2_ma = 1000 * i(l.xlo.l1)
  let i3_ma = 1000 * (i(l.xld.l1) - i(l.xls.l1)) - i2_ma
  echo "tone_v{$millivolt}_i3_ma = $&i3_ma"
  echo "tone_v{$millivolt}_i2_ma = $&i2_ma"
  destroy all
  tran 1p 16n 0 1p
  linearize v(rfout)
  wrdata tone_v{$millivolt}.txt v(rfout)
  destroy all
end

* IM3 slope at 0.37 V, -30 and -35 dBm
alter vaux dc = 0.37
tran 1p 16n 0 1p
linearize v(rfout)
wrdata tone_best.txt v(rfout)
destroy all
alter v1 sin = [ 0 0.011247 5.2g ]
alter v2 sin = [ 0 0.011247 5.3g ]
tran 1p 16n 0 1p
linearize v(rfout)
wrdata tone_low.txt v(rfout)
.endc
.end
