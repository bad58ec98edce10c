# ----------------------------------------------------------------------------
# test_pfdcp.py   pump deck, wrappers and readings of the pfdcp bench
# ----------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from txpll import characterise
from txpll.benches import nearest_band, pfdcp
from txpll.spice import SimulationError

VDD = 1.8
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w.])", re.I)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def deck(name):
    return (pfdcp.DECKS / name).read_text()


def control(name):
    text = deck(name)
    return text[text.index(".control"):]


def value(text):
    """A SPICE number, suffix included."""
    match = NUMBER.fullmatch(text.strip())
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def evaluate(text, values):
    """.param and .csparam values of a deck, in order, after the given ones."""
    values = dict(values)
    names = {"floor": math.floor, **values}
    for line in text.replace("\n+", " ").splitlines():
        if not line.startswith((".param ", ".csparam ")):
            continue
        for name, expression in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            if expression.startswith("{"):
                python = NUMBER.sub(lambda m: repr(value(m.group(0))), expression[1:-1])
                values[name] = names[name] = eval(python, {"__builtins__": {}}, names)
            else:
                values[name] = names[name] = value(expression)
    return values


def pump_values():
    low, high = pfdcp.OFFSETS
    gain_low, gain_high = pfdcp.GAIN_OFFSETS
    return evaluate(deck("pump.spice"), {"vdd": VDD, "icp": 19, "offset_low": low, "offset_high": high,
                                         "gain_low": gain_low, "gain_high": gain_high})


# ----------------------------------------------------------------------------
# Wrappers
# ----------------------------------------------------------------------------

def test_session_wrapper(run_folder):
    text = pfdcp.session_text("pfdcp code 19 at tt", 19, [0.48, 0.65], (16, 48), search=True)
    lines = text.splitlines()
    assert lines[0] == "* pfdcp code 19 at tt"
    assert lines[1:3] == [f".include {run_folder / 'header.spice'}", f".include {run_folder / 'cells.spice'}"]
    assert lines[3] == (".param icp=19 offset_low=-4e-11 offset_high=4e-11 gain_low=-1.2e-10 "
                        "gain_high=-4e-11")
    assert lines[4] == (".csparam count=2 point0=0.48 point1=0.65 slope_span=0 impedance_point=0.85 gains=2 "
                        "gain_point=0.85 gain_code0=16 gain_code1=48 search=1 search_point=0.85 "
                        "search_target=1e+09 probe_span=0.05 oscillator_settle=3e-09 "
                        "oscillator_stop=6e-09 search_stop=9e-09")
    assert lines[5:] == [f".include {pfdcp.DECKS / 'pump.spice'}", ".end"]


def test_oscillator_wrapper(run_folder):
    text = pfdcp.oscillator_text("pfdcp oscillator at tt")
    assert text.startswith("* pfdcp oscillator at tt\n")
    assert f".include {run_folder / 'header.spice'}\n.include {run_folder / 'cells.spice'}\n" in text
    assert f".param band=0\n.include {pfdcp.DECKS / 'kvco.spice'}\n.end\n" in text


def test_every_csparam_is_set(run_folder):
    # every $& name of the control script is a .csparam of the deck or the wrapper
    text = pfdcp.session_text("t", 19, [0.85], pfdcp.GAIN_CODES, search=True)
    given = set(re.findall(r"(\w+)=", text.splitlines()[4]))
    given |= set(re.findall(r"(\w+)=", " ".join(re.findall(r"^\.csparam (.*)$", deck("pump.spice"), re.M))))
    made = set(re.findall(r"^\s*let (\w+)", control("pump.spice"), re.M))
    used = set(re.findall(r"\$&(\w+)", control("pump.spice")))
    assert used - made <= given
    assert {"search_target", "probe_span", "gain_point", "impedance_point"} <= used


def fake_run(monkeypatch, log):
    texts = []

    def run(name, text, allowed=()):
        texts.append((name, text))
        return log

    monkeypatch.setattr(pfdcp.spice, "run", run)
    return texts


def test_static_phase_errors(run_folder, monkeypatch):
    log = PAUSE.format(message="pause requested") * 2 + "zero = -1.5e-11\nzero = 2.25e-10\n"
    texts = fake_run(monkeypatch, log)
    (run_folder / "pfdcp_current1.txt").write_text("0 0\n")
    assert pfdcp.static_phase_errors(20, [0.82, 0.9], "loop_pfdcp") == [-1.5e-11, 2.25e-10]
    assert not list(run_folder.glob("pfdcp_current*"))
    name, text = texts[0]
    assert name == "loop_pfdcp"
    assert ".param icp=20 " in text and " count=2 point0=0.82 point1=0.9 " in text
    assert " gains=0 " in text and " search=0 " in text
    assert not (run_folder / pfdcp.OSCILLATOR_FILE).exists()


def test_lock_points_with_slopes(run_folder, monkeypatch):
    log = (PAUSE.format(message="pause requested") * 3
           + "zero = -9.5e-11\nslope = 7.8e-05\nzero = 2.5e-11\nslope = 1.04e-04\n")
    texts = fake_run(monkeypatch, log)
    assert pfdcp.lock_points(22, [0.7, 0.9], "loop_pfdcp", 20e-12) == [(-9.5e-11, 7.8e-05),
                                                                       (2.5e-11, 1.04e-04)]
    assert " slope_span=2e-11 " in texts[0][1]


@pytest.mark.parametrize("tail", [
    "zero = -9.5e-11\nslope = 7.8e-05\nzero = 2.5e-11\n",                     # one slope short
    "zero = -9.5e-11\nslope = 7.8e-05\nzero = 2.5e-11\nslope = -1e-05\n",    # falling charge
])
def test_lock_points_reject(run_folder, monkeypatch, tail):
    fake_run(monkeypatch, PAUSE.format(message="pause requested") * 3 + tail)
    with pytest.raises(SimulationError):
        pfdcp.lock_points(22, [0.7, 0.9], "loop_pfdcp", 20e-12)


def test_slope_cycles_straddle_the_zero():
    # the two slope cycles sit slope_span either side of the zero, read at the detector
    script = control("pump.spice")
    block = script[script.index("if $&slope_span > 0\n    delete all\n    let edge4"):]
    assert "let edge4 = $&first_edge + 4 * $&period + zero - $&slope_span - ($skew)" in block
    assert "let edge5 = $&first_edge + 5 * $&period + zero + $&slope_span - ($skew)" in block
    assert "q_{$index}_4 integ i(Vhold) from=$&window4 to=$&window5" in block
    assert "q_{$index}_5 integ i(Vhold) from=$&window5 to=$&window6" in block
    assert ("let slope = (q_{$index}_5 - q_{$index}_4) / ((fb_{$index}_5 - ref_{$index}_5) "
            "- (fb_{$index}_4 - ref_{$index}_4))") in block
    assert block.index("print slope") < block.index("wrdata pfdcp_current")


def test_lock_points_need_the_third_pause(run_folder, monkeypatch):
    fake_run(monkeypatch, PAUSE.format(message="pause requested") * 2
             + "zero = -9.5e-11\nslope = 7.8e-05\nzero = 2.5e-11\nslope = 1.04e-04\n")
    with pytest.raises(SimulationError):
        pfdcp.lock_points(22, [0.7, 0.9], "loop_pfdcp", 20e-12)


def test_static_phase_errors_rejects(run_folder, monkeypatch):
    fake_run(monkeypatch, PAUSE.format(message="pause requested") * 2 + "zero = -1.5e-11\n")
    with pytest.raises(SimulationError):
        pfdcp.static_phase_errors(20, [0.82, 0.9])
    with pytest.raises(SimulationError):
        pfdcp.static_phase_errors(20, [])


# ----------------------------------------------------------------------------
# Pump deck
# ----------------------------------------------------------------------------

def test_windows_and_pause():
    # a window a cycle from the middle of the one before, the first from the
    # start; each pause after a cycle's window, before the next edge can move
    values = pump_values()
    period, first = pfdcp.PERIOD, pfdcp.FIRST_EDGE
    assert values["period"] == pytest.approx(period) and values["fref"] == pytest.approx(pfdcp.FREF)
    assert values["first_edge"] == pytest.approx(first)
    assert values["window0"] == 0
    for k in range(1, 5):
        assert values[f"window{k}"] == pytest.approx(first + (k - 0.5) * period, abs=1e-15)
    for pause, cycle in (("pause1", 2), ("pause2", 3)):
        assert values[f"window{cycle}"] < values[pause] < first + cycle * period - 0.4e-9
    zero_cycle = first + pfdcp.ZERO_CYCLE * period
    assert values["window4"] == pytest.approx(zero_cycle + period / 2)
    assert values["window5"] == pytest.approx(first + 4.5 * period)
    assert values["window4"] < values["stop"] < values["window5"] < values["gain_stop"] < values["unused_edge"]


def test_reference_as_in_the_loop():
    # the loop bench's reference drive, 100 ps edges through 50 Ohm, in the
    # literals that the deck's timing assumes
    text = deck("pump.spice")
    pulse = re.search(r"^Vref +ref_s +0 pulse\(0 \{vdd\} (.*)\)$", text, re.M).group(1).split()
    first, rise, fall, width, period = (value(item) for item in pulse)
    assert first == pytest.approx(pfdcp.FIRST_EDGE, abs=1e-18)
    assert period == pytest.approx(pfdcp.PERIOD, abs=1e-18)
    assert rise == fall == pytest.approx(100e-12, abs=1e-18)
    assert width == pytest.approx(period / 2 - rise, abs=1e-18)
    assert value(re.search(r"^Rref +ref_s +ref +(\S+)$", text, re.M).group(1)) == 50
    loop = (pfdcp.spice.ROOT / "bench" / "loop.spice").read_text()
    assert re.search(r"^Rref +ref_src +ref +\{ref_r\}$", loop, re.M)


def test_fb_through_the_divider_output_stage():
    # the stage that drives the divider's out port, copied with its wire load
    mmd = (pfdcp.spice.ROOT / "ip" / "mmd.spice").read_text()
    stage = re.findall(r"^XM\w+ +out +(\w+) +(\w+) +\w+ +(\S+) +(.*?)\s+\$", mmd, re.M)
    assert len(stage) == 2 and stage[0][0] == stage[1][0]
    wire = re.search(r"^C\w+ +out +vss +(\S+)", mmd, re.M).group(1)
    text = deck("pump.spice")
    copy = re.findall(r"^XMF\w+ +fb +fb_in +(\w+) +\w+ +(\S+) +(.*?)\s+\$", text, re.M)
    supplies = {"vss": "0", "vdd": "vdd"}
    assert (sorted((supplies[source], model, " ".join(size.split())) for _, source, model, size in stage)
            == sorted((source, model, " ".join(size.split())) for source, model, size in copy))
    assert value(re.search(r"^Cfb +fb +0 +(\S+)", text, re.M).group(1)) == value(wire)
    assert re.search(r"^Vfb +fb_in +0 +pwl\(", text, re.M)
    assert not re.search(r"^R\w+ .*\bfb\b", text, re.M)


def test_fb_wave_falls_into_the_stage():
    # fb rises as the stage's input falls, so the wave rests high; the source
    # declares as many points as each wave that the script sets
    values = pump_values()
    assert values["start_level"] == VDD and values["edge_level"] == 0
    assert values["fall"] == pytest.approx(pfdcp.PERIOD / 2)
    assert 0 < values["lead"] < values["trail"] < 0.5e-9
    assert 0 < values["nominal_skew"] < 0.2e-9
    text = deck("pump.spice").replace("\n+", " ")
    declared = re.search(r"^Vfb +fb_in +0 +pwl\((.*)\)$", text, re.M).group(1).split()
    waves = re.findall(r"alter @Vfb\[pwl\] = \[(.*?)\]", text)
    assert waves and all(len(wave.split()) == len(declared) == 50 for wave in waves)


def check_bit_sources(name, source, node, param, code, bits):
    values = {"vdd": VDD, param: code, "floor": math.floor}
    sources = re.findall(rf"^{source}(\d) +{node}\d +0 \{{(.*)\}}$", deck(name), re.M)
    assert len(sources) == bits
    for bit, expression in sources:
        assert eval(expression, {"__builtins__": {}}, values) == VDD * (code >> int(bit) & 1)


@pytest.mark.parametrize("code", [0, 16, 18, 32, 48, 63])
def test_code_sources(code):
    check_bit_sources("pump.spice", "Vi", "icp", "icp", code, 6)


@pytest.mark.parametrize("code", [0, 16, 19, 32, 48, 63])
def test_gain_code_levels(code):
    # the control script's bit expressions, as Python
    script = control("pump.spice")
    bits = re.findall(r"^\s*let bit(\d) = (.*)$", script, re.M)
    assert len(bits) == 6
    for bit, expression in bits:
        assert eval(expression, {"__builtins__": {}, "floor": math.floor, "code": code}) == code >> int(bit) & 1
    for bit in range(6):
        assert f"alter Vi{bit} dc = $&level{bit}\n" in script


def test_control_script():
    script = control("pump.spice")

    # one transient a point paused twice (three times with the slope), one ac
    # run, a transient a gain code
    assert script.count("\n    tran 5e-12 $&stop 0 1e-10\n") == 1
    assert script.count("\n    tran 5e-12 $&slope_stop 0 1e-10\n") == 1
    assert script.count("\n  tran 5e-12 $&gain_stop 0 1e-10\n") == 1
    assert script.count("\n  resume\n") == 2 and script.count("\nac lin 1 $&fref $&fref\n") == 1
    assert script.count("\n    resume\n") == 1 and script.count("stop when time > $&pause3") == 1
    first, second = (script.index(f"stop when time > $&pause{k}") for k in (1, 2))
    assert first < script.index("$&stop 0") < script.index("delete all") < second < script.index("resume")
    assert script.index("resume") < script.rindex("delete all") < script.rindex("resume")
    assert script.rindex("resume") < script.index("alter Rhold = 1meg") < script.index("ac lin")
    assert script.index("ac lin") < script.index("alter Rhold = 1m\n") < script.index("$&gain_stop 0")
    for name in [f"q_{{$index}}_{k}" for k in range(4)] + ["charge_low_{$index}", "charge_high_{$index}",
                                                         "charge_low_again_{$index}"]:
        assert f" {name} integ i(Vhold) " in script
    assert "print zero\n" in script and "wrdata pfdcp_current{$index}.txt i(Vhold)\n" in script
    assert "print up_dc_{$index}\n" in script and "print dn_dc_{$index}\n" in script

    # offsets read at the detector's pins, each move and the zero a secant root
    for cycle in range(4):
        assert f"meas tran ref_{{$index}}_{cycle} when v(ref)=$&half rise=1 td=$&window{cycle}" in script
        assert f"meas tran fb_{{$index}}_{cycle} when v(fb)=$&half rise=1 td=$&window{cycle}" in script
        assert f"let offset_{cycle} = fb_{{$index}}_{cycle} - ref_{{$index}}_{cycle}" in script
    for name, new, old in (("move", 1, 0), ("move", 2, 1), ("zero", 3, 2)):
        assert (f"let {name} = ($offset_{new}) - ($charge_{new}) * (($offset_{new}) - ($offset_{old})) "
                f"/ (($charge_{new}) - ($charge_{old}))") in script
    for cycle in (2, 3):
        assert f"let edge{cycle} = $&first_edge + {cycle} * $&period + move - ($skew)" in script

    # the skew, pin less source offset, from each point's first cycle
    assert "set skew = $&nominal_skew" in script
    assert "let source0 = $&offset_low - ($skew)" in script
    assert script.index("let skew = offset_0 - ($source0)") < script.index("let edge2 = $&first_edge + 2 * $&period + move")

    # two warm-up cycles, gain_low, gain_high and gain_low again
    gain = script[script.index("Pulse gain and forced currents"):]
    offsets = re.findall(r"let edge\d = \$&first_edge \+ (?:\d \* )?(?:\$&period \+ )?\$&(gain_\w+) - \(\$skew\)", gain)
    assert offsets == ["gain_low", "gain_low", "gain_low", "gain_high", "gain_low"]
    for name, first in (("charge_low", 2), ("charge_high", 3), ("charge_low_again", 4)):
        assert f"{name}_{{$index}} integ i(Vhold) from=$&window{first} to=$&window{first + 1}" in gain

    # oscillator last, in a circuit of its own
    assert script.index(f"source {pfdcp.OSCILLATOR_FILE}") > script.index("$&gain_stop 0")
    assert "wrdata kvco_{$index}.txt v(osc)" in script and "print chosen" in script


def secant_zero(offsets, charge):
    """The deck's moves and zero, as Python: secant roots of the last two cycles."""
    return offsets[1] - charge[1] * (offsets[1] - offsets[0]) / (charge[1] - charge[0])


def test_secant_moves_reach_a_bent_zero():
    # slope 102 uA with fb late, 75 uA with fb early, zero at -270 ps
    def charge(offset):
        return np.where(offset > 0, 20.25e-15 + 102e-6 * offset, 20.25e-15 + 75e-6 * offset)
    offsets = [30e-12, 110e-12]
    for _ in range(2):
        offsets.append(secant_zero(offsets[-2:], charge(np.array(offsets[-2:]))))
    zero = secant_zero(offsets[-2:], charge(np.array(offsets[-2:])))
    assert zero == pytest.approx(-270e-12, abs=0.01e-12)
    assert secant_zero(offsets[:2], charge(np.array(offsets[:2]))) == pytest.approx(-198.5e-12, abs=0.1e-12)


def test_pump_takes_the_model_pump_deck_options():
    found = re.findall(r"^\.option\s+(.+?)\s*$", deck("pump.spice"), re.M)
    assert found == [characterise.deck_options("pump") + " klu"]


def test_charge_runs_share_the_oscillator_stand_in():
    text = deck("pump.spice")
    stand_in = [line for line in re.findall(r"^XM\w+ +.*$", text, re.M) if not line.startswith("XMF")]
    model = (characterise.DECKS / "pump.spice").read_text()
    assert stand_in and stand_in == re.findall(r"^XM\w+ +.*$", model, re.M)
    assert not re.search(r"^xvco ", text, re.M)
    assert value(re.search(r"^Cvin +vctrl 0 (\S+)$", text, re.M).group(1)) == pytest.approx(42e-15)


def test_blocks_draw_before_the_drivers():
    # mismatch draws follow the instance order, so the drivers stand last
    text = deck("pump.spice")
    instances = re.findall(r"^([xX]\w+)", text, re.M)
    assert instances.index("XMFN") > instances.index("XMQ10") > instances.index("xlpf")


# ----------------------------------------------------------------------------
# Oscillator circuit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band", [0, 5, 12, 15])
def test_band_sources(band):
    check_bit_sources("kvco.spice", "Vb", "b", "band", band, 4)


def test_oscillator_circuit_has_no_script():
    assert ".control" not in deck("kvco.spice")
    assert re.search(r"^\.ic v\(xvco\.n1\)=0$", deck("kvco.spice"), re.M)


def search(rates, target=1.0e9):
    """The deck's band search, step for step, on a table of band rates."""
    low, high, rate_low, rate_high, visited = 0, 15, 0.0, 0.0, []
    for _ in range(6):
        if high - low > 1:
            band = (low + high) // 2
        elif rate_low == 0:
            band = low
        elif rate_high == 0:
            band = high
        else:
            break
        visited.append(band)
        if band == low:
            rate_low = rates[band]
        elif band == high:
            rate_high = rates[band]
        elif rates[band] < target:
            low, rate_low = band, rates[band]
        else:
            high, rate_high = band, rates[band]
    return (high if rate_low * rate_high < target * target else low), visited


@pytest.mark.parametrize("rates, expected", [
    (0.55e9 * 1.075 ** np.arange(16), 8),
    (0.62e9 * 1.075 ** np.arange(16), 7),
    (1.05e9 * 1.075 ** np.arange(16), 0),
    (0.30e9 * 1.075 ** np.arange(16), 15),
])
def test_search_finds_the_nearest_band(rates, expected):
    chosen, visited = search(rates)
    nearest = int(np.argmin(np.abs(np.log(rates / 1.0e9))))
    assert chosen == nearest == nearest_band(lambda band: rates[band], 1.0e9) == expected
    assert len(visited) <= 6


def test_search_script_matches():
    script = control("pump.spice")
    assert "while $round < 6" in script and "if $high - $low > 1" in script
    assert "if $rate_low * $rate_high < $&search_target * $&search_target" in script


# ----------------------------------------------------------------------------
# Log readings
# ----------------------------------------------------------------------------

PAUSE = """3 : condition met: stop  when time > 3.3e-08
doAnalyses: {message}

tran simulation interrupted
4 : condition met: stop  when time > 5.3e-08
doAnalyses: pause requested

simulation interrupted
"""


@pytest.mark.parametrize("message", ["pause requested", "Too many iterations without convergence"])
def test_pauses_counted(message):
    pfdcp.check_pauses(PAUSE.format(message=message) * 5, 10)


@pytest.mark.parametrize("log", [
    PAUSE.format(message="pause requested") * 4,                                  # a run never paused
    PAUSE.format(message="pause requested") * 5 + "doAnalyses: Timestep too small\n",   # a failed run
])
def test_pauses_reject(log):
    with pytest.raises(SimulationError):
        pfdcp.check_pauses(log, 10)


def test_zeros_in_order():
    log = "zero = 2.4e-11\nq_0_2 = 1e-16\nzero = -1.25e-10\n"
    assert pfdcp.zeros(log, 2) == [2.4e-11, -1.25e-10]


@pytest.mark.parametrize("log", ["zero = 2.4e-11\n", "zero = 2.4e-11\nzero = abc\n", ""])
def test_zeros_reject(log):
    with pytest.raises(SimulationError):
        pfdcp.zeros(log, 2)


BANDS = "band 7 at 7.28995E+08 Hz\nband 11 at 9.29989E+08 Hz\nband 13 at 1.07831E+09 Hz\n"


def test_chosen_band():
    band, rates = pfdcp.chosen_band(BANDS + "band 12 at 9.99206E+08 Hz\nchosen = 1.2000000000e+01\n")
    assert band == 12 and rates[12] == pytest.approx(0.999206e9) and rates[7] == pytest.approx(0.728995e9)


@pytest.mark.parametrize("log", [
    BANDS + "chosen = 1.2000000000e+01\n",          # a band it never ran
    BANDS + "band 12 at 9.99206E+08 Hz\n",            # no choice
    BANDS + "chosen = 1.25e+01\n",                    # not a band
])
def test_chosen_band_rejects(log):
    with pytest.raises(SimulationError):
        pfdcp.chosen_band(log)


def gain_log(code_gains, skip=None):
    """A log of pulse-gain runs; each code's DC currents at 0.8 and 0.76 of its pulse gain."""
    low, high = pfdcp.GAIN_OFFSETS
    lines = []
    for k, gain in enumerate(code_gains):
        lines += [f"up_dc_{k} = {0.8 * gain:.10e}", f"dn_dc_{k} = {-0.76 * gain:.10e}",
                  f"charge_low_{k}          =  {3e-16 + gain * low:.6e} from=  1.2e-08 to=  3.2e-08",
                  f"charge_high_{k}         =  {6e-16 + gain * high:.6e} from=  3.2e-08 to=  5.2e-08",
                  f"charge_low_again_{k}    =  {9e-16 + gain * low:.6e} from=  5.2e-08 to=  7.2e-08"]
    return "\n".join(line for line in lines if skip is None or not line.startswith(skip)) + "\n"


def test_pulse_gain_ratios():
    # the two offset_low cycles average out a steady drift, and DN's sign is dropped
    ratios = pfdcp.pulse_gain_ratios(gain_log([90e-6, 130e-6]), (16, 32), 11)
    assert ratios == pytest.approx([1 / 0.78 * 16 / 27, 1 / 0.78 * 32 / 43], rel=1e-5)


def test_pulse_gain_ratios_follow_each_code():
    low, high = pfdcp.pulse_gain_ratios(gain_log([60e-6, 240e-6]), (16, 16), 0)
    assert low == pytest.approx(high, rel=1e-5) == pytest.approx(1 / 0.78, rel=1e-5)


@pytest.mark.parametrize("skip", ["dn_dc_1", "charge_low_again_0", "charge_high_1"])
def test_pulse_gain_ratios_reject_missing(skip):
    with pytest.raises(SimulationError):
        pfdcp.pulse_gain_ratios(gain_log([90e-6, 130e-6], skip), (16, 32), 11)


def test_pulse_gain_ratios_reject_falling_charge():
    with pytest.raises(SimulationError):
        pfdcp.pulse_gain_ratios(gain_log([-90e-6]), (16,), 11)


def write_probe(folder, index, rate, stop=6e-9):
    t = np.linspace(0, stop, 3001)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * rate * t))
    np.savetxt(folder / f"kvco_{index}.txt", np.column_stack([t, v]))


def test_oscillator_gains(run_folder):
    write_probe(run_folder, 0, 0.95e9)
    write_probe(run_folder, 1, 0.99e9)
    write_probe(run_folder, 2, 1.10e9)
    write_probe(run_folder, 3, 1.12e9)
    gains = pfdcp.oscillator_gains([0.85, 1.34])
    assert gains[0.85] == pytest.approx(0.04e9 / 0.1, rel=2e-3)
    assert gains[1.34] == pytest.approx(0.02e9 / 0.1, rel=4e-3)
    assert not list(run_folder.glob("kvco_*.txt"))


def test_oscillator_gains_reject(run_folder):
    write_probe(run_folder, 0, 0.95e9)
    with pytest.raises(SimulationError):
        pfdcp.oscillator_gains([0.85])
    write_probe(run_folder, 0, 0.95e9)
    (run_folder / "kvco_1.txt").write_text("0 0.9\nnot a number\n")
    with pytest.raises(SimulationError):
        pfdcp.oscillator_gains([0.85])


def test_oscillator_gains_reject_a_dead_probe(run_folder):
    write_probe(run_folder, 0, 0.95e9)
    t = np.linspace(0, 6e-9, 100)
    np.savetxt(run_folder / "kvco_1.txt", np.column_stack([t, np.full_like(t, 0.3)]))
    with pytest.raises(SimulationError):
        pfdcp.oscillator_gains([0.85])


def test_spur_reads_the_zero_cycle(run_folder):
    # 1 uA at fref in the cycle at the zero, ten times more elsewhere
    middle = pfdcp.FIRST_EDGE + pfdcp.ZERO_CYCLE * pfdcp.PERIOD
    t = np.linspace(0, middle + 0.6 * pfdcp.PERIOD, 20001)
    amplitude = np.where(np.abs(t - middle) < pfdcp.PERIOD / 2, 1e-6, 10e-6)
    current = amplitude * np.cos(2 * np.pi * pfdcp.FREF * t)
    np.savetxt(run_folder / "pfdcp_current0.txt", np.column_stack([t, current]))
    found = pfdcp.spur(0, middle, 700.0, 400e6)
    ripple = 700.0 * 1e-6
    expected = 20 * np.log10(400e6 * ripple / (2 * pfdcp.FREF))
    assert found == pytest.approx(expected, abs=0.05)


def test_spur_rejects_a_missing_file(run_folder):
    with pytest.raises(SimulationError):
        pfdcp.spur(0, 42e-9, 700.0, 400e6)
