lna core noise figure
.param lg=4.8n ls=0.34n ld=0.84n lo=2.5n lt=0.4n vaux_v=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref iref 0 50u
Vthr ithr 0 {vdd-0.35}
Vdac idac 0 0.6
Vaux vauxs 0 {vaux_v}
Raux vauxs vaux 1k
* The source resistor gets a dtemp to sit at 290 K at every corner, and the load is
* noiseless so that NF counts the amplifier alone. The resistor's own temp= instance
* parameter gave 317 K instead of 290 K in a check at 125 C, so it is not used.
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
Rl rfout 0 50 noisy=0
Bcelsius celsius 0 v=temper
Rcelsius celsius 0 1meg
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
op
let corner_celsius = v(celsius)
alter rs dtemp = 16.85 - corner_celsius
noise v(rfout) Vsrc lin 31 5.05g 5.35g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
