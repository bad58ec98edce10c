# ----------------------------------------------------------------------------
# pll_ctrl_bench.py     pll_ctrl closed around the loop model
# ----------------------------------------------------------------------------
import copy
import heapq
import json
import math
import os
import time
import traceback

import numpy as np
from scipy.optimize import brentq

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from txpll.logic import trim_code
from txpll.model import RATIOS, Plant, PumpTable, check_params, load_params, lock_voltage

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
PERIOD        = 20_000         # ps
FB_PULSE      = 4_000          # ps
RESET_CYCLES  = 4
FREF          = 50e6

ADDR_CONTROL, ADDR_STATUS, ADDR_BAND, ADDR_ICP, ADDR_COUNT = range(5)
OFF, POWER_UP, SEARCH, TRIM, ACQUIRE, LOCKED = range(6)
RESET_VALUES = {0: 0x0029, 1: 0x0000, 2: 0x0008, 3: 0x0020, 4: 0x0000, 5: 0, 6: 0, 7: 0}

CAL_TIMEOUT   = 1000           # cycles from acquisition to cal_fail
LOCK_LIMIT_S  = 25e-6          # cold start to lock, specification
LOCK_REGION   = (0.65, 1.05)   # V
CALIBRATION   = 2600           # cycles, cold start to lock or cal_fail
SETTLED       = 32             # cycles averaged for the locked vctrl

SWEEP_STEP    = 1.01           # target moved 1 % a point
END_HIGH_V    = 1.20           # target on band 15 here
END_LOW_V     = 0.50           # target on band 0 here
SHORT_PCT     = (0.1, 0.5, 1.0, 3.0)
TRIM_GAINS    = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5)
STATIC_ERROR  = 300e-12        # s
STATIC_CYCLES = 50_000         # 1 ms
IMPOSSIBLE    = 0.8            # band 15 top over the target


def control(pd=0, bypass=0, ratio=2, start=0, auto_recal=1):
    return pd | bypass << 1 | ratio << 2 | start << 4 | auto_recal << 5


class CaseFailure(Exception):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures


def require(condition, message, figures=None):
    if not condition:
        raise CaseFailure(message, figures)


# ----------------------------------------------------------------------------
# Parameter variants
# ----------------------------------------------------------------------------
def scaled_vco(params, scale):
    variant = copy.deepcopy(params)
    variant["vco"]["f_hz"] = [[f * scale for f in row] for row in params["vco"]["f_hz"]]
    return variant


def scaled_pump(params, gain):
    variant = copy.deepcopy(params)
    for name in ("pulse_gain_a", "up_gain_a", "dn_bend_gain_a", "dn_gain_a", "offset_c", "up_dc_a", "dn_dc_a"):
        variant["pump"][name] = [[value * gain for value in row] for row in params["pump"][name]]
    return variant


def band_frequency(params, band, vctrl):
    """Frequency of a band at vctrl, read back through the model's own curve."""
    row = params["vco"]["f_hz"][band]
    return brentq(lambda f: lock_voltage(params, band, f) - vctrl, 0.2 * min(row), 5 * max(row),
                  xtol=1.0)


def preset_frequency(params, band):
    return band_frequency(params, band, params["filter"]["preset_v"])


# ----------------------------------------------------------------------------
# Loop closed around the model
# ----------------------------------------------------------------------------
class Snapshot:
    __slots__ = ("cycle", "pd", "en", "preset", "test_up", "test_dn", "band", "icp",
                 "ratio", "bypass", "lock", "rdata", "state", "lol", "cal_fail", "vctrl")


class Loop:
    """One reference cycle a step: outputs to the plant, plant edges to the inputs."""

    def __init__(self, dut, params):
        self.dut = dut
        self.plant = Plant(params)
        self.origin = get_sim_time("ps")
        require(self.origin % PERIOD == 0, "loop not started on a reference edge")
        self.cycle = 0
        self.pending = []
        self.order = 0
        self.writes = []
        self.monitor = ADDR_STATUS
        self.address = None
        self.applied = {}
        self.bus_busy = False
        self.reset_left = RESET_CYCLES
        self.snapshot = None
        self.watchers = []
        self.fb_times = []
        self.keep_fb = False
        self.pulses = []
        self.keep_pulses = False
        self.up_rise = None
        self.dn_rise = None

    # drive one signal at an absolute time
    def _push(self, time_ps, name, value):
        self.order += 1
        heapq.heappush(self.pending, (time_ps, self.order, name, value))

    def _read(self):
        dut = self.dut
        s = Snapshot()
        s.cycle    = self.cycle
        s.pd       = int(dut.pd.value)
        s.en       = int(dut.en.value)
        s.preset   = int(dut.preset.value)
        s.test_up  = int(dut.test_up.value)
        s.test_dn  = int(dut.test_dn.value)
        s.band     = dut.band.value.to_unsigned()
        s.icp      = dut.icp.value.to_unsigned()
        s.ratio    = dut.ratio.value.to_unsigned()
        s.bypass   = int(dut.bypass.value)
        s.lock     = int(dut.lock.value)
        s.rdata    = dut.bus_rdata.value.to_unsigned()
        s.vctrl    = self.plant.vctrl
        # status fields hold their last reading while the bus is busy
        if self.address == ADDR_STATUS:
            s.state, s.cal_fail, s.lol = s.rdata >> 3 & 7, s.rdata >> 2 & 1, s.rdata >> 1 & 1
        elif self.snapshot is not None:
            s.state, s.cal_fail, s.lol = self.snapshot.state, self.snapshot.cal_fail, self.snapshot.lol
        else:
            s.state = s.cal_fail = s.lol = None
        return s

    async def start(self):
        for name in ("rst_n", "fb", "up", "dn"):
            self._push(self.origin + 1, name, 0)
        for _ in range(RESET_CYCLES + 3):
            await self.step()

    async def step(self):
        """From one rising reference edge to the next."""
        dut = self.dut
        s = self._read() if self.cycle > 0 else None

        # outputs to the plant
        if s is not None:
            controls = dict(pd=s.pd, en=s.en, test_up=s.test_up, test_dn=s.test_dn,
                            preset=s.preset, band=s.band, icp=s.icp, ratio=s.ratio)
            changed = {key: value for key, value in controls.items() if self.applied.get(key) != value}
            if changed:
                self.plant.set(**changed)
                self.applied.update(changed)
            self.snapshot = s
            for watcher in self.watchers:
                watcher(s)
        else:
            self.plant.set(pd=1, en=0, test_up=0, test_dn=0, preset=0, band=8, icp=32, ratio=2)
            self.applied = dict(pd=1, en=0, test_up=0, test_dn=0, preset=0, band=8, icp=32, ratio=2)

        # plant edges of this cycle
        start = self.origin + self.cycle * PERIOD
        end = start + PERIOD
        events = self.plant.advance((self.cycle + 1) * PERIOD * 1e-12)
        for t in events["fb"]:
            edge = self.origin + round(t * 1e12)
            self._push(edge, "fb", 1)
            self._push(edge + FB_PULSE, "fb", 0)
            if self.keep_fb:
                self.fb_times.append(t)
        for name in ("up", "dn"):
            for t, level in events[name]:
                self._push(self.origin + round(t * 1e12), name, int(level))
                if self.keep_pulses:
                    self._pulse(name, t, level)
        self._push(start + PERIOD // 2, "clk_ref", 0)

        # bus and reset, just after the edge
        if self.writes:
            address, data = self.writes.pop(0)
            self._push(start + 1, "bus", (1, address, data))
            self.bus_busy = True
        elif self.bus_busy or self.cycle == 0 or self.address != self.monitor:
            self._push(start + 1, "bus", (0, self.monitor, 0))
            self.bus_busy = False
        if self.reset_left > 0:
            self.reset_left -= 1
            if self.reset_left == 0:
                self._push(start + PERIOD // 2 + 1, "rst_n", 1)

        # walk the edges; an edge due at the start waits 1 ps to leave the read-only phase
        fresh = True
        while self.pending and self.pending[0][0] <= end:
            moment = self.pending[0][0]
            now = get_sim_time("ps")
            if moment > now:
                await Timer(moment - now, unit="ps")
            elif fresh:
                await Timer(1, unit="ps")
            fresh = False
            if moment == end:
                dut.clk_ref.value = 1
            while self.pending and self.pending[0][0] == moment:
                _, _, name, value = heapq.heappop(self.pending)
                self._drive(name, value)
        now = get_sim_time("ps")
        if end > now:
            await Timer(end - now, unit="ps")
            dut.clk_ref.value = 1
        await ReadOnly()
        self.cycle += 1

    def _drive(self, name, value):
        dut = self.dut
        if name == "bus":
            write, address, data = value
            self.address = address
            dut.bus_write.value = write
            dut.bus_addr.value = address
            dut.bus_wdata.value = data
        else:
            getattr(dut, name).value = value

    def _pulse(self, name, t, level):
        if name == "up":
            if level:
                self.up_rise = t
            elif self.up_rise is not None:
                self.pulses.append(("up", self.up_rise, t))
                self.up_rise = None
        else:
            if level:
                self.dn_rise = t
            elif self.dn_rise is not None:
                self.pulses.append(("dn", self.dn_rise, t))
                self.dn_rise = None

    # ------------------------------------------------------------------------
    # case helpers
    # ------------------------------------------------------------------------
    def write(self, address, data):
        self.writes.append((address, data))

    async def flush(self):
        while self.writes:
            await self.step()
        await self.step()
        await self.step()

    async def read(self, address):
        await self.flush()
        saved = self.monitor
        self.monitor = address
        await self.step()
        await self.step()
        value = self.snapshot.rdata
        self.monitor = saved
        await self.step()
        return value

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self.snapshot):
                return True
        return False


async def new_loop(dut, params):
    loop = Loop(dut, params)
    await loop.start()
    return loop


class Recorder:
    """Cycle numbers of output changes during a run."""

    def __init__(self, loop):
        self.loop = loop
        self.previous = None
        self.rises = {}
        self.falls = {}
        self.states = []
        loop.watchers.append(self)

    def __call__(self, s):
        for name in ("pd", "en", "lock", "lol", "cal_fail", "test_up", "test_dn", "preset"):
            value = getattr(s, name)
            if value is None:
                continue
            before = getattr(self.previous, name) if self.previous is not None else None
            if before is not None and value != before:
                (self.rises if value else self.falls).setdefault(name, []).append(s.cycle)
            elif before is None and value:
                self.rises.setdefault(name, []).append(s.cycle)
        if s.state is not None and (not self.states or self.states[-1][1] != s.state):
            self.states.append((s.cycle, s.state))
        self.previous = s

    def first(self, kind, name):
        cycles = (self.rises if kind == "rise" else self.falls).get(name, [])
        return cycles[0] if cycles else None


async def calibrate(loop, ratio_code, auto_recal=1, limit=CALIBRATION):
    """Cold start from pd released to lock; figures of the start."""
    recorder = Recorder(loop)
    loop.write(ADDR_CONTROL, control(pd=0, ratio=ratio_code, auto_recal=auto_recal))
    locked = await loop.run(limit, until=lambda s: s.lock and recorder.first("fall", "pd") is not None)
    figures = {"locked": bool(locked), "lock_time_s": None, "band": loop.snapshot.band,
               "icp": loop.snapshot.icp, "vctrl": loop.plant.vctrl,
               "cal_fail": bool(loop.snapshot.cal_fail)}
    released = recorder.first("fall", "pd")
    if locked:
        lock_cycle = loop.snapshot.cycle
        figures["lock_time_s"] = (lock_cycle - released) * PERIOD * 1e-12
        samples = []
        loop.watchers.append(lambda s: samples.append(s.vctrl))
        await loop.run(SETTLED)
        loop.watchers.pop()
        figures["vctrl"] = float(np.mean(samples))
        figures["cal_fail"] = bool(loop.snapshot.cal_fail)
    loop.watchers.remove(recorder)
    return figures, recorder


class Trace:
    """Every cycle's controls, status and plant state, for the cold-start figure."""

    NAMES = ("cycle", "pd", "en", "preset", "test_up", "test_dn", "band", "icp", "lock",
             "state", "vctrl", "vc1", "frequency")

    def __init__(self, loop):
        self.loop = loop
        self.rows = []
        loop.watchers.append(self)

    def __call__(self, s):
        plant = self.loop.plant
        state = s.state if s.state is not None else -1
        self.rows.append((s.cycle, s.pd, s.en, s.preset, s.test_up, s.test_dn, s.band, s.icp,
                          s.lock, state, plant.vctrl, plant.vc1, plant.frequency))

    def save(self, path):
        columns = np.array(self.rows, dtype=float).T
        np.savez(path, period_s=PERIOD * 1e-12,
                 **{name: column for name, column in zip(self.NAMES, columns)})


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
async def case_cold_start(dut, corners, ratio_code):
    params = corners["tt"]
    loop = await new_loop(dut, params)
    trace = Trace(loop) if os.environ.get("LOGIC_TRACE") else None
    figures, _ = await calibrate(loop, ratio_code)
    if trace is not None:
        trace.save(os.environ["LOGIC_TRACE"])
    note = (f"N {RATIOS[ratio_code]} band {figures['band']} icp {figures['icp']} "
            f"vctrl {figures['vctrl']:.3f} V")
    require(figures["locked"], f"no lock, {note}", figures)
    note += f" lock {figures['lock_time_s'] * 1e6:.2f} us"
    require(figures["lock_time_s"] <= LOCK_LIMIT_S, f"lock too late, {note}", figures)
    require(not figures["cal_fail"], f"cal_fail set, {note}", figures)
    require(LOCK_REGION[0] <= figures["vctrl"] <= LOCK_REGION[1], f"vctrl outside lock region, {note}",
            figures)
    return note, figures


async def case_band_sweep(dut, corners, corner):
    params = corners[corner]
    target = RATIOS[2] * FREF
    presets = [preset_frequency(params, band) for band in range(16)]
    base = int(np.clip(np.searchsorted(presets, target) - 1, 0, 13))
    steps = math.ceil(math.log(presets[base + 2] / presets[base]) / math.log(SWEEP_STEP))
    misses = []
    worst = [9.0, 0.0]
    for step in range(steps + 1):
        scale = target / presets[base] / SWEEP_STEP ** step
        loop = await new_loop(dut, scaled_vco(params, scale))
        figures, _ = await calibrate(loop, 2)
        worst = [min(worst[0], figures["vctrl"]), max(worst[1], figures["vctrl"])]
        if not (figures["locked"] and not figures["cal_fail"]
                and LOCK_REGION[0] <= figures["vctrl"] <= LOCK_REGION[1]):
            misses.append(f"{step}%: locked {figures['locked']} cal_fail {figures['cal_fail']} "
                          f"band {figures['band']} vctrl {figures['vctrl']:.3f}")
    note = (f"{steps + 1} points from band {base} to {base + 2}, "
            f"vctrl {worst[0]:.3f} to {worst[1]:.3f} V")
    require(not misses, f"{note}; " + "; ".join(misses))
    return note, None


async def case_end_band(dut, corners, corner, end):
    params = corners[corner]
    target = RATIOS[2] * FREF
    band, vctrl = (15, END_HIGH_V) if end == "high" else (0, END_LOW_V)
    scale = target / band_frequency(params, band, vctrl)
    loop = await new_loop(dut, scaled_vco(params, scale))
    figures, _ = await calibrate(loop, 2)
    note = (f"target at band {band} {vctrl} V: locked {figures['locked']} band {figures['band']} "
            f"vctrl {figures['vctrl']:.3f} V cal_fail {figures['cal_fail']}")
    require(figures["locked"] and not figures["cal_fail"] and figures["band"] == band, note)
    return note, None


async def case_trim(dut, corners, gain):
    params = scaled_pump(corners["tt"], gain)
    target = int(dut.TRIM_TARGET.value)
    offset = int(dut.TRIM_OFFSET.value)
    loop = await new_loop(dut, params)
    loop.monitor = ADDR_COUNT
    loop.keep_fb = True
    counts = {}
    spans = {}

    def watch(s):
        for name in ("test_up", "test_dn"):
            if getattr(s, name) and name not in spans:
                spans[name] = [s.cycle, None]
            if not getattr(s, name) and name in spans and spans[name][1] is None:
                spans[name][1] = s.cycle
                counts[name] = s.rdata

    loop.watchers.append(watch)
    loop.write(ADDR_CONTROL, control(pd=0, ratio=2))
    await loop.run(CALIBRATION, until=lambda s: s.en)
    require(len(counts) == 2, f"trim windows not seen ({spans})")

    # fb rate over the last window length of each forced span
    rates = {}
    for name, (first, last) in spans.items():
        low, high = (last - 192) * PERIOD * 1e-12, (last - 1) * PERIOD * 1e-12
        edges = [t for t in loop.fb_times if low <= t <= high]
        require(len(edges) > 10, f"too few fb edges while {name}")
        rates[name] = (len(edges) - 1) / (edges[-1] - edges[0])
    ideal = 192 * (rates["test_up"] - rates["test_dn"]) / FREF
    difference = counts["test_up"] - counts["test_dn"]
    expected = trim_code(difference, target, offset)
    code = loop.snapshot.icp
    note = (f"gain {gain}: counts {counts['test_up']} and {counts['test_dn']}, difference {difference} "
            f"(rate {ideal:.2f}), code {code}, arithmetic {expected}")
    require(abs(difference - ideal) <= 2, f"count off by more than 2, {note}")
    require(code == expected, f"code not where the arithmetic says, {note}")
    return note, None


async def case_short(dut, corners, short_pct):
    params = corners["tt"]
    target = RATIOS[2] * FREF
    top = band_frequency(params, 15, params["vdd_v"])
    loop = await new_loop(dut, scaled_vco(params, target * (1 - short_pct / 100) / top))
    recorder = Recorder(loop)
    slip = math.ceil(100 / short_pct) + 32 + 4
    loop.write(ADDR_CONTROL, control(pd=0, ratio=2, auto_recal=1))
    run = int(dut.PD_HOLD_CYCLES.value) + 900 + CAL_TIMEOUT + max(3 * slip, 1000)
    await loop.run(run)

    # an open claim runs on until its bound
    claims = recorder.rises.get("lock", [])
    losses = recorder.rises.get("lol", [])
    if claims and (not losses or losses[-1] < claims[-1]):
        await loop.run(slip + 4, until=lambda s: not s.lock)
        claims = recorder.rises.get("lock", [])
        losses = recorder.rises.get("lol", [])
    misses = []
    if claims:
        misses.append(f"lock claimed {len(claims)} times on a loop that cannot lock")
    held = []
    for claim in claims:
        later = [loss for loss in recorder.rises.get("lol", []) + recorder.falls.get("lock", [])
                 if loss >= claim]
        held.append(min(later) - claim if later else loop.cycle - claim)
        if held[-1] > slip:
            misses.append(f"lock at {claim} held past one slip ({slip} cycles)")
    restarts = 0
    for index, (cycle, state) in enumerate(recorder.states):
        if state == LOCKED and index + 1 < len(recorder.states):
            following = recorder.states[index + 1]
            if following[1] == SEARCH:
                restarts += 1
            else:
                misses.append(f"state {following[1]} after lock lost at {following[0]}")
    if loop.snapshot.lock:
        misses.append("lock held at the end")
    if not claims and not loop.snapshot.cal_fail:
        misses.append("neither lock nor cal_fail")
    note = (f"band 15 {short_pct}% short: {len(claims)} lock claims held at most {max(held, default=0)} "
            f"of {slip} cycles, {restarts} restarts, "
            f"cal_fail {loop.snapshot.cal_fail}, {loop.cycle} cycles")
    require(not misses, f"{note}; " + "; ".join(misses))
    return note, None


async def case_static_error(dut, corners):
    # aligned charge that the DN side cancels STATIC_ERROR after aligned edges
    params = copy.deepcopy(corners["tt"])
    pump = params["pump"]
    checked = check_params(params)["pump"]
    pump["offset_c"] = [[PumpTable(checked, code).side_charge(False, STATIC_ERROR, v) for v in pump["vctrl_v"]]
                        for code in pump["codes"]]
    loop = await new_loop(dut, params)
    figures, recorder = await calibrate(loop, 2)
    require(figures["locked"], "no lock with the offset")
    lost = []
    loop.watchers.append(lambda s: (s.lol or not s.lock) and lost.append(s.cycle))
    await loop.run(STATIC_CYCLES - 200, until=lambda s: bool(lost))
    loop.keep_pulses = True
    await loop.run(200, until=lambda s: bool(lost))
    widths = {"up": [], "dn": []}
    for name, rise, fall in loop.pulses:
        widths[name].append(fall - rise)
    error = (np.mean(widths["dn"]) - np.mean(widths["up"])) if widths["up"] and widths["dn"] else float("nan")
    note = (f"static phase error {error * 1e12:.0f} ps, {loop.cycle * PERIOD * 1e-6:.0f} us run, "
            f"lol {'at cycle ' + str(lost[0]) if lost else 'never set'}")
    require(not lost, note)
    require(abs(abs(error) - STATIC_ERROR) <= 0.1 * STATIC_ERROR, f"offset not made, {note}")
    return note, None


async def case_registers(dut, corners):
    loop = await new_loop(dut, corners["tt"])
    misses = []
    checks = []

    def expect(what, value, wanted):
        checks.append(what)
        if value != wanted:
            misses.append(f"{what} {value:#06x} not {wanted:#06x}")

    for address, value in RESET_VALUES.items():
        expect(f"reset {address:#x}", await loop.read(address), value)

    loop.write(ADDR_BAND, 0x15)
    loop.write(ADDR_ICP, 0x45)
    expect("band write", await loop.read(ADDR_BAND), 0x15)
    expect("icp write", await loop.read(ADDR_ICP), 0x45)
    expect("band output", loop.snapshot.band, 5)
    expect("icp output", loop.snapshot.icp, 5)
    loop.write(ADDR_BAND, 0x08)
    loop.write(ADDR_ICP, 0x20)
    expect("band restore", await loop.read(ADDR_BAND), 0x08)
    expect("icp restore", await loop.read(ADDR_ICP), 0x20)

    loop.write(ADDR_STATUS, 0xFFFF)
    loop.write(ADDR_COUNT, 0xFFFF)
    expect("status after write", await loop.read(ADDR_STATUS), 0x0000)
    expect("count after write", await loop.read(ADDR_COUNT), 0x0000)

    value = control(pd=1, bypass=1, ratio=1, auto_recal=0)
    loop.write(ADDR_CONTROL, value)
    expect("control write", await loop.read(ADDR_CONTROL), value)
    expect("bypass output", loop.snapshot.bypass, 1)
    expect("ratio output", loop.snapshot.ratio, 1)
    loop.write(ADDR_CONTROL, control(pd=1, bypass=0, ratio=3, auto_recal=1))
    expect("ratio 3 refused", await loop.read(ADDR_CONTROL), value)
    expect("ratio output after 3", loop.snapshot.ratio, 1)
    loop.write(ADDR_CONTROL, control(pd=1, ratio=2, start=1))
    expect("start reads 0", await loop.read(ADDR_CONTROL), control(pd=1, ratio=2))
    expect("pd output", loop.snapshot.pd, 1)
    note = f"{len(checks)} checks, {len(RESET_VALUES)} of them reset values"
    require(not misses, "; ".join(misses))
    return note, None


async def case_power_down(dut, corners):
    loop = await new_loop(dut, corners["tt"])
    figures, _ = await calibrate(loop, 2)
    require(figures["locked"], "no first lock")

    # bypass alone leaves the loop locked
    loop.write(ADDR_CONTROL, control(pd=0, bypass=1, ratio=2))
    await loop.flush()
    require(loop.snapshot.bypass == 1 and loop.snapshot.lock, "bypass broke lock")
    await loop.run(100)
    require(loop.snapshot.lock, "lock lost with bypass set")

    # a one-cycle power-down request is stretched
    loop.write(ADDR_CONTROL, control(pd=1, bypass=0, ratio=2))
    loop.write(ADDR_CONTROL, control(pd=0, bypass=0, ratio=2))
    figures, recorder = await calibrate(loop, 2)
    risen = recorder.first("rise", "pd")
    fallen = recorder.first("fall", "pd")
    require(risen is not None and fallen is not None, "no power-down seen")
    held = fallen - risen
    note = f"pd held {held} cycles for a 1-cycle request"
    require(held >= int(dut.PD_HOLD_CYCLES.value), f"pd held too short, {note}")
    require(figures["locked"], f"no relock after power-down, {note}")
    note += f", relock {figures['lock_time_s'] * 1e6:.2f} us after release"
    require(figures["lock_time_s"] <= LOCK_LIMIT_S, f"relock too late, {note}")
    return note, None


async def case_ratio_write(dut, corners):
    loop = await new_loop(dut, corners["tt"])
    figures, _ = await calibrate(loop, 2, auto_recal=0)
    require(figures["locked"], "no first lock")
    notes = []
    for ratio_code, auto_recal in ((1, 0), (0, 1)):
        recorder = Recorder(loop)
        loop.write(ADDR_CONTROL, control(pd=0, ratio=ratio_code, auto_recal=auto_recal))
        await loop.run(6)
        require(not loop.snapshot.lock, f"lock kept after ratio {ratio_code} write")
        states = [state for _, state in recorder.states]
        require(SEARCH in states, f"search not restarted for ratio {ratio_code} (states {states})")
        relocked = await loop.run(CALIBRATION, until=lambda s: s.lock)
        require(relocked, f"no relock at ratio {ratio_code}")
        require(not loop.snapshot.lol, "lol set by a ratio write")
        notes.append(f"N {RATIOS[ratio_code]} auto_recal {auto_recal} band {loop.snapshot.band}")
        loop.watchers.remove(recorder)

    # the same ratio written again is no restart
    recorder = Recorder(loop)
    loop.write(ADDR_CONTROL, control(pd=0, bypass=1, ratio=0))
    await loop.run(100)
    states = [state for _, state in recorder.states]
    require(states == [LOCKED] and loop.snapshot.lock, f"restart on a write of the same ratio ({states})")
    return ", ".join(notes), None


async def case_overrides(dut, corners):
    loop = await new_loop(dut, corners["tt"])
    figures, _ = await calibrate(loop, 2, auto_recal=0)
    require(figures["locked"], "no first lock")
    band, code = figures["band"], figures["icp"]

    async def restart(expect_states, forced_band, forced_code):
        recorder = Recorder(loop)
        seen = {"test": 0, "band": set(), "icp": set()}

        def watch(s):
            seen["test"] |= s.test_up | s.test_dn
            seen["band"].add(s.band)
            seen["icp"].add(s.icp)

        await loop.flush()
        loop.watchers.append(watch)
        loop.write(ADDR_CONTROL, control(pd=0, ratio=2, start=1, auto_recal=0))
        relocked = await loop.run(CALIBRATION, until=lambda s: s.lock and recorder.first("fall", "lock"))
        loop.watchers.remove(watch)
        loop.watchers.remove(recorder)
        states = [state for _, state in recorder.states]
        require(relocked, f"no lock after start with states {states}")
        require(states[1:] == expect_states, f"states {states[1:]}, not {expect_states}")
        if forced_band is not None:
            require(seen["band"] == {forced_band}, f"band moved to {seen['band']}")
        if forced_code is not None:
            require(seen["icp"] == {forced_code} and not seen["test"], f"trim ran with icp override")

    loop.write(ADDR_BAND, 0x10 | band)
    loop.write(ADDR_ICP, 0x40 | code)
    await restart([ACQUIRE, LOCKED], band, code)
    loop.write(ADDR_ICP, code)
    await restart([TRIM, ACQUIRE, LOCKED], band, None)
    loop.write(ADDR_BAND, band)
    loop.write(ADDR_ICP, 0x40 | code)
    await restart([SEARCH, ACQUIRE, LOCKED], None, code)
    loop.write(ADDR_ICP, code)

    # lol is sticky through a relock without auto_recal
    jump = band + 3 if band < 12 else band - 3
    recorder = Recorder(loop)
    loop.write(ADDR_BAND, 0x10 | jump)
    await loop.run(400, until=lambda s: s.lol)
    require(loop.snapshot.lol, "no lol after a band jump")
    loop.write(ADDR_BAND, 0x10 | band)
    relocked = await loop.run(CALIBRATION, until=lambda s: s.lock)
    states = [state for _, state in recorder.states]
    require(SEARCH not in states, f"search restarted without auto_recal ({states})")
    require(relocked, "no relock on the old band")
    require(loop.snapshot.lol, "lol cleared by the relock")
    loop.write(ADDR_CONTROL, control(pd=0, ratio=2, start=1, auto_recal=0))
    await loop.run(8)
    require(not loop.snapshot.lol, "lol not cleared by start")
    return f"band {band} icp {code}: both, band only, icp only; lol sticky", None


async def case_impossible(dut, corners):
    params = corners["tt"]
    target = RATIOS[2] * FREF
    top = band_frequency(params, 15, params["vdd_v"])
    loop = await new_loop(dut, scaled_vco(params, IMPOSSIBLE * target / top))
    recorder = Recorder(loop)
    loop.write(ADDR_CONTROL, control(pd=0, ratio=2, auto_recal=1))
    await loop.run(int(dut.PD_HOLD_CYCLES.value) + 900 + CAL_TIMEOUT + 600)
    acquired = recorder.first("rise", "en")
    failed = recorder.first("rise", "cal_fail")
    note = (f"band 15 top at {IMPOSSIBLE} of target: band {loop.snapshot.band}, "
            f"cal_fail after {None if failed is None else failed - acquired} cycles, "
            f"lock claims {len(recorder.rises.get('lock', []))}")
    require(failed is not None, note)
    require(CAL_TIMEOUT <= failed - acquired <= CAL_TIMEOUT + 4, f"cal_fail time, {note}")
    require(not recorder.rises.get("lock"), note)
    require(loop.snapshot.band == 15, note)
    return note, None


# ----------------------------------------------------------------------------
# Case table
# ----------------------------------------------------------------------------
def case_table():
    table = {}
    for code in RATIOS:
        table[f"cold_start_{code}"] = (case_cold_start, ("tt",), (code,))
    for corner in ("tt", "ss", "ff"):
        table[f"band_sweep_{corner}"] = (case_band_sweep, (corner,), (corner,))
        table[f"end_band_high_{corner}"] = (case_end_band, (corner,), (corner, "high"))
        table[f"end_band_low_{corner}"] = (case_end_band, (corner,), (corner, "low"))
    for gain in TRIM_GAINS:
        table[f"trim_gain_{gain}"] = (case_trim, ("tt",), (gain,))
    for short in SHORT_PCT:
        table[f"short_{short}pct"] = (case_short, ("tt",), (short,))
    table["static_error_300ps"] = (case_static_error, ("tt",), ())
    table["registers"] = (case_registers, ("tt",), ())
    table["power_down"] = (case_power_down, ("tt",), ())
    table["ratio_write_locked"] = (case_ratio_write, ("tt",), ())
    table["overrides"] = (case_overrides, ("tt",), ())
    table["cal_impossible"] = (case_impossible, ("tt",), ())
    return table


@cocotb.test()
async def bench(dut):
    names = [name for name in os.environ["LOGIC_CASES"].split(",") if name]
    paths = json.loads(os.environ["LOGIC_PARAMS"])
    table = case_table()
    results = {}

    dut.clk_ref.value = 1
    dut.rst_n.value = 0
    for name in ("fb", "up", "dn", "bus_write"):
        getattr(dut, name).value = 0
    dut.bus_addr.value = ADDR_STATUS
    dut.bus_wdata.value = 0

    for name in names:
        started = time.process_time()
        result = {"passed": False, "note": "", "figures": None}
        try:
            if name not in table:
                raise CaseFailure("no such case")
            function, needed, arguments = table[name]
            corners = {}
            for corner in needed:
                if corner not in paths or not os.path.isfile(paths[corner]):
                    raise CaseFailure(f"no parameter file for {corner}")
                corners[corner] = load_params(paths[corner])
            note, figures = await function(dut, corners, *arguments)
            result.update(passed=True, note=note, figures=figures)
        except CaseFailure as error:
            result["note"] = str(error)
            result["figures"] = error.figures
        except Exception as error:
            result["note"] = f"crashed: {error!r}"
            dut._log.error(traceback.format_exc())
        result["seconds"] = time.process_time() - started
        results[name] = result
        dut._log.info("%s %s %s", name, "pass" if result["passed"] else "FAIL", result["note"])

        # next case from a rising edge
        now = get_sim_time("ps")
        if now % PERIOD:
            await Timer(PERIOD - now % PERIOD, unit="ps")
            dut.clk_ref.value = 1
            await ReadOnly()

    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1, default=float)
