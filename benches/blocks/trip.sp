Replica trip code and the currents behind it, calibration path held on
.include $ROOT/circuits/kayfold_analog.spice

Vdd vdd 0 {vdd}
Iref iref 0 50u
Ven en_source 0 {vdd}
Ren en_source en 1k

* code bits follow vdd with a gain of 0 or 1
Ed4 d4_source 0 vdd 0 0
Ed3 d3_source 0 vdd 0 0
Ed2 d2_source 0 vdd 0 0
Ed1 d1_source 0 vdd 0 0
Ed0 d0_source 0 vdd 0 0
Rd4 d4_source d4 1k
Rd3 d3_source d3 1k
Rd2 d2_source d2 1k
Rd1 d1_source d1 1k
Rd0 d0_source d0 1k

* replica and reference on, comparator idle
Erep rep_source 0 vdd 0 1
Rrep_en rep_source rep_en 1k
Vclk clk_low 0 0
Rcmp_clk clk_low cmp_clk 1k
Ccmp cmp 0 5f

Xdut rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd 0 vdd 0 kayfold_analog
Rrfin rfin 0 50
Rrfout rfout 0 50

.control
set num_threads=1
let trip = -1
let code = 0
while code < 32
  alter ed4 gain = floor(code / 16) % 2
  alter ed3 gain = floor(code / 8) % 2
  alter ed2 gain = floor(code / 4) % 2
  alter ed1 gain = floor(code / 2) % 2
  alter ed0 gain = code % 2
  op
  let above = v(xdut.vrep) - v(xdut.vthr)
  if code = 16
    let ithr_ua = 1e6 * @n.xdut.xbias.xmn3.nsg13_lv_nmos[ids]
    let vdac16 = v(xdut.vdac)
    let irep_ua = 1e6 * (@n.xdut.xreplica.xrep1.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep2.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep3.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep4.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep5.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep6.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep7.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep8.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep9.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep10.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep11.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep12.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep13.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep14.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep15.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep16.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep17.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep18.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep19.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep20.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep21.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep22.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep23.nsg13_lv_nmos[ids] + @n.xdut.xreplica.xrep24.nsg13_lv_nmos[ids])
    let iaux_ua = 1e6 * (i(l.xdut.xld.l1) - i(l.xdut.xls.l1) - i(l.xdut.xlo.l1))
    let i2_ua = 1e6 * i(l.xdut.xlo.l1)
    let vrd = v(xdut.xreplica.nrd)
    let vx = v(xdut.x)
    echo "ithr_ua = $&ithr_ua"
    echo "irep16_ua = $&irep_ua"
    echo "vdac16 = $&vdac16"
    echo "i2_ua = $&i2_ua"
    echo "iaux16_ua = $&iaux_ua"
    echo "replica_drain_v = $&vrd"
    echo "aux_drain_v = $&vx"
  end
  if above > 0
    let trip = code
  end
  destroy all
  let code = code + 1
end
echo "trip_code = $&trip"
.endc
.end
