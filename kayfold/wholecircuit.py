"""Whole-circuit and two-tone runs of Kayfold, shared by the whole and iip3 benches and the study."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kayfold import rf, transient
from kayfold.ngspice import run

ROOT = Path(__file__).resolve().parent.parent
TOPS = ["circuits/kayfold_analog.spice", "circuits/kayfold.spice"]

CLOCK_HZ = 20e6
EN_RISE = 513e-9
TONE_HZ = 5.2e9
TONE_START = 4.0e-6
GAIN_SETTLE = 5e-9
GAIN_PERIODS = 52
GAIN_END = TONE_START + GAIN_SETTLE + GAIN_PERIODS / TONE_HZ
POWER_WINDOW = (3.85e-6, 3.95e-6)

# A run ends one output step after its last figure: the gain window's end, or for a run
# that only needs the code, shortly after done. done rises 65 clock cycles after the
# synchroniser, 3.2475 us after enable, and the code has then been parked for a cycle.
OUTPUT_STEP = 20e-12
STOP = GAIN_END + OUTPUT_STEP
PARKED_READ = 20e-9
PARKED_STOP = 3.80e-6
SOURCE_OHM = 50.0

CODE_NODES = ["code4", "code3", "code2", "code1", "code0"]


class BenchError(RuntimeError):
    pass


def tone_volts(dbm):
    """Open-circuit amplitude of a 50 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def environment():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def preamble(title, header, netlist, tops=None):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {top}" for top in (tops or [ROOT / top for top in TOPS])]
    return "\n".join(lines) + "\n"


AUX_CORE_LINE = "Xcore g s1 x y ybias rfout t vb1 vb2 vdac vdd vss lna_core"


def aux_gate_grounded(folder):
    """A copy of kayfold_analog whose aux gate bias is vss instead of vdac, for the reference run."""
    text = (ROOT / TOPS[0]).read_text()
    if text.count(AUX_CORE_LINE) != 1:
        raise BenchError(f"{TOPS[0]} has no single line '{AUX_CORE_LINE}'")
    path = Path(folder) / "kayfold_analog_aux_off.spice"
    path.write_text(text.replace(AUX_CORE_LINE, AUX_CORE_LINE.replace(" vdac ", " vss ")))
    return path


def build_logic(folder):
    target = folder / "sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl" / "sar.sv")],
                   check=True)
    if not target.is_file():
        raise BenchError("iverilog wrote no sar.vvp")


CALIBRATION = """
* supply, reference and clock
Vdd vdd 0 {vdd}
Iref iref 0 50u
Vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p {clock_high} {clock_period})
Rclk clk_source clk 200
Cclk clk 0 50f
Ven en_source 0 pwl(0 0 {en_rise} 0 {en_end} {vdd})
Ren en_source en 1k
Cen en 0 50f

* rf ports
Vrf rf_source 0 dc 0 sin(0 {tone} {tone_hz} {tone_start})
Rrf rf_source rfin {source_ohm}
Rload rfout 0 {source_ohm}

* pin loads
Cdone done 0 50f
Ccode4 code4 0 50f
Ccode3 code3 0 50f
Ccode2 code2 0 50f
Ccode1 code1 0 50f
Ccode0 code0 0 50f

Xdut rfin rfout iref en clk done code4 code3 code2 code1 code0 vdd 0 kayfold

.control
set num_threads=1
* KLU gave the same figures as the default solver in 58% of the time on the extracted core
option method=gear reltol=1e-4 klu
save v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(rfin) v(rf_source) v(rfout) i(vdd) v(vdd) i(l.xdut.xanalog.xld.l1) i(l.xdut.xanalog.xls.l1) i(l.xdut.xanalog.xlo.l1)
tran {output_step} {stop} 0 1n
set wr_vecnames
set wr_singlescale
wrdata whole.txt v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(rf_source) v(rfout) i(vdd) v(vdd) i(l.xdut.xanalog.xld.l1) i(l.xdut.xanalog.xls.l1) i(l.xdut.xanalog.xlo.l1)
rusage
.endc
.end
"""


def calibrate(folder, header, netlist, vdd, tone_dbm=-40.0, parked=False):
    """Run Kayfold from enable through calibration into a tone, and return its figures.

    With parked the run ends shortly after done, and gives the calibration time and the code only.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build_logic(folder)
    deck = preamble("Kayfold whole circuit: enable, calibrate, park, amplify", header, netlist)
    deck += CALIBRATION.format(
        vdd=vdd, clock_period=1 / CLOCK_HZ, clock_high=0.5 / CLOCK_HZ - 200e-12,
        en_rise=EN_RISE, en_end=EN_RISE + 200e-12, tone=tone_volts(tone_dbm),
        tone_hz=TONE_HZ, tone_start=TONE_START, source_ohm=SOURCE_OHM,
        stop=PARKED_STOP if parked else STOP, output_step=OUTPUT_STEP,
    )
    log = run(deck, folder, "whole")
    columns = transient.read_wrdata(folder / "whole.txt")
    return parked_code(columns, vdd, log) if parked else figures(columns, vdd, log)


def _column(columns, name):
    return transient.vector(columns, name, "whole.txt")


def _analysis_time(log, result):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    if match:
        result["analysis_s"] = float(match.group(1))
    return result


def _done(columns, vdd):
    """The times at which en and done rose."""
    time = _column(columns, "time")
    en_rise = transient.crossing_time(time, _column(columns, "v(en)"), vdd / 2, "rise")
    done_rise = transient.crossing_time(time, _column(columns, "v(done)"), vdd / 2, "rise", after=en_rise)
    return en_rise, done_rise


def parked_code(columns, vdd, log=""):
    """Calibration time and the parked code, read PARKED_READ after done rose."""
    en_rise, done_rise = _done(columns, vdd)
    time = _column(columns, "time")
    if done_rise + PARKED_READ > time[-1]:
        raise BenchError(f"done rose at {done_rise * 1e6:.4f} us, too late to read the code before the run ends")
    nodes = [_column(columns, f"v({name})") for name in CODE_NODES]
    code = transient.read_code(time, nodes, done_rise + PARKED_READ, vdd)
    return _analysis_time(log, {"cal_time_us": (done_rise - en_rise) * 1e6, "code": float(code)})


def figures(columns, vdd, log=""):
    time = _column(columns, "time")
    en_rise, done_rise = _done(columns, vdd)
    if done_rise > TONE_START:
        raise BenchError(f"done rose at {done_rise * 1e6:.3f} us, after the tone started")
    nodes = [_column(columns, f"v({name})") for name in CODE_NODES]
    code = transient.read_code(time, nodes, POWER_WINDOW[1], vdd)

    # power and branch currents, parked and before the tone
    # Ld carries I1 + I2 + I_aux, Ls carries I1 and Lo carries I2 into the M4 diode.
    power = transient.average_power(time, _column(columns, "v(vdd)"), _column(columns, "i(vdd)"), *POWER_WINDOW)
    drain = transient.average(time, _column(columns, "i(l.xdut.xanalog.xld.l1)"), *POWER_WINDOW)
    source = transient.average(time, _column(columns, "i(l.xdut.xanalog.xls.l1)"), *POWER_WINDOW)
    output = transient.average(time, _column(columns, "i(l.xdut.xanalog.xlo.l1)"), *POWER_WINDOW)

    # tone gain on a fixed grid, since ngspice steps are not uniform
    start = TONE_START + GAIN_SETTLE
    step = 1 / TONE_HZ / 32
    grid = start + step * np.arange(GAIN_PERIODS * 32 + 1)
    if grid[-1] > time[-1]:
        raise BenchError("the run ends before the gain window does")
    source_wave = np.interp(grid, time, _column(columns, "v(rf_source)"))
    output_wave = np.interp(grid, time, _column(columns, "v(rfout)"))
    # transducer gain: half the source's open-circuit swing is the available input
    gain = transient.tone_gain_db(grid, source_wave / 2, output_wave, TONE_HZ, start, GAIN_PERIODS)

    result = {
        "cal_time_us": (done_rise - en_rise) * 1e6,
        "code": float(code),
        "gain_db": gain,
        "power_mw": power * 1e3,
        "i2_ma": output * 1e3,
        "iaux_ua": (drain - source - output) * 1e6,
    }
    return _analysis_time(log, result)


# supplies, enable and a code held by the bench, for kayfold_analog with its calibration idle
HELD_CODE = """
Vdd vdd 0 {vdd}
Iref iref 0 50u
Ven en_source 0 {vdd}
Ren en_source en 1k

* code held by the bench, calibration idle
{code_sources}
Vidle idle 0 0
Rcmp_clk idle cmp_clk 1k
Rrep_en idle rep_en 1k
Ccmp cmp 0 5f
"""

TWOTONE = HELD_CODE + """
* two tones from one 50 ohm source
Vtone1 rf_source tone_mid dc 0 sin(0 {amplitude} {f1})
Vtone2 tone_mid 0 dc 0 sin(0 {amplitude} {f2})
Rrf rf_source rfin {source_ohm}
Rload rfout 0 {source_ohm}

Xdut rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd 0 vdd 0 kayfold_analog

.control
set num_threads=1
option method=gear reltol={reltol} klu
op
let i2 = i(l.xdut.xlo.l1)
let i3 = i(l.xdut.xld.l1) - i(l.xdut.xls.l1) - i2
let i3_ratio = i3 / i2
echo "i3_ratio = $&i3_ratio"
destroy all
save v(rfout)
tran {step} {stop} 0 {step}
linearize v(rfout)
set wr_vecnames
set wr_singlescale
wrdata {name}.txt v(rfout)
.endc
.end
"""

TWOTONE_F1 = 5.2e9
TWOTONE_F2 = 5.3e9
TWOTONE_SETTLE = 6e-9
TWOTONE_STEP = 1e-12
TWOTONE_RELTOL = 1e-4


def code_sources(code, vdd):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} outside 0 to 31")
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"Vd{bit} d{bit}_source 0 {level}")
        lines.append(f"Rd{bit} d{bit}_source d{bit} 1k")
    return "\n".join(lines)


def twotone(folder, header, netlist, vdd, code, pin_dbm, name="twotone", aux_off=False, step=TWOTONE_STEP,
            reltol=TWOTONE_RELTOL):
    """Two tones at 5.2 and 5.3 GHz into kayfold_analog at a fixed code.

    With aux_off the aux's gate is held at 0 V instead of the DAC's tap.
    Returns the fixed-step time, v(rfout) and the aux current ratio I3/I2 at the operating point.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = rf.common_period(TWOTONE_F1, TWOTONE_F2)
    tops = None
    if aux_off:
        tops = [aux_gate_grounded(folder), ROOT / TOPS[1]]
    deck = preamble(f"Kayfold two-tone at code {code}, {pin_dbm} dBm a tone", header, netlist, tops)
    deck += TWOTONE.format(
        vdd=vdd, code_sources=code_sources(code, vdd), amplitude=tone_volts(pin_dbm),
        f1=TWOTONE_F1, f2=TWOTONE_F2, source_ohm=SOURCE_OHM, step=step, reltol=reltol,
        stop=TWOTONE_SETTLE + period, name=name,
    )
    log = run(deck, folder, name)
    match = re.search(r"^i3_ratio = (\S+)", log, re.M)
    if not match:
        raise BenchError(f"{name}.log has no i3_ratio")
    time, signal = rf.read_transient(folder / f"{name}.txt", "v(rfout)")
    return time, signal, float(match.group(1))


def twotone_figures(time, signal, pin_dbm, prefix=""):
    """IIP3, OIP3 and c of each sideband and the gain, from one two-tone record."""
    result = rf.iip3_dbm(time, signal, TWOTONE_F1, TWOTONE_F2, pin_dbm)
    result |= rf.oip3_dbm(time, signal, TWOTONE_F1, TWOTONE_F2, SOURCE_OHM)
    result["gain_db"] = result["oip3_low_dbm"] - result["iip3_low_dbm"]
    for side, value in rf.im3_coefficients(time, signal, TWOTONE_F1, TWOTONE_F2).items():
        result[f"{side}_re"] = value.real
        result[f"{side}_im"] = value.imag
    return {prefix + name: value for name, value in result.items()}


def iip3_at(folder, header, netlist, vdd, code, levels=(-35.0, -30.0), depth=True, step=TWOTONE_STEP,
            reltol=TWOTONE_RELTOL):
    """Two-tone figures at the code, the IM3 slope where two levels are given, and the depth.

    depth_db is the worse sideband's OIP3 at the code over the worse sideband's OIP3
    with the aux's gate at 0 V, both at the upper level.
    """
    runs = [(level, f"twotone_{code}_{abs(level):g}", False) for level in levels]
    if depth:
        runs.append((levels[-1], f"twotone_aux_off_{abs(levels[-1]):g}", True))

    # the runs at one code share nothing, so they go side by side, one ngspice each
    with ThreadPoolExecutor(len(runs)) as pool:
        done = list(pool.map(lambda run: twotone(folder, header, netlist, vdd, code, run[0], name=run[1],
                                                 aux_off=run[2], step=step, reltol=reltol), runs))

    records = [(time, signal, TWOTONE_F1, TWOTONE_F2, level) for (time, signal, _), level in zip(done, levels)]
    result = twotone_figures(*records[-1][:2], levels[-1])
    if len(records) > 1:
        result["im3_slope"] = rf.im3_slope(records[0], records[-1])
    result["i3_ratio"] = done[len(levels) - 1][2]
    if not depth:
        return result

    time, signal, _ = done[-1]
    result |= twotone_figures(time, signal, levels[-1], prefix="aux_off_")
    result["depth_db"] = result["oip3_dbm"] - result["aux_off_oip3_dbm"]
    return result
