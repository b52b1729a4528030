drawn aux_replica trip against the schematic's, over the DAC codes
.include $ROOT/circuits/aux_dac.spice

Vsup vdd 0 {vdd}
Idac vdd idac 7u
* a 1 V drop with a 1000 ppm/K law tells the run's temperature
Itemp 0 thermometer 1m
Rtemp thermometer 0 1k tc1=1m

* ithr from a PMOS mirror, as the bias block gives it
Imirror mirror 0 108u
Xmirror_in mirror mirror vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=2
Xmirror_out ithr mirror vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=2

* code inputs, each a fraction of the supply set by alter
Eb4 b4 0 vdd 0 0
Eb3 b3 0 vdd 0 0
Eb2 b2 0 vdd 0 0
Eb1 b1 0 vdd 0 0
Eb0 b0 0 vdd 0 0
Rb4 b4 d4 100
Rb3 b3 d3 100
Rb2 b2 d2 100
Rb1 b1 d1 100
Rb0 b0 d0 100
Een en 0 vdd 0 1
Ren en rep_en 100

Xdac d4 d3 d2 d1 d0 idac vdac vdd 0 aux_dac
Xrep vdac ithr rep_en vrep vthr vdd 0 aux_replica

.control
set num_threads=1
let difference = vector(32)
let supply = vector(1)
let celsius = vector(1)
let code = 0
while code < 32
  let rest = code
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  alter eb4 gain = $&bit4
  alter eb3 gain = $&bit3
  alter eb2 gain = $&bit2
  alter eb1 gain = $&bit1
  alter eb0 gain = $&bit0
  op
  let difference[code] = v(vthr) - v(vrep)
  let supply[0] = v(vdd)
  let celsius[0] = 27 + 1000*(v(thermometer) - 1)
  let code = code + 1
end

* trip: first code where vrep falls below vthr, interpolated, or extrapolated beyond code 31
setplot const
let trip = -1
let code = 1
while code < 32
  if trip < 0
    if difference[code] > 0
      let trip = code - 1 - difference[code-1]/(difference[code] - difference[code-1])
    end
  end
  let code = code + 1
end
if trip < 0
  if difference[31] <= difference[30]
    echo "error: vrep does not approach vthr at the window's top"
    quit 1
  end
  let trip = 30 - difference[30]/(difference[31] - difference[30])
end

* schematic trips, from signoff sim signoff/aux_replica.toml drawn_replica --schematic --corner C
* at each of the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), told apart by supply and temperature
let reference = -100
if abs(supply - 1.2) < 0.01
  let reference = 34.1103
end
if abs(supply - 1.08) < 0.01
  if celsius < 0
    let reference = 20.7988
  else
    let reference = 48.7662
  end
end
if abs(supply - 1.32) < 0.01
  if celsius < 0
    let reference = 27.9407
  else
    let reference = 66.1481
  end
end
if reference < -99
  echo "error: no schematic trip for vdd = $&supply V and $&celsius C"
  quit 1
end
let shift = trip - reference
echo "temperature_c = $&celsius"
echo "trip_code = $&trip"
echo "schematic_trip_code = $&reference"
echo "trip_shift_lsb = $&shift"
.endc
.end
