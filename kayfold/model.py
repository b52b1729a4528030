"""Kayfold's model: gain, NF and two-tone IIP3 at every DAC code."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.special import iv

from kayfold import netlist
from kayfold.rf import count_maxima
from kayfold.wrdata import read_table

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0

F1 = 5.2e9
F2 = 5.3e9
TONE_DBM = -30.0
SOURCE_OHM = 50.0

# coils are lumped L with a series R for this Q at this frequency
COIL_Q = 10.0
COIL_HZ = 5.2e9

# mixing products as (m, n) for m f1 + n f2
FIRST = [(1, 0), (0, 1)]
SECOND = [(2, 0), (0, 2), (1, 1), (1, -1), (0, 0)]
LOW, HIGH = (2, -1), (-1, 2)

DEVICES = ("m1", "m2", "aux", "gate")


class ModelError(ValueError):
    pass


def spice_number(text):
    try:
        return netlist.spice_number(text)
    except netlist.NetlistError as error:
        raise ModelError(str(error)) from None


def tone_volts(dbm, ohm=SOURCE_OHM):
    """Open-circuit peak voltage of a source with this available power."""
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (dbm / 10))


def frequency(index):
    m, n = index
    return m * F1 + n * F2


# devices
#
# Each nonlinear element is a power series in its controlling voltages, as section 6 of
# "Design Issues for Low Voltage Low Power CMOS Folded Cascode LNAs" sets up M1, M2 and
# the auxiliary transistor, but every parasitic stays in the network, which is the
# circuit linearised by ngspice. A device's current is I plus a linear part, which lives
# in the network, plus a nonlinear part, which the model injects in parallel with the
# channel. Currents and voltages are two-sided Fourier coefficients over the two tones'
# phases: a tone of peak phasor A is a = A/2 at +f and conj(a) at -f, and
# c(-m, -n) = conj(c(m, n)).

GRID = 32
_PHASE = 2 * np.pi * np.arange(GRID) / GRID
THETA1, THETA2 = np.meshgrid(_PHASE, _PHASE, indexing="ij")


def swing(a, b):
    """A controlling voltage over the torus of the two tones' phases."""
    return 2 * np.real(a * np.exp(1j * THETA1) + b * np.exp(1j * THETA2))


def fourier(values, index):
    """Two-sided coefficient at m f1 + n f2, exact for products of degree below GRID / 2."""
    m, n = index
    return complex(np.mean(values * np.exp(-1j * (m * THETA1 + n * THETA2))))


@dataclass
class Polynomial:
    """i = I + sum of K v1^p v2^q ... over the device's controlling voltages, around its operating point.

    terms maps the exponents (p, q, ...) to K; M1 has (vgs, vds, vsb), M2 (vsg, vsd).
    """
    controls: tuple
    current: float
    terms: dict
    drive: str = None

    @classmethod
    def single(cls, control, current, g1, g2, g3):
        return cls((control,), current, {(1,): g1, (2,): g2, (3,): g3})

    def gm(self):
        return self.terms.get((1,) + (0,) * (len(self.controls) - 1), 0.0)

    def _nonlinear(self, first, wrt=None):
        swings = [swing(*first[name]) for name in self.controls]
        total = np.zeros_like(THETA1)
        for powers, coefficient in self.terms.items():
            if sum(powers) < 2:
                continue
            if wrt is None:
                total = total + coefficient * np.prod([v ** p for v, p in zip(swings, powers)], axis=0)
            elif powers[wrt] > 0:
                reduced = [p - (k == wrt) for k, p in enumerate(powers)]
                total = total + coefficient * powers[wrt] * np.prod(
                    [v ** p for v, p in zip(swings, reduced)], axis=0)
        return total

    def mixing(self, first, index):
        """Nonlinear current at m f1 + n f2 for the first-order controlling voltages."""
        return fourier(self._nonlinear(first), index)

    def slope(self, first, index, control):
        """Coefficient of the nonlinear part's derivative against one control along the swing."""
        return fourier(self._nonlinear(first, self.controls.index(control)), index)

    def third(self, first, target, second):
        return third_order(self, first, target, second)


class Charge(Polynomial):
    """A nonlinear charge q(v) = sum of Q v^p; its current is j w q at each mixing product."""

    def mixing(self, first, index):
        return 2j * math.pi * frequency(index) * super().mixing(first, index)

    def third(self, first, target, second):
        return 2j * math.pi * frequency(target) * third_order(Polynomial(self.controls, 0.0, self.terms),
                                                              first, target, second)

    def gm(self):
        return 0.0


def third_order(device, first, target, second):
    """A device's own term at target plus its swing's derivative times the second-order voltages."""
    current = device.mixing(first, target)
    for (name, index), voltage in second.items():
        if name in device.controls:
            offset = (target[0] - index[0], target[1] - index[1])
            current += device.slope(first, offset, name) * voltage
    return current


@dataclass
class Exponential:
    """Weak inversion, i = I exp(v / (n Ut)), evaluated at the test level by Bessel products.

    exp(z cos t) is the sum over k of I_k(z) exp(j k t), so a gate swing of peak phasors
    A, B carries I I_m(|A|/nUt) I_n(|B|/nUt) exp(j(m arg A + n arg B)) at m f1 + n f2:
    2 I I2 I1 at 2f1-f2, 2 I I1 I0 at f1 and a mean current of I I0 I0.
    """
    current: float
    n_ut: float
    control: str = "aux.vgs"

    @property
    def controls(self):
        return (self.control,)

    def _bessel(self, a, b, index):
        m, n = index
        alpha, beta = 2 * abs(a) / self.n_ut, 2 * abs(b) / self.n_ut
        phase = np.exp(1j * (m * np.angle(a) + n * np.angle(b)))
        return iv(abs(m), alpha) * iv(abs(n), beta) * phase

    def _linear(self, a, b, index, scale):
        linear = {(0, 0): scale, (1, 0): self.gm() * a, (0, 1): self.gm() * b,
                  (-1, 0): self.gm() * np.conj(a), (0, -1): self.gm() * np.conj(b)}
        return linear.get(tuple(index), 0.0)

    def mixing(self, first, index):
        a, b = first[self.control]
        return complex(self.current * self._bessel(a, b, index) - self._linear(a, b, index, self.current))

    def slope(self, first, index, control):
        a, b = first[self.control]
        if tuple(index) == (0, 0):
            return complex(self.gm() * self._bessel(a, b, index) - self.gm())
        return complex(self.gm() * self._bessel(a, b, index))

    def gm(self):
        return self.current / self.n_ut

    def third(self, first, target, second):
        return third_order(self, first, target, second)

    def mean_rise(self, a, b):
        """Mean current under the tones over the quiescent current."""
        return float(self._bessel(a, b, (0, 0)).real)


@dataclass
class Curve:
    """A device given by its measured law i(v), biased at v0 and evaluated over the swing.

    The aux leaves weak inversion at the window's top, where the exponential with the
    local slope overstates its IM3 (about twice at 107 uA), so the model uses the law it
    measured over the whole swing. Deep in weak inversion this is the Bessel product.

    With a drain control the law is read at vg + sigma vd. In weak inversion DIBL moves
    the barrier by sigma vd, so I = I0 exp((vg + sigma vd) / nUt) (Tsividis, "Operation and
    Modeling of the MOS Transistor", section 4.7), and the aux's drain is on x, which swings
    about as much as its gate.
    """
    law: object
    bias: float
    control: str = "aux.vgs"
    drain: str = None
    dibl: float = 0.0

    @property
    def controls(self):
        return (self.control,) if self.drain is None else (self.control, self.drain)

    @property
    def current(self):
        return float(self.law(self.bias))

    def gm(self):
        return float(self.law.slope(self.bias))

    def _swing(self, first):
        a, b = first[self.control]
        reach = 2 * (abs(a) + abs(b))
        v = swing(a, b)
        if self.drain is not None:
            c, d = first[self.drain]
            reach += 2 * abs(self.dibl) * (abs(c) + abs(d))
            v = v + self.dibl * swing(c, d)
        if not (self.law.low <= self.bias - reach and self.bias + reach <= self.law.high):
            raise ModelError(f"the aux swing {self.bias:.3f} +- {reach:.3f} V leaves its measured law "
                             f"({self.law.low:.3f} to {self.law.high:.3f} V)")
        return v

    def mixing(self, first, index):
        v = self._swing(first)
        return fourier(self.law(self.bias + v) - self.current - self.gm() * v, index)

    def slope(self, first, index, control):
        v = self._swing(first)
        weight = self.dibl if control == self.drain else 1.0
        return weight * fourier(self.law.slope(self.bias + v) - self.gm(), index)

    def third(self, first, target, second):
        return third_order(self, first, target, second)

    def mean_rise(self, a, b):
        """Mean current under the gate's swing alone over the quiescent current."""
        v = Curve(self.law, self.bias, self.control)._swing({self.control: (a, b)})
        return float(np.mean(self.law(self.bias + v)) / self.current)


class Law:
    """i(v) = exp(s(v)), s a cubic spline through ln I of a sweep."""

    def __init__(self, voltage, current):
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise ModelError("the aux law holds a NaN or an infinity")
        if len(voltage) < 8:
            raise ModelError("the aux law needs at least eight points")
        if np.any(np.diff(voltage) <= 0) or np.any(np.diff(current) <= 0) or np.any(current <= 0):
            raise ModelError("the aux current does not rise with its gate voltage")
        self._spline = CubicSpline(voltage, np.log(current))
        self.low, self.high = float(voltage[0]), float(voltage[-1])

    def __call__(self, v):
        return np.exp(self._spline(v))

    def slope(self, v):
        return self(v) * self._spline(v, 1)


# network

class Network:
    """Transfers of the circuit linearised at one code.

    transfer(drive, probe, f) is the response of a controlling voltage (such as m1.vgs)
    or of 'out' to a unit excitation: 'source' (open-circuit volts behind 50 ohm), a
    device's injection (amperes, drain to source, or gate to source for M1's gate charge)
    or a coil's series source (volts). Negative frequencies are conjugates.

    combinations names an injection that the deck does not drive as a sum of those it
    does: a current from y to ground is the one from x to ground less the one from x to y.
    """

    def __init__(self, transfer, combinations=None):
        self._transfer = transfer
        self._combinations = combinations or {}

    def __call__(self, drive, probe, index):
        f = frequency(index)
        if drive in self._combinations:
            value = sum(weight * self._transfer(base, probe, abs(f))
                        for base, weight in self._combinations[drive].items())
        else:
            value = self._transfer(drive, probe, abs(f))
        return np.conj(value) if f < 0 else value


# two-tone analysis

def injection(name, device):
    """The network drive that carries a device's nonlinear current: its own name unless it says otherwise."""
    return getattr(device, "drive", None) or name


def two_tone(network, devices, tone_dbm=TONE_DBM):
    """Output and IM3 phasors of each sideband by the nonlinear current method, to third order.

    This is the harmonic input method of Volterra analysis, written as the nonlinear
    current method. First-order controlling voltages come from the source. Each device's second-order
    current at 2f1, 2f2, f1+f2, f1-f2 and DC drives the whole network, which gives every
    controlling voltage its second-order part. Each device's third-order current (its own
    cubic or Bessel term, plus the derivative along its swing times those second-order
    voltages) then reaches the output through its transfer at 2f1-f2, 2f2-f1, f1 and f2.
    """
    half = tone_volts(tone_dbm) / 2
    controls = sorted({name for device in devices.values() for name in device.controls})

    # first order
    first = {name: (network("source", name, (1, 0)) * half, network("source", name, (0, 1)) * half)
             for name in controls}

    # second order
    second = {}
    for index in SECOND:
        currents = {drive: device.mixing(first, index) for drive, device in devices.items()}
        for name in controls:
            value = sum(network(injection(drive, devices[drive]), name, index) * currents[drive]
                        for drive in devices)
            second[name, index] = value
            if index != (0, 0):
                second[name, (-index[0], -index[1])] = np.conj(value)

    # third order at the sidebands and the tones
    output = {}
    for target in (LOW, HIGH, (1, 0), (0, 1)):
        total = 0.0
        for drive, device in devices.items():
            total += network(injection(drive, device), "out", target) * device.third(first, target, second)
        output[target] = total
    output[(1, 0)] += network("source", "out", (1, 0)) * half
    output[(0, 1)] += network("source", "out", (0, 1)) * half

    low = tone_dbm + 10 * math.log10(abs(output[(1, 0)]) / abs(output[LOW]))
    high = tone_dbm + 10 * math.log10(abs(output[(0, 1)]) / abs(output[HIGH]))
    return {
        "iip3_dbm": min(low, high), "iip3_low_dbm": low, "iip3_high_dbm": high,
        "tone1": 2 * output[(1, 0)], "tone2": 2 * output[(0, 1)],
        "im3_low": 2 * output[LOW], "im3_high": 2 * output[HIGH],
        "first": {name: (2 * a, 2 * b) for name, (a, b) in first.items()},
    }


def gain_db(network):
    """Transducer gain at f1: twice the output over the open-circuit source, into equal ports."""
    return 20 * math.log10(2 * abs(network("source", "out", (1, 0))))


# noise

def gamma(gm_over_id, n_ut, celsius):
    """Channel noise factor against gm, n gamma(IC), from the EKV inversion coefficient.

    gm nUt / ID = 2 / (1 + sqrt(1 + 4 IC)), and gamma runs from 1/2 in weak inversion
    to 2/3 in strong: gamma = (1/2 + 2/3 IC) / (1 + IC).
    """
    # the local nUt comes from neighbouring codes, so a weak-inversion device may read slightly above 1
    ratio = gm_over_id * n_ut
    if not 0 < ratio <= 1.1:
        raise ModelError(f"gm nUt / ID = {ratio:.3f} lies outside (0, 1.1]")
    ratio = min(ratio, 1.0)
    ic = ((2 / ratio - 1) ** 2 - 1) / 4
    n = n_ut / thermal_volts(celsius)
    return n * (0.5 + 2 / 3 * ic) / (1 + ic)


def thermal_volts(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def noise_figure_db(network, devices, coils, celsius, n_ut, gate=None):
    """NF at f1 with the source at 290 K and every other noise at the circuit's temperature.

    Channel noise is 4 k T gamma gm for M1, M2 and the aux, which in weak inversion is
    the aux's shot noise 2 q I; each coil's series R = w L / Q gives 4 k T R in series.

    gate is M1's (series resistance, capacitance) as one unit's y11 shows them, scaled to
    all units; a noise voltage in series with the gate drives j w C of it into the gate
    probe. The whole real part is taken as thermal, so the RF model's induced gate noise
    is counted at 4 k T and without its correlation to the drain noise.
    """
    kelvin = celsius + 273.15
    source = abs(network("source", "out", (1, 0))) ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHM
    total = source
    for name, device in devices.items():
        if isinstance(device, Charge):
            continue
        gm = device.gm()
        density = 4 * BOLTZMANN * kelvin * gamma(gm / device.current, n_ut, celsius) * gm
        total += abs(network(name, "out", (1, 0))) ** 2 * density
    for name, inductance in coils.items():
        resistance = 2 * math.pi * COIL_HZ * inductance / COIL_Q
        total += abs(network(name, "out", (1, 0))) ** 2 * 4 * BOLTZMANN * kelvin * resistance
    if gate is not None:
        resistance, capacitance = gate
        transfer = network("gate", "out", (1, 0)) * 2j * math.pi * F1 * capacitance
        total += abs(transfer) ** 2 * 4 * BOLTZMANN * kelvin * resistance
    return 10 * math.log10(total / source)


# fits

def fit_polynomial(controls, voltages, current, center, degree, limits=None):
    """Least-squares polynomial of i in the controlling voltages' offsets from center.

    Every monomial up to the total degree is fitted, on offsets scaled to the sweep's
    span, and the coefficients are returned as a Polynomial around center. limits caps
    the power of each control, for one that the sweep moves over few distinct values.
    """
    voltages = [np.asarray(v, dtype=float) for v in voltages]
    current = np.asarray(current, dtype=float)
    if len(voltages) != len(controls) or len(center) != len(controls):
        raise ModelError("one voltage column and one centre are needed for each control")
    for name, voltage in zip(controls, voltages):
        if voltage.shape != current.shape or voltage.ndim != 1:
            raise ModelError(f"{name} and the current differ in shape")
        if not np.all(np.isfinite(voltage)):
            raise ModelError(f"the {name} sweep holds a NaN or an infinity")
    if not np.all(np.isfinite(current)):
        raise ModelError("the current holds a NaN or an infinity")

    limits = limits or (degree,) * len(controls)
    if len(limits) != len(controls):
        raise ModelError("one power limit is needed for each control")
    powers = [p for p in np.ndindex(*(degree + 1,) * len(controls))
              if sum(p) <= degree and all(q <= limit for q, limit in zip(p, limits))]
    if len(current) < 2 * len(powers):
        raise ModelError(f"{len(current)} points are too few for {len(powers)} terms")
    offsets, spans = [], []
    for name, voltage, middle, limit in zip(controls, voltages, center, limits):
        if not voltage.min() < middle < voltage.max():
            raise ModelError(f"the {name} operating point {middle:.4f} V lies outside its sweep")
        span = max(middle - voltage.min(), voltage.max() - middle)
        if len(np.unique(np.round((voltage - middle) / span, 6))) <= limit:
            raise ModelError(f"the {name} sweep has too few distinct points for degree {limit}")
        offsets.append((voltage - middle) / span)
        spans.append(span)
    matrix = np.stack([np.prod([o ** q for o, q in zip(offsets, p)], axis=0) for p in powers], axis=1)
    solution, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(powers):
        raise ModelError("the sweep does not span every term (a control did not move)")
    terms = {p: float(k / np.prod([s ** q for s, q in zip(spans, p)])) for p, k in zip(powers, solution)}
    constant = terms.pop((0,) * len(controls))
    return Polynomial(tuple(controls), constant, terms)


def fit_exponential(gate, current, index, reach=2):
    """I and nUt at code index from ln I against the gate voltage over the codes nearby."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ModelError("the aux sweep holds a NaN or an infinity")
    if np.any(current <= 0):
        raise ModelError("the aux current is not positive at every code")
    if len(gate) < 3:
        raise ModelError("the aux law needs at least three codes")
    if np.any(np.diff(gate) <= 0):
        raise ModelError("the aux gate voltage does not rise with the code")
    start = max(0, min(index - reach, len(gate) - 2 * reach - 1))
    stop = min(len(gate), start + 2 * reach + 1)
    window = slice(start, stop)
    order = 2 if stop - start >= 4 else 1
    coefficients = np.polynomial.polynomial.polyfit(gate[window] - gate[index], np.log(current[window]), order)
    if coefficients[1] <= 0:
        raise ModelError(f"the aux current falls with its gate at code {index}")
    return Exponential(current=float(current[index]), n_ut=float(1 / coefficients[1]))


# fit deck results

OP_CURRENTS = {"m1": "i(l.xdut.xls.l1)", "m2": "i(l.xdut.xlo.l1)", "ld": "i(l.xdut.xld.l1)"}
PROBES = {
    "out": ("v(rfout)", None),
    "m1.vgs": ("v(m1_gate)", "v(s1)"),
    "m1.vds": ("v(x)", "v(s1)"),
    "m1.vsb": ("v(s1)", None),
    "m2.vsg": ("v(x)", "v(xdut.vb2)"),
    "m2.vsd": ("v(x)", "v(xdut.y)"),
    "aux.vgs": ("v(xdut.xcore.auxg)", None),
    "x": ("v(x)", None),
    "y": ("v(xdut.y)", None),
}


def sweep_code(codes):
    """The code at which M1 and M2 are swept and the network is solved: the middle one.

    The aux moves M1's and M2's currents by under 0.5% over the window, and their
    fitted coefficients by under 1%, so one sweep serves every code.
    """
    codes = sorted(codes)
    return codes[len(codes) // 2]


def network_codes(codes):
    """The codes at which the fit deck solves the network: both ends and the sweep code."""
    return sorted({min(codes), sweep_code(codes), max(codes)})


def check_code(codes):
    """The code at which the carried network is checked against one solved there, or None.

    It lies halfway between the sweep code and the top, where the aux current, and with it
    what a carried network leaves out, changes fastest.
    """
    solved = network_codes(codes)
    check = (solved[-2] + solved[-1] + 1) // 2 if len(solved) > 1 else solved[0]
    return None if check in solved else check


# AC sweeps of the fit deck
# ngspice takes no list of frequencies and solves the operating point again for every
# sweep, so each drive gets one linear sweep that holds every frequency the model reads.
# The grid sits 1 kHz above the mixing products, so that DC is read at 1 kHz, where
# every coupling capacitor is open.
AC_STEP = F2 - F1
AC_OFFSET = 1e3
GRID_POINTS = round(2 * F2 / AC_STEP) + 1


@dataclass(frozen=True)
class Sweep:
    """An ngspice 'ac lin' sweep: points from first to last."""
    points: int
    first: float
    last: float

    def command(self):
        return f"ac lin {self.points} {self.first:.12g} {self.last:.12g}"

    def frequencies(self):
        return self.first + AC_STEP * np.arange(self.points)


def sweep_of(drive):
    """The AC sweep of one drive: the source at the tones, a coil at f1 (for the noise figure), the rest on the grid.

    ngspice gives a single point for 'ac lin 2', so the source's sweep runs to 2 f2 - f1.
    """
    if drive == "source":
        return Sweep(3, F1 + AC_OFFSET, 2 * F2 - F1 + AC_OFFSET)
    if drive in COILS:
        return Sweep(1, F1 + AC_OFFSET, F1 + AC_OFFSET)
    return Sweep(GRID_POINTS, AC_OFFSET, 2 * F2 + AC_OFFSET)


OP_COLUMNS = [*OP_CURRENTS.values(), "v(vdd_rf)", "v(m1_gate)", "v(s1)", "v(x)", "v(xdut.vb2)",
              "v(xdut.y)", "v(xdut.ybias)", "v(xdut.xcore.auxg)"]

# the network's node voltages, and the two ports through which the aux changes it between codes
NODES = ["v(rfout)", "v(m1_gate)", "v(s1)", "v(x)", "v(xdut.vb2)", "v(xdut.xcore.auxg)", "v(xdut.y)"]
AUX_PORTS = ("v(xdut.xcore.auxg)", "v(x)")

# the drives of the network besides the coils: the source, the devices' injections,
# and a current into the aux gate, which with the aux's own injection gives the port impedances
DRIVES = ("source",) + DEVICES + ("auxg",)
COILS = ("lg", "ls", "ld", "lo", "lt")

# the M1 sweep shifts s1 with a current into it, 10 mA a volt of v(shift_s1)
S1_SHIFT_SIEMENS = 1e-2

# the aux sweep shifts its gate with a current into it, 1 uA a volt of v(shift_aux);
# the same source drives the aux gate in the AC runs
AUX_SHIFT_SIEMENS = 1e-6

# the M2 sweep shifts y with a current into it, 1 mA a volt of v(shift_y)
Y_SHIFT_SIEMENS = 1e-3
DEGREE = 4
# M1 at degree 4 read its g3 10% low against a local sweep of one unit, and the native
# IM3 with it. Degree 5 meets the unit within 1%. The powers of vds and vsb are capped,
# because the sweep sets vsb by five shifts only and higher powers there fitted noise.
M1_DEGREE = 5
M1_LIMITS = (5, 3, 2)
M2_DEGREE = 4

# the network carried to the check code must give its IIP3 and gain within this of the one solved there
NETWORK_CHECK_DB = 0.02


def read_columns(path):
    """A wrdata table as a dict of name to array; complex where a name has two columns."""
    header, data = read_table(path, ModelError)
    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def _column(columns, name, path):
    if name not in columns:
        raise ModelError(f"{path}: no column {name}")
    return columns[name]


def _probe(columns, probe, path):
    plus, minus = PROBES[probe]
    value = _column(columns, plus, path)
    return value - _column(columns, minus, path) if minus else value


@dataclass
class CodeFit:
    """The model's inputs at one code: local is the aux's exponential there, gate M1's (Rg, Cgg).

    coils is empty where the fit drove no coil, and the noise figure is then not evaluated.
    check_db is, at the check code, how far the carried network's figures lie from those
    of the one solved there.
    """
    code: int
    state: dict
    devices: dict
    network: Network
    coils: dict
    local: Exponential
    gate: tuple
    check_db: float = None


def read_sweep(path, sweep, names):
    """One AC table: its frequencies, checked against the sweep point by point, and the named complex columns."""
    columns = read_columns(path)
    freq = np.real(_column(columns, "frequency", path))
    if len(freq) != sweep.points:
        raise ModelError(f"{path} has {len(freq)} points, not the sweep's {sweep.points}")
    if not np.allclose(freq, sweep.frequencies(), rtol=0, atol=1.0):
        raise ModelError(f"{path}: the frequencies are not the sweep's")
    values = {}
    for name in names:
        value = _column(columns, name, path)
        if not np.iscomplexobj(value):
            raise ModelError(f"{path}: {name} is not complex")
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{path}: {name} holds a NaN or an infinity")
        values[name] = value
    return freq, values


def read_nodes(folder, code, drives):
    """The node voltages for each drive at one code: {drive: (frequencies, {node: values})}."""
    return {drive: read_sweep(Path(folder) / f"ac_{code}_{drive}.txt", sweep_of(drive), NODES) for drive in drives}


def read_admittance(folder, code):
    """The aux bank's admittance at one code on the grid, [[Ygg, Ygd], [Ydg, Ydd]] at each frequency.

    A column is the currents into the gate and the drain for one volt on that terminal;
    a source delivers minus its i() into its node.
    """
    grid = sweep_of("aux")
    columns = []
    for terminal in ("gate", "drain"):
        _, values = read_sweep(Path(folder) / f"bank_{code}_{terminal}.txt", grid, ["i(vbank_gate)", "i(vbank_drain)"])
        columns.append(np.stack([-values["i(vbank_gate)"], -values["i(vbank_drain)"]], axis=-1))
    return np.stack(columns, axis=-1)


def update_network(nodes, delta):
    """The node voltages after the aux's admittance changes by delta, from those before it.

    The aux draws delta times its port voltages out of the ports. With Z the response to
    a unit current into each port, the ports settle at (1 + Z_pp delta)^-1 v0_p and every
    node at v0 - Z (delta v_p), which is the compensation theorem for a two-port.
    The aux's injection draws from x and the gate drive pushes into the gate through
    AUX_SHIFT_SIEMENS, so they give the port columns of Z.
    """
    grid_freq, gate = nodes["auxg"]
    _, drain = nodes["aux"]
    rows = np.arange(len(grid_freq))
    port_of = {name: (gate[name] / AUX_SHIFT_SIEMENS, -drain[name]) for name in NODES}
    updated = {}
    for drive, (freq, values) in nodes.items():
        index = np.rint((freq - AC_OFFSET) / AC_STEP).astype(int)
        if not np.all(np.isin(index, rows)) or not np.allclose(grid_freq[index], freq, rtol=0, atol=1.0):
            raise ModelError(f"the {drive} drive's frequencies are not on the grid of the aux drives")
        z = {name: np.stack([column[index] for column in port_of[name]], axis=-1) for name in NODES}
        z_ports = np.stack([z[name] for name in AUX_PORTS], axis=-2)
        change = delta[index]
        before = np.stack([values[name] for name in AUX_PORTS], axis=-1)
        ports = np.linalg.solve(np.eye(2) + z_ports @ change, before[..., None])[..., 0]
        drawn = (change @ ports[..., None])[..., 0]
        updated[drive] = (freq, {name: values[name] - np.sum(z[name] * drawn, axis=-1) for name in NODES})
    return updated


def blend(low, high, weight):
    """weight times the node voltages of low plus the rest times those of high, drive by drive.

    A network carried through the aux's admittance leaves out what the aux current moves
    besides (x, and M2's current, through Ld's resistance), which is nearly linear in that
    current. Carried from the solved codes on either side and weighted by the aux current,
    the two errors cancel to first order.
    """
    blended = {}
    for drive, (freq, values) in low.items():
        other_freq, other = high[drive]
        if not np.array_equal(freq, other_freq):
            raise ModelError(f"the {drive} drive's frequencies differ between the two carried networks")
        blended[drive] = (freq, {name: weight * values[name] + (1 - weight) * other[name] for name in values})
    return blended


def network_of(nodes, code):
    """The model's Network from node voltages: each probe at every frequency it reads."""
    needed = sorted({abs(frequency(index)) for index in FIRST + SECOND + [LOW, HIGH]})
    table = {}
    for drive, (freq, values) in nodes.items():
        for probe in PROBES:
            table[drive, probe] = (freq, _probe(values, probe, f"the {drive} drive at code {code}"))
        for f in needed if drive in DEVICES else [F1]:
            if not np.any(np.abs(freq - AC_OFFSET - f) < 1.0):
                raise ModelError(f"the {drive} drive at code {code} has no point at {f:g} Hz")

    def transfer(drive, probe, f):
        if (drive, probe) not in table:
            raise ModelError(f"no transfer from {drive} to {probe} at code {code}")
        freq, value = table[drive, probe]
        rows = np.nonzero(np.abs(freq - AC_OFFSET - f) < 1.0)[0]
        if len(rows) != 1:
            raise ModelError(f"no transfer from {drive} to {probe} at {f:g} Hz, code {code}")
        return value[rows[0]]

    return Network(transfer)


def read_state(folder, codes):
    """The operating point at every code, from the deck's sweep of the code: {code: {column: value}}."""
    path = Path(folder) / "state.txt"
    columns = read_columns(path)
    scale = next(iter(columns))
    if len(columns[scale]) != len(codes) or not np.allclose(columns[scale], codes, rtol=0, atol=1e-9):
        raise ModelError(f"{path}: its rows are codes {list(columns[scale])}, not {list(codes)}")
    for name in OP_COLUMNS:
        value = _column(columns, name, path)
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{path}: {name} holds a NaN or an infinity")
    return {code: {name: float(value[row]) for name, value in columns.items() if name != scale}
            for row, code in enumerate(codes)}


def contiguous(codes):
    """The codes as a list, which the deck's sweep of the code needs ascending in steps of one."""
    codes = [int(code) for code in codes]
    if not codes:
        raise ModelError("no codes")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise ModelError(f"the codes {codes} are not ascending in steps of one")
    return codes


def read_fit(folder, codes, coils, units, offsets, shifts, noise=True):
    """The model's inputs at every code from the fit deck's tables in folder.

    coils are the inductances by instance, units the count of M1 instances, offsets
    the gate offsets at which one M1 unit's capacitance was read and shifts the count
    of source shifts in M1's sweep. The network is solved at the ends and the sweep code,
    and carried to every other code from the solved codes on either side through the aux
    bank's change of admittance; at the check code it was solved again, and the two must
    agree. Without noise the coils were not driven.
    """
    folder = Path(folder)
    codes = contiguous(codes)
    states = read_state(folder, codes)
    gate = [states[code]["v(xdut.xcore.auxg)"] for code in codes]
    aux = [states[code][OP_CURRENTS["ld"]] - states[code][OP_CURRENTS["m1"]] - states[code][OP_CURRENTS["m2"]]
           for code in codes]
    _check_coils(states[codes[0]], coils)

    # M1 and M2 from their sweeps at one code
    middle = sweep_code(codes)
    m1 = fit_sweep([folder / f"m1_{middle}_{index}.txt" for index in range(shifts)], states[middle],
                   ("m1.vgs", "m1.vds", "m1.vsb"), OP_CURRENTS["m1"], degree=M1_DEGREE, limits=M1_LIMITS)
    m2 = fit_sweep([folder / f"m2_{middle}.txt"], states[middle], ("m2.vsg", "m2.vsd"), OP_CURRENTS["m2"],
                   shifted=True, degree=M2_DEGREE)

    gate_charge, gate_input = fit_gate_charge(folder, offsets, units)
    law, dibl = fit_aux_law(folder / f"aux_{middle}.txt", states[middle])

    # the network where the deck solved it, and at every other code through the aux's admittance
    driven = list(DRIVES) + (list(coils) if noise else [])
    solved = {code: (read_nodes(folder, code, driven), read_admittance(folder, code)) for code in network_codes(codes)}
    current = dict(zip(codes, aux))
    networks = {}
    for code in codes:
        if code in solved:
            networks[code] = network_of(solved[code][0], code)
            continue
        below, above = max(c for c in solved if c < code), min(c for c in solved if c > code)
        here = read_admittance(folder, code)
        carried = [update_network(solved[end][0], here - solved[end][1]) for end in (below, above)]
        weight = (current[above] - current[code]) / (current[above] - current[below])
        networks[code] = network_of(blend(*carried, weight), code)

    fits = []
    for position, code in enumerate(codes):
        local = fit_exponential(gate, aux, position)
        if abs(law(gate[position]) / aux[position] - 1) > 0.05:
            raise ModelError(f"the aux law gives {law(gate[position]) * 1e6:.2f} uA at code {code}, "
                             f"the operating point {aux[position] * 1e6:.2f} uA")
        devices = {"m1": m1, "m2": m2, "aux": Curve(law, gate[position], drain="x", dibl=dibl),
                   "gate": gate_charge}
        fits.append(CodeFit(code, states[code], devices, networks[code], coils if noise else {}, local, gate_input))

    check = check_code(codes)
    if check is not None:
        direct = network_of(read_nodes(folder, check, ["source", *DEVICES]), check)
        fit = fits[codes.index(check)]
        errors = network_error_db(fit, direct)
        fit.check_db = max(errors.values())
        if fit.check_db > NETWORK_CHECK_DB:
            raise ModelError(f"at code {check} the carried network misses the one solved there by "
                             + ", ".join(f"{value:.3f} dB of {name}" for name, value in errors.items()))
    return fits


def network_error_db(fit, direct):
    """How far the fit's network and a network solved directly at its code part in gain and in each sideband's IIP3."""
    carried = two_tone(fit.network, fit.devices)
    solved = two_tone(direct, fit.devices)
    return {
        "gain": abs(gain_db(fit.network) - gain_db(direct)),
        "lower IIP3": abs(carried["iip3_low_dbm"] - solved["iip3_low_dbm"]),
        "upper IIP3": abs(carried["iip3_high_dbm"] - solved["iip3_high_dbm"]),
    }


def fit_aux_law(path, state):
    """The aux's current against its gate voltage, and its DIBL factor, from the sweep of a current into its gate.

    The sweep runs at three levels of vdd_rf, which move x and with it the aux's drain.
    The law is read at the operating point's level, and the DIBL factor is
    sigma = (d ln I / d vd) / (d ln I / d vg) at the operating point's gate voltage.
    """
    columns = read_columns(path)
    gate = _column(columns, "v(xdut.xcore.auxg)", path)
    drain = _column(columns, "v(x)", path)
    supply = _column(columns, "v(vdd_rf)", path)
    current = (_column(columns, OP_CURRENTS["ld"], path) - _column(columns, OP_CURRENTS["m1"], path)
               - _column(columns, OP_CURRENTS["m2"], path))
    levels = np.unique(np.round(supply, 6))
    if len(levels) != 3:
        raise ModelError(f"{path}: the aux sweep has {len(levels)} vdd_rf levels, not three")
    if not abs(levels[1] - state["v(vdd_rf)"]) < 1e-6:
        raise ModelError(f"{path}: the aux sweep's middle level is not the operating point's vdd_rf")
    laws, drains = [], []
    for level in levels:
        rows = np.abs(supply - level) < 1e-6
        laws.append(Law(gate[rows], current[rows]))
        drains.append(float(np.mean(drain[rows])))
    law, bias = laws[1], state["v(xdut.xcore.auxg)"]
    slope = np.polyfit(drains, [float(np.log(item(bias))) for item in laws], 1)[0]
    dibl = float(slope / law._spline(bias, 1))
    if not 0 <= dibl < 0.2:
        raise ModelError(f"{path}: the aux's DIBL factor {dibl:.4f} lies outside [0, 0.2)")
    return law, dibl


def fit_gate_charge(folder, offsets, units):
    """M1's nonlinear gate charge from one unit's capacitance C(v) = Im(y11) / w at the offsets.

    With C = c0 + c1 v + c2 v^2 + c3 v^3 the charge is c0 v + c1 v^2 / 2 + c2 v^3 / 3 + c3 v^4 / 4;
    the linear part is in the network, and the count of units scales the rest.
    """
    if len(offsets) < 6:
        raise ModelError("the gate charge needs at least six offsets")
    capacitance, impedance = [], []
    for index in range(len(offsets)):
        path = Path(folder) / f"unit_{index}.txt"
        columns = read_columns(path)
        freq = np.real(_column(columns, "frequency", path))
        current = _column(columns, "i(vunit_offset)", path)
        if len(freq) != 1 or not np.iscomplexobj(current):
            raise ModelError(f"{path} is not one complex AC point")
        capacitance.append(-current[0].imag / (2 * math.pi * freq[0]))
        impedance.append(-1 / current[0])
    if not all(value > 0 for value in capacitance):
        raise ModelError("the M1 unit's gate capacitance is not positive")
    fit = fit_polynomial(("m1.vgs",), [np.asarray(offsets)], np.asarray(capacitance), [0.0], 3)
    terms = {(2,): units * fit.terms[(1,)] / 2, (3,): units * fit.terms[(2,)] / 3,
             (4,): units * fit.terms[(3,)] / 4}
    middle = int(np.argmin(np.abs(np.asarray(offsets))))
    gate = (impedance[middle].real / units, capacitance[middle] * units)
    return Charge(("m1.vgs",), 0.0, terms), gate


def fit_sweep(paths, state, controls, current_name, shifted=False, degree=DEGREE, limits=None):
    """A device's polynomial from its sweep tables, around the operating point in state.

    M1's current is read in Ls, so the current into s1 that shifts its source is
    taken off; M2's is read in Lo, less the current into y.
    """
    voltages, currents = [[] for _ in controls], []
    for path in paths:
        columns = read_columns(path)
        current = _column(columns, current_name, path)
        if shifted:
            current = current - Y_SHIFT_SIEMENS * _column(columns, "v(shift_y)", path)
        elif "m1.vsb" in controls:
            current = current - S1_SHIFT_SIEMENS * _column(columns, "v(shift_s1)", path)
        currents.append(current)
        for column, name in zip(voltages, controls):
            column.append(_probe(columns, name, path))
    center = [_probe(state, name, "the operating point") for name in controls]
    return fit_polynomial(controls, [np.concatenate(v) for v in voltages], np.concatenate(currents), center, degree,
                          limits)


def _check_coils(state, coils):
    """Coil resistances from the DC drops against w L / Q, which the noise figure assumes."""
    drops = {
        "ld": (state["v(vdd_rf)"] - state["v(x)"], state[OP_CURRENTS["ld"]]),
        "ls": (state["v(s1)"], state[OP_CURRENTS["m1"]]),
        "lo": (state["v(xdut.y)"] - state["v(xdut.ybias)"], state[OP_CURRENTS["m2"]]),
    }
    for name, (drop, current) in drops.items():
        if name not in coils:
            raise ModelError(f"no coil {name} in kayfold_analog")
        expected = 2 * math.pi * COIL_HZ * coils[name] / COIL_Q
        if not abs(drop / current - expected) <= 0.05 * expected:
            raise ModelError(f"coil {name}: {drop / current:.3f} ohm at DC against {expected:.3f} ohm "
                             f"for Q = {COIL_Q:g}")


# every code

def evaluate(fits, celsius, tone_dbm=TONE_DBM):
    """Gain, NF (where the fit drove the coils) and IIP3 at each code, the best code and the count of IIP3 maxima.

    Each code also gets the IIP3 with the aux on its local exponential (the Bessel
    products), which holds deep in weak inversion and is kept for comparison.
    """
    codes = {}
    for fit in fits:
        aux, local = fit.devices["aux"], fit.local
        result = two_tone(fit.network, fit.devices, tone_dbm)
        bessel = two_tone(fit.network, dict(fit.devices, aux=local), tone_dbm)
        gate_a, gate_b = result["first"]["aux.vgs"]
        codes[fit.code] = {
            "iip3_dbm": result["iip3_dbm"],
            "iip3_low_dbm": result["iip3_low_dbm"],
            "iip3_high_dbm": result["iip3_high_dbm"],
            "iip3_bessel_dbm": bessel["iip3_dbm"],
            "gain_db": gain_db(fit.network),
            "aux_gate_v": fit.state["v(xdut.xcore.auxg)"],
            "aux_current_ua": aux.current * 1e6,
            "aux_n_ut_mv": local.n_ut * 1e3,
            "aux_swing_n_ut": abs(gate_a) / local.n_ut,
            "aux_mean_rise": aux.mean_rise(gate_a / 2, gate_b / 2),
            "c_low": result["im3_low"] / (result["tone1"] ** 2 * np.conj(result["tone2"])),
            "c_high": result["im3_high"] / (result["tone2"] ** 2 * np.conj(result["tone1"])),
        }
        if fit.coils:
            codes[fit.code]["nf_db"] = noise_figure_db(fit.network, fit.devices, fit.coils, celsius, local.n_ut,
                                                       fit.gate)
    worse = {code: row["iip3_dbm"] for code, row in codes.items()}
    best = max(worse, key=worse.get)
    checks = [fit.check_db for fit in fits if fit.check_db is not None]
    return {"codes": codes, "best_code": best, "iip3_maxima": count_maxima(worse),
            "network_check_db": max(checks) if checks else None}
