# ----------------------------------------------------------------------------
# model.py     edge-by-edge model of the synthesizer loop
# ----------------------------------------------------------------------------
"""Time-domain plant and sampled small-signal loop of the synthesizer.

Every figure from here is a model figure.  The parameters come from a JSON
file written by the corner benches, or by hand from design values.
"""

import bisect
import json
import math
import numbers
from collections import deque
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

RATIOS = {0: 16, 1: 18, 2: 20}
BANDS  = 16
CODES  = 64

# register reset values
RESET_CONTROLS = {"pd": 1, "en": 0, "test_up": 0, "test_dn": 0, "preset": 0,
                  "band": 8, "icp": 32, "ratio": 2}

# longest step of the phase integration (s)
SUBSTEP = 1e-9

# shortest lag kept as a state of the sampled loop, as a share of Tref
LAG_FLOOR = 1e-3

# frequency grid of the sampled loop, as shares of fref
GRID_LOW    = 1e-5
GRID_POINTS = 4000


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

SCALARS = {
    "": ("fref_hz", "vdd_v", "temp_c"),
    "detector": ("reset_delay_s",),
    "filter": ("r_ohm", "c1_f", "c2_f", "preset_v", "preset_r_ohm"),
    "vco": ("control_delay_s", "control_tau_s"),
    "divider": ("delay_s",),
}
POSITIVE    = {"fref_hz", "vdd_v", "r_ohm", "c1_f", "c2_f", "preset_r_ohm"}
SIGNED      = {"temp_c", "preset_v"}
TEXTS       = ("generated", "corner", "process")
PUMP_TABLES = ("pulse_gain_a", "up_gain_a", "dn_bend_gain_a", "dn_gain_a", "offset_c",
               "up_dc_a", "dn_dc_a")


def _section(params, name):
    if not name:
        return params
    section = params.get(name)
    if not isinstance(section, dict):
        raise ModelError(f"parameter section {name!r} is missing")
    return section


def _value(section, key, where):
    if key not in section:
        raise ModelError(f"parameter {where}{key} is missing")
    return section[key]


def _scalar(section, key, where):
    value = _value(section, key, where)
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"parameter {where}{key} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {where}{key} is not finite")
    if key in POSITIVE and value <= 0:
        raise ModelError(f"parameter {where}{key} = {value:g} is not positive")
    if key not in POSITIVE | SIGNED and value < 0:
        raise ModelError(f"parameter {where}{key} = {value:g} is negative")
    return value


def _array(section, key, where, shape):
    value = _value(section, key, where)
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {where}{key} is not a numeric table") from None
    if array.shape != shape:
        raise ModelError(f"parameter {where}{key} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"parameter {where}{key} holds non-finite values")
    return array


def _axis(section, key, where, minimum):
    value = _value(section, key, where)
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ModelError(f"parameter {where}{key} is not a list")
    array = _array(section, key, where, (len(value),))
    if array.size < minimum:
        raise ModelError(f"parameter {where}{key} holds {array.size} points, needs {minimum}")
    if np.any(np.diff(array) <= 0):
        raise ModelError(f"parameter {where}{key} is not strictly ascending")
    return array


def check_params(params):
    """A checked copy of a parameter dictionary, tables as numpy arrays."""
    if not isinstance(params, dict):
        raise ModelError("parameters are not a JSON object")
    checked = {key: _value(params, key, "") for key in TEXTS}
    for key in TEXTS:
        if not isinstance(checked[key], str):
            raise ModelError(f"parameter {key} is not a string")
    for name, keys in SCALARS.items():
        section = _section(params, name)
        where = f"{name}." if name else ""
        target = checked.setdefault(name, {}) if name else checked
        for key in keys:
            target[key] = _scalar(section, key, where)

    # pump tables
    pump = _section(params, "pump")
    codes = _axis(pump, "codes", "pump.", 2)
    vctrl = _axis(pump, "vctrl_v", "pump.", 1)
    checked["pump"] = {"codes": codes, "vctrl_v": vctrl}
    for key in PUMP_TABLES:
        table = _array(pump, key, "pump.", (codes.size, vctrl.size))
        if key != "offset_c" and np.any(table < 0):
            raise ModelError(f"parameter pump.{key} holds negative currents")
        checked["pump"][key] = table
    checked["pump"]["droop_s"] = _scalar(pump, "droop_s", "pump.")
    checked["pump"]["bend_s"] = _scalar(pump, "bend_s", "pump.")
    if not checked["pump"]["bend_s"] > 0:
        raise ModelError("parameter pump.bend_s is not a positive width")

    # tuning curves and start-up
    vco = _section(params, "vco")
    tuning = _axis(vco, "vctrl_v", "vco.", 5)
    f_hz = _array(vco, "f_hz", "vco.", (BANDS, tuning.size))
    if np.any(f_hz <= 0):
        raise ModelError("parameter vco.f_hz holds frequencies that are not positive")
    if np.any(np.diff(f_hz, axis=1) < 0):
        band = int(np.flatnonzero(np.any(np.diff(f_hz, axis=1) < 0, axis=1))[0])
        raise ModelError(f"parameter vco.f_hz of band {band} falls with vctrl")
    start_t = _axis(vco, "start_t_s", "vco.", 1)
    start_ratio = _array(vco, "start_ratio", "vco.", start_t.shape)
    if np.any(start_ratio < 0) or abs(start_ratio[-1] - 1) > 1e-3:
        raise ModelError("parameter vco.start_ratio must be non-negative and end at 1")
    checked["vco"].update(vctrl_v=tuning, f_hz=f_hz, start_t_s=start_t, start_ratio=start_ratio)
    return checked


def load_params(path):
    """Checked parameters from a JSON file; ModelError if missing or unusable."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error.strerror}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not JSON: {error}") from None
    try:
        return check_params(params)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def _params(params):
    if isinstance(params, (str, Path)):
        return load_params(params)
    return check_params(params)


def _code(value, name, valid):
    try:
        whole = int(value)
    except (TypeError, ValueError):
        whole = None
    if whole is None or whole != value or whole not in valid:
        raise ModelError(f"{name} = {value!r} is not one of {min(valid)} to {max(valid)}")
    return whole


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def _linear(xs, ys, x):
    """Linear interpolation held flat outside the table."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x) - 1
    share = (x - xs[k]) / (xs[k + 1] - xs[k])
    return ys[k] + share * (ys[k + 1] - ys[k])


def _by_code(codes, table, code, floor):
    """Rows of table at code, linear through the codes and beyond them."""
    k = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
    share = (code - codes[k]) / (codes[k + 1] - codes[k])
    row = table[k] + share * (table[k + 1] - table[k])
    return np.maximum(row, 0.0) if floor else row


class PumpTable:
    """Pump figures at one code, against vctrl."""

    def __init__(self, pump, code):
        self.vctrl = [float(v) for v in pump["vctrl_v"]]
        rows = {key: _by_code(pump["codes"], pump[key], code, key != "offset_c")
                for key in PUMP_TABLES}
        self.gain = [float(x) for x in rows["pulse_gain_a"]]
        self.up_gain = [float(x) for x in rows["up_gain_a"]]
        self.bend_gain = [float(x) for x in rows["dn_bend_gain_a"]]
        self.dn_gain = [float(x) for x in rows["dn_gain_a"]]
        self.offset = [float(x) for x in rows["offset_c"]]
        self.up_dc = [float(x) for x in rows["up_dc_a"]]
        self.dn_dc = [float(x) for x in rows["dn_dc_a"]]
        self.droop = float(pump["droop_s"])
        self.bend = float(pump["bend_s"])

    def side_charge(self, up, width, v):
        """Charge (C) of the UP or DN side's excess width over the other side.

        UP: dc w + (g - dc) tau (1 - exp(-w / tau)).  DN: the bend's slope up
        to the bend width, then the same droop law from there on.
        """
        if up:
            return _droop(_linear(self.vctrl, self.up_gain, v), _linear(self.vctrl, self.up_dc, v),
                          self.droop, width)
        bend = _linear(self.vctrl, self.bend_gain, v)
        if width <= self.bend:
            return bend * width
        g, dc = _linear(self.vctrl, self.dn_gain, v), _linear(self.vctrl, self.dn_dc, v)
        return (bend * self.bend + _droop(g, dc, self.droop, width)
                - _droop(g, dc, self.droop, self.bend))

    def side_slope(self, up, width, v):
        """Slope (A) of side_charge at width."""
        if not up and width < self.bend:
            return _linear(self.vctrl, self.bend_gain, v)
        g = _linear(self.vctrl, self.up_gain if up else self.dn_gain, v)
        dc = _linear(self.vctrl, self.up_dc if up else self.dn_dc, v)
        return g if self.droop <= 0 else dc + (g - dc) * math.exp(-width / self.droop)

    def charge(self, offset, v):
        """Net charge (C) of one detector cycle with fb minus ref offset (s)."""
        return (_linear(self.vctrl, self.offset, v)
                + math.copysign(self.side_charge(offset > 0, abs(offset), v), offset))

    def lock_gain(self, v):
        """Slope (A) of the net charge at its zero, where the loop locks at v.

        Aligned pulses that leave a net charge make the loop lock with the
        other side longer by the width whose charge cancels it.
        """
        aligned = _linear(self.vctrl, self.offset, v)
        if aligned == 0:
            return 0.5 * (self.side_slope(True, 0.0, v) + self.side_slope(False, 0.0, v))
        up = aligned < 0
        high = self.bend
        while self.side_charge(up, high, v) < abs(aligned):
            high *= 2
            if high > 1e-6:
                raise ModelError(f"no offset within 1 us cancels {aligned:g} C at {v:g} V")
        width = brentq(lambda w: self.side_charge(up, w, v) - abs(aligned), 0.0, high,
                       xtol=1e-18, rtol=1e-12)
        return self.side_slope(up, width, v)

    def pulse_current(self, up, age, h, v):
        """Mean current over [age, age + h] of a pulse, UP or DN alone."""
        if h <= 0:
            current = self.side_slope(up, age, v)
        else:
            current = (self.side_charge(up, age + h, v) - self.side_charge(up, age, v)) / h
        return current if up else -current


def _droop(gain, dc, tau, width):
    """Charge (C) of a pulse of width s: dc w + (g - dc) tau (1 - exp(-w / tau)).

    tau = 0 turns the droop off and leaves the linear pump, g w.
    """
    if tau <= 0:
        return gain * width
    return dc * width - (gain - dc) * tau * math.expm1(-width / tau)


class TuningCurve:
    """Frequency of one band against vctrl: PCHIP inside, straight outside."""

    def __init__(self, vctrl, f_hz):
        shape = PchipInterpolator(vctrl, f_hz)
        self.v = [float(x) for x in vctrl]
        self.f = [float(x) for x in f_hz]
        self.slope = [float(x) for x in shape.derivative()(vctrl)]

    def __call__(self, v):
        xs, fs, ds = self.v, self.f, self.slope
        if v <= xs[0]:
            return fs[0] + ds[0] * (v - xs[0])
        if v >= xs[-1]:
            return fs[-1] + ds[-1] * (v - xs[-1])

        # cubic Hermite segment
        k = bisect.bisect_right(xs, v) - 1
        h = xs[k + 1] - xs[k]
        s = (v - xs[k]) / h
        s2, s3 = s * s, s * s * s
        return ((2 * s3 - 3 * s2 + 1) * fs[k] + (s3 - 2 * s2 + s) * h * ds[k]
                + (-2 * s3 + 3 * s2) * fs[k + 1] + (s3 - s2) * h * ds[k + 1])

    def gain(self, v):
        """Kvco (Hz/V) at v."""
        xs, fs, ds = self.v, self.f, self.slope
        if v <= xs[0]:
            return ds[0]
        if v >= xs[-1]:
            return ds[-1]
        k = bisect.bisect_right(xs, v) - 1
        h = xs[k + 1] - xs[k]
        s = (v - xs[k]) / h
        s2 = s * s
        return ((6 * s2 - 6 * s) * fs[k] / h + (3 * s2 - 4 * s + 1) * ds[k]
                + (-6 * s2 + 6 * s) * fs[k + 1] / h + (3 * s2 - 2 * s) * ds[k + 1])


def lock_voltage(params, band, target_hz):
    """vctrl (V) at which the band's tuning curve gives target_hz."""
    params = _params(params)
    band = _code(band, "band", range(BANDS))
    curve = TuningCurve(params["vco"]["vctrl_v"], params["vco"]["f_hz"][band])
    low, high = curve.v[0], curve.v[-1]
    if target_hz < curve(low) and curve.slope[0] > 0:
        low -= (curve(low) - target_hz) / curve.slope[0] * 1.01 + 1e-6
    if target_hz > curve(high) and curve.slope[-1] > 0:
        high += (target_hz - curve(high)) / curve.slope[-1] * 1.01 + 1e-6
    if not curve(low) <= target_hz <= curve(high):
        raise ModelError(f"band {band} never reaches {target_hz:g} Hz")
    return brentq(lambda v: curve(v) - target_hz, low, high, xtol=1e-12)


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

class Filter:
    """R, C1 and C2 driven by a constant current, solved exactly over a step.

    State is vctrl (on C2) and vc1 (on C1).  While preset is high, C1's node
    is driven from preset_v through preset_r_ohm.
    """

    def __init__(self, section):
        self.r = section["r_ohm"]
        self.c1 = section["c1_f"]
        self.c2 = section["c2_f"]
        self.preset_v = section["preset_v"]
        self.preset_r = section["preset_r_ohm"]
        self.total = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.total

        # modes with the preset on
        a = 1 / (self.r * self.c2)
        b = 1 / (self.r * self.c1)
        c = 1 / (self.preset_r * self.c1)
        matrix = np.array([[-a, a], [b, -(b + c)]])
        rates, vectors = np.linalg.eig(matrix)
        inverse = np.linalg.inv(vectors)
        self.rates = [float(rate) for rate in rates.real]
        self.projectors = [np.outer(vectors[:, k], inverse[k]).real.tolist() for k in range(2)]

    def step(self, v, v1, current, preset, h):
        """(vctrl, vc1) after h seconds."""
        if not preset:
            # Q = C2 v + C1 v1, dQ/dt = i
            # v - v1 settles to i tau / C2, tau = R C1 C2 / (C1 + C2)
            charge = self.c2 * v + self.c1 * v1 + current * h
            settled = current * self.tau / self.c2
            difference = settled + (v - v1 - settled) * math.exp(-h / self.tau)
            return ((charge + self.c1 * difference) / self.total,
                    (charge - self.c2 * difference) / self.total)

        # preset Thevenin source: x = x_final + exp(A h) (x0 - x_final)
        v1_final = self.preset_v + current * self.preset_r
        v_final = v1_final + current * self.r
        dv, dv1 = v - v_final, v1 - v1_final
        out, out1 = v_final, v1_final
        for rate, p in zip(self.rates, self.projectors):
            decay = math.exp(rate * h)
            out += decay * (p[0][0] * dv + p[0][1] * dv1)
            out1 += decay * (p[1][0] * dv + p[1][1] * dv1)
        return out, out1


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

class Detector:
    """Tri-state detector: the later edge plus the reset delay ends both pulses."""

    def __init__(self, reset_delay):
        self.reset_delay = reset_delay
        self.up = False
        self.dn = False
        self.reset_at = None
        self.since = None

    def hold(self):
        self.up = self.dn = False
        self.reset_at = None

    def ref(self, t):
        if not (self.up or self.dn):
            self.since = t
        self.up = True
        self._arm(t)

    def fb(self, t):
        if not (self.up or self.dn):
            self.since = t
        self.dn = True
        self._arm(t)

    def _arm(self, t):
        # end of both = later edge + reset delay
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = t + self.reset_delay

    def reset(self):
        self.up = self.dn = False
        self.reset_at = None


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class Plant:
    """Detector, pump, filter, oscillator and dividers, stepped edge by edge.

    Starts cold at t = 0 with pd high and vctrl = vc1 = 0, the other controls
    at their register reset values.  Reference rising edges fall at k / fref_hz
    (k = 1, 2, ...).  set() changes controls at plant.time, and advance()
    runs to t_stop and returns the fb rising edges and the UP and DN output
    changes in (time, t_stop].  Changes caused by set() are reported by the
    next advance() at the time of the set().
    """

    substep = SUBSTEP

    def __init__(self, params):
        params = _params(params)
        self.params = params
        self.fref = params["fref_hz"]
        self.vdd = params["vdd_v"]
        self.filter = Filter(params["filter"])
        self.detector = Detector(params["detector"]["reset_delay_s"])
        vco = params["vco"]
        self.curves = [TuningCurve(vco["vctrl_v"], row) for row in vco["f_hz"]]
        self.control_delay = vco["control_delay_s"]
        self.control_tau = vco["control_tau_s"]
        self.start_t = [float(x) for x in vco["start_t_s"]]
        self.start_ratio = [float(x) for x in vco["start_ratio"]]
        self.divider_delay = params["divider"]["delay_s"]

        self.controls = dict(RESET_CONTROLS)
        self.pump = PumpTable(params["pump"], self.controls["icp"])
        self.curve = self.curves[self.controls["band"]]

        # loop state
        self._t = 0.0
        self._v = 0.0
        self._v1 = 0.0
        self._f = self.curve(0.0)
        self._knots = deque([(0.0, 0.0, 0.0, 0.0, 0)])
        self._corners = []
        self._mode = None

        # oscillator and dividers
        self._running = False
        self._pd_fall = -math.inf
        self._phase = 0.0
        self._count = RATIOS[self.controls["ratio"]]
        self._arrivals = deque()
        self._sync_at = None

        # reference and outputs
        self._ref_origin = 0.0
        self._ref_index = 1
        self._levels = (0, 0)
        self._pending = {"up": [], "dn": []}
        self._update_mode()

    # ------------------------------------------------------------------------
    # state
    # ------------------------------------------------------------------------

    @property
    def time(self):
        return self._t

    @property
    def vctrl(self):
        return self._v

    @property
    def vc1(self):
        return self._v1

    @property
    def frequency(self):
        """Oscillator frequency now (Hz), 0 in power-down."""
        if not self._running:
            return 0.0
        return self._ratio(self._t) * self._f

    def next_ref(self):
        """Time of the next reference rising edge."""
        return self._ref_origin + self._ref_index / self.fref

    # ------------------------------------------------------------------------
    # controls
    # ------------------------------------------------------------------------

    def set(self, **controls):
        """Change controls at plant.time (pd, en, test_up, test_dn, preset, band, icp, ratio)."""
        for name, value in controls.items():
            if name not in RESET_CONTROLS:
                raise ModelError(f"unknown control {name!r}")
            if name == "band":
                value = _code(value, name, range(BANDS))
            elif name == "icp":
                value = _code(value, name, range(CODES))
            elif name == "ratio":
                value = _code(value, name, RATIOS)
            else:
                value = _code(value, name, (0, 1))
            old = self.controls[name]
            self.controls[name] = value
            if value == old:
                continue

            if name == "band":
                # The bank switches the ring's capacitors, so the frequency
                # steps at once; the control path keeps its relative lag.
                v = self._delayed(self._t - self.control_delay)
                new = self.curves[value]
                self._f *= new(v) / self.curve(v) if self.curve(v) > 0 else 1.0
                self.curve = new
            elif name == "icp":
                self.pump = PumpTable(self.params["pump"], value)
            elif name == "pd":
                self._power(not value)
            elif name == "en" and not value:
                self.detector.hold()

        self._outputs(self._pending)
        self._update_mode()

    def _power(self, on):
        self._running = on
        self._phase = 0.0
        self._count = RATIOS[self.controls["ratio"]]
        self._arrivals.clear()
        self._sync_at = None
        self._pd_fall = self._t if on else -math.inf

    def warm(self, vctrl, vc1, first_fb_time, first_ref_time=None):
        """Place the loop in a running state at t = 0.

        The oscillator is settled at vctrl (its control path has seen vctrl
        for ever), C1 is at vc1, the first fb edge arrives at first_fb_time
        and the next at N oscillator cycles after its divider edge.  The
        reference's first rising edge falls at first_ref_time, the rest a
        period apart.  Only a fresh plant can be placed.
        """
        if self._t != 0.0:
            raise ModelError("warm() needs a fresh plant at t = 0")
        for name, value in (("vctrl", vctrl), ("vc1", vc1), ("first_fb_time", first_fb_time)):
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
        self._v, self._v1 = float(vctrl), float(vc1)
        self._knots = deque([(0.0, self._v, self._v1, 0.0, self.controls["preset"])])
        self._f = self.curve(self._v)
        self.controls["pd"] = 0
        self._power(True)
        self._pd_fall = -math.inf
        if first_ref_time is not None:
            if first_ref_time < 0:
                raise ModelError("first_ref_time is negative")
            self._ref_origin = float(first_ref_time)
            self._ref_index = 0

        # divider edge of the first fb edge
        edge = first_fb_time - self.divider_delay
        if edge > 0:
            self._phase = -math.inf
            self._sync_at = edge
        else:
            self._phase = -edge * self._f
        self._arrivals.append(float(first_fb_time))
        self._update_mode()

    # ------------------------------------------------------------------------
    # stepping
    # ------------------------------------------------------------------------

    def advance(self, t_stop):
        """Run to t_stop; fb edges and UP/DN changes in (time, t_stop]."""
        if not math.isfinite(t_stop) or t_stop < self._t:
            raise ModelError(f"cannot advance from {self._t:g} s to {t_stop:g} s")
        events = {"fb": [], "up": self._pending["up"], "dn": self._pending["dn"]}
        self._pending = {"up": [], "dn": []}

        while self._t < t_stop:
            end = min(t_stop, self._t + self.substep, self.next_ref())
            if self._arrivals:
                end = min(end, self._arrivals[0])
            if self.detector.reset_at is not None:
                end = min(end, self.detector.reset_at)
            if self._sync_at is not None:
                end = min(end, self._sync_at)
            while self._corners and self._corners[0] <= self._t:
                self._corners.pop(0)
            if self._corners:
                end = min(end, self._corners[0])
            if end > self._t:
                self._step(end - self._t, end)
            elif self._sync_at is not None and self._sync_at <= end:
                self._sync_at = None
                self._phase = 0.0
            self._edges(events)
        return events

    def _ratio(self, t):
        # start-up ratio after pd falls
        age = t - self._pd_fall
        if age >= self.start_t[-1]:
            return 1.0
        return _linear(self.start_t, self.start_ratio, age)

    def _current(self, h):
        v = self._v
        c = self.controls
        pump = self.pump
        if c["test_up"] or c["test_dn"]:
            # forced: i = up_dc - dn_dc
            current = (c["test_up"] * _linear(pump.vctrl, pump.up_dc, v)
                       - c["test_dn"] * _linear(pump.vctrl, pump.dn_dc, v))
        elif self.detector.up and self.detector.dn:
            # overlap: i = offset_c / reset delay
            delay = self.detector.reset_delay
            current = _linear(pump.vctrl, pump.offset, v) / delay if delay > 0 else 0.0
        elif self.detector.up != self.detector.dn:
            # pulse: the side's charge gained over the step, over the step
            # Pulses start at the pulse gain, never the DC current, because the
            # pump's off drains have not settled early in a pulse.
            age = self._t - self.detector.since
            current = pump.pulse_current(self.detector.up, age, h, v)
        else:
            return 0.0

        # sources out of compliance at the rails
        if (current > 0 and v >= self.vdd) or (current < 0 and v <= 0):
            return 0.0
        return current

    def _delayed(self, t):
        """vctrl at time t in the recent past, from the stored steps."""
        knots = self._knots
        if t <= knots[0][0]:
            return knots[0][1]
        k = len(knots) - 1
        while knots[k][0] > t:
            k -= 1
        start, v, v1, current, preset = knots[k]
        if t == start:
            return v
        return self.filter.step(v, v1, current, preset, t - start)[0]

    def _step(self, h, end):
        t = self._t
        preset = self.controls["preset"]
        current = self._current(h)
        knots = self._knots
        knots.append((t, self._v, self._v1, current, preset))
        while len(knots) > 2 and knots[1][0] <= t - self.control_delay:
            knots.popleft()

        while True:
            arrival = self._oscillate(t, h)
            if arrival is None or arrival >= t + h - 1e-18:
                break
            # An fb edge due inside the step (divider delay shorter than the
            # step) ends the step there, so the detector sees it on time.
            h = arrival - t
            end = arrival
            current = self._current(h)
            knots[-1] = (t, self._v, self._v1, current, preset)

        self._v, self._v1 = self.filter.step(self._v, self._v1, current, preset, h)
        self._t = end
        if self._sync_at is not None and self._sync_at <= end:
            self._sync_at = None
            self._phase = 0.0

    def _oscillate(self, t, h):
        """Control path and oscillator over one step; the fb arrival it makes."""
        end = t + h

        # u(t) = f_band(vctrl(t - control_delay)), never negative
        delay = self.control_delay
        curve = self.curve
        u0 = max(curve(self._delayed(t - delay)), 0.0)
        um = max(curve(self._delayed(t + h / 2 - delay)), 0.0)
        u1 = max(curve(self._delayed(end - delay)), 0.0)

        # control lag: tau df/dt + f = u, u quadratic over the step
        # The bend is dropped on steps under a picosecond, where rounding
        # in the three samples would swamp it.
        slope = (4 * um - 3 * u0 - u1) / h
        bend = 2 * (u1 + u0 - 2 * um) / h ** 2
        if h < 1e-12:
            slope, bend = (u1 - u0) / h, 0.0
        tau = self.control_tau
        base = u0 - tau * slope + 2 * tau * tau * bend
        linear = slope - 2 * tau * bend
        transient = self._f - base if tau > 0 else 0.0

        def frequency(s):
            decay = math.exp(-s / tau) if tau > 0 else 0.0
            return base + linear * s + bend * s * s + transient * decay

        def phase(s):
            rise = -tau * math.expm1(-s / tau) if tau > 0 else 0.0
            return base * s + linear * s * s / 2 + bend * s ** 3 / 3 + transient * rise

        if not self._running:
            self._f = frequency(h)
            return None

        # phase (cycles) += start_ratio x integral of f
        ratio = self._ratio(t + h / 2)
        gained = ratio * phase(h)
        need = self._count - self._phase
        if gained < need:
            self._f = frequency(h)
            self._phase += gained
            return None

        # fb edge N cycles on, plus divider delay
        s = self._crossing(lambda s: ratio * phase(s) - need,
                           lambda s: ratio * frequency(s), h, need / gained * h)
        arrival = t + s + self.divider_delay
        if arrival < end - 1e-18:
            return arrival
        self._f = frequency(h)
        self._arrivals.append(arrival)
        self._phase += gained - self._count
        self._count = RATIOS[self.controls["ratio"]]
        return arrival

    @staticmethod
    def _crossing(excess, slope, h, guess):
        """Root of excess in [0, h], Newton kept inside a bracket."""
        low, high = 0.0, h
        s = min(max(guess, 0.0), h)
        for _ in range(60):
            value = excess(s)
            if value > 0:
                high = s
            else:
                low = s
            rate = slope(s)
            step = value / rate if rate > 0 else math.inf
            candidate = s - step
            if not low <= candidate <= high:
                candidate = (low + high) / 2
            if abs(candidate - s) < 1e-19:
                return candidate
            s = candidate
        return s

    def _edges(self, events):
        t = self._t
        detector = self.detector
        enabled = self.controls["en"]

        # end of the reset pulse
        if detector.reset_at is not None and detector.reset_at <= t:
            detector.reset()

        # fb edges through the divider delay
        while self._arrivals and self._arrivals[0] <= t:
            edge = self._arrivals.popleft()
            events["fb"].append(edge)
            if enabled:
                detector.fb(t)

        # reference edge
        if self.next_ref() <= t:
            self._ref_index += 1
            if enabled:
                detector.ref(t)

        # zero reset delay: the offset lands at once
        if detector.reset_at is not None and detector.reset_at <= t:
            offset = _linear(self.pump.vctrl, self.pump.offset, self._v)
            if not (self.controls["test_up"] or self.controls["test_dn"]):
                self._v += offset / self.filter.c2
                self._knots.append((t, self._v, self._v1, 0.0, self.controls["preset"]))
            detector.reset()

        self._outputs(events)
        self._update_mode()

    def _outputs(self, events):
        c = self.controls
        up = int(bool(c["test_up"] or (self.detector.up and not c["test_dn"])))
        dn = int(bool(c["test_dn"] or (self.detector.dn and not c["test_up"])))
        if up != self._levels[0]:
            events["up"].append((self._t, up))
        if dn != self._levels[1]:
            events["dn"].append((self._t, dn))
        self._levels = (up, dn)

    def _update_mode(self):
        # a pump or preset change reaches the oscillator one control delay later
        c = self.controls
        mode = (c["test_up"], c["test_dn"], self.detector.up, self.detector.dn, c["preset"])
        if mode != self._mode:
            self._mode = mode
            if self.control_delay > 0:
                bisect.insort(self._corners, self._t + self.control_delay)


# ----------------------------------------------------------------------------
# Phase-step response
# ----------------------------------------------------------------------------

def phase_errors(params, ratio, band, icp, vctrl, vc1, first_fb_time, first_ref_time, cycles):
    """Phase error t_fb - t_ref (s) at each of cycles reference edges.

    The loop starts as the logic hands over: oscillator settled at vctrl,
    C1 at vc1, detector enabled and clean at t = 0, preset off.  Reference
    edges fall at first_ref_time + k / fref_hz (k = 0 .. cycles - 1), and each
    is paired with its nearest fb edge.
    """
    params = _params(params)
    cycles = int(cycles)
    if cycles < 1:
        raise ModelError("cycles must be at least 1")
    plant = Plant(params)
    plant.set(band=band, icp=icp, ratio=ratio, preset=0)
    plant.warm(vctrl, vc1, first_fb_time, first_ref_time)
    plant.set(en=1)

    period = 1 / params["fref_hz"]
    ref = first_ref_time + np.arange(cycles) * period
    fb = np.array(plant.advance(ref[-1] + period / 2)["fb"])
    if fb.size == 0:
        raise ModelError("the model gave no fb edge")
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    return nearest - ref


# ----------------------------------------------------------------------------
# Sampled small-signal loop
# ----------------------------------------------------------------------------

class SampledLoop:
    """The loop linearised at lock, sampled by the detector once a period.

    The detector is an impulse sampler: the error at each reference edge puts
    the charge gain x error into C2 at once, and the continuous part (filter,
    control delay and lag, oscillator, divider and its delay) answers with
    p(t).  The impulse-invariant transform sum_k p(kT) z^-k (k >= 1, and
    p(0) = 0 because the loop falls at least as 1/s^2) is then exact.  With
    the delays D shorter than T it is
    L(z) = gain C exp(A (T - D)) (zI - exp(AT))^-1 B.
    """

    def __init__(self, gain, kvco, divide, fref, r, c1, c2, delay, tau):
        self.fref = fref
        period = 1 / fref
        if delay >= period:
            raise ModelError("control and divider delays exceed a reference period")

        # states: vctrl, vc1, lagged control voltage, phase / Kvco (V s)
        rc1, rc2 = 1 / (r * c1), 1 / (r * c2)
        lag = tau >= LAG_FLOOR * period
        size = 4 if lag else 3
        a = np.zeros((size, size))
        a[0, :2] = [-rc2, rc2]
        a[1, :2] = [rc1, -rc1]
        if lag:
            a[2, 0], a[2, 2] = 1 / tau, -1 / tau
            a[3, 2] = 1.0
        else:
            a[2, 0] = 1.0
        b = np.zeros(size)
        b[0] = 1 / c2
        c = np.zeros(size)
        c[-1] = kvco / (divide * fref)

        # The phase state is held over Kvco, so every rate times T stays
        # within a decade of one and expm keeps its accuracy.
        self.transition = expm(a * period)
        self.output = gain * c @ expm(a * (period - delay))
        self.input = b
        closed = self.transition - np.outer(b, self.output)
        self.poles = np.linalg.eigvals(closed)

    def gain(self, f_hz):
        """Open-loop gain L(exp(j 2 pi f T)) at the frequencies f_hz."""
        f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
        z = np.exp(2j * np.pi * f_hz / self.fref)
        size = self.input.size
        systems = z[:, None, None] * np.eye(size) - self.transition
        solved = np.linalg.solve(systems, np.broadcast_to(self.input, (z.size, size))[..., None])
        return solved[..., 0] @ self.output

    def closed(self, f_hz):
        loop = self.gain(f_hz)
        return loop / (1 + loop)

    def stable(self):
        return bool(np.max(np.abs(self.poles)) < 1)

    def _first_below(self, function, level):
        grid = self.fref * np.geomspace(GRID_LOW, 0.5, GRID_POINTS)
        values = np.abs(function(grid))
        index = np.flatnonzero(values < level)
        if index.size == 0 or index[0] == 0:
            raise ModelError(f"no crossing of {level:g} below fref / 2")
        k = index[0]
        return brentq(lambda f: abs(function(f)[0]) - level, grid[k - 1], grid[k], xtol=1e-6)

    def crossover(self):
        """Frequency (Hz) of the first unity crossing of the open-loop gain."""
        return self._first_below(self.gain, 1.0)

    def margin(self):
        """Phase margin (degrees) at the unity crossing."""
        angle = np.degrees(np.angle(self.gain(self.crossover())[0]))
        return (angle + 360.0) % 360.0 - 180.0

    def bandwidth(self):
        """Frequency (Hz) where the closed-loop phase transfer falls to -3 dB."""
        return self._first_below(self.closed, 1 / math.sqrt(2))


def open_loop(params, ratio, band, icp, vctrl):
    """SampledLoop at the locked vctrl with the band, code and ratio given."""
    params = _params(params)
    ratio = _code(ratio, "ratio", RATIOS)
    band = _code(band, "band", range(BANDS))
    icp = _code(icp, "icp", range(CODES))
    if not math.isfinite(vctrl):
        raise ModelError("vctrl is not finite")
    pump = PumpTable(params["pump"], icp)
    curve = TuningCurve(params["vco"]["vctrl_v"], params["vco"]["f_hz"][band])
    lpf = params["filter"]
    vco = params["vco"]
    return SampledLoop(gain=pump.lock_gain(vctrl),
                       kvco=curve.gain(vctrl),
                       divide=RATIOS[ratio],
                       fref=params["fref_hz"],
                       r=lpf["r_ohm"], c1=lpf["c1_f"], c2=lpf["c2_f"],
                       delay=vco["control_delay_s"] + params["divider"]["delay_s"],
                       tau=vco["control_tau_s"])


def sampled_loop(params, ratio, band, icp, vctrl):
    """(bandwidth_hz, phase_margin_deg) of the sampled loop locked at vctrl."""
    loop = open_loop(params, ratio, band, icp, vctrl)
    if not loop.stable():
        raise ModelError(f"the sampled loop is unstable (margin {loop.margin():.1f} deg)")
    return loop.bandwidth(), loop.margin()
