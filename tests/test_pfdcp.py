# ----------------------------------------------------------------------------
# test_pfdcp.py   plain decks and wrapper of the pfdcp bench
# ----------------------------------------------------------------------------
import math
import re

import pytest

from txpll import characterise
from txpll.benches import pfdcp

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
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def deck(name):
    return (pfdcp.DECKS / name).read_text()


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


def captured(monkeypatch, function, *args):
    """Wrapper text that the driver hands to spice.run."""
    texts = []

    def run(name, text, allowed=()):
        texts.append(text)
        raise KeyboardInterrupt

    monkeypatch.setattr(pfdcp.spice, "run", run)
    with pytest.raises(KeyboardInterrupt):
        function(*args)
    return texts[0]


# ----------------------------------------------------------------------------
# Wrappers
# ----------------------------------------------------------------------------

def test_pump_wrapper(run_folder, monkeypatch):
    text = captured(monkeypatch, pfdcp.run_deck, "pump.spice", "pfdcp", "pfdcp band 12 at tt",
                    pfdcp.pump_params(), pfdcp._points([0.48, 0.65, 1.34]))
    lines = text.splitlines()
    assert lines[0] == "* pfdcp band 12 at tt"
    assert lines[1:3] == [f".include {run_folder / 'header.spice'}", f".include {run_folder / 'cells.spice'}"]
    assert lines[3] == ".param icp=32 offset_low=-4e-11 offset_high=4e-11"
    assert lines[4] == ".csparam count=3 point0=0.48 point1=0.65 point2=1.34"
    assert lines[5:] == [f".include {pfdcp.DECKS / 'pump.spice'}", ".end"]


def test_oscillator_wrapper(run_folder, monkeypatch):
    text = captured(monkeypatch, pfdcp.oscillator_frequencies, "pfdcp_kvco", 12, [0.65 - 0.05, 0.65 + 0.05])
    assert ".param band=12\n.csparam count=2 point0=0.6 point1=0.7\n" in text
    assert f".include {pfdcp.DECKS / 'kvco.spice'}\n" in text


# ----------------------------------------------------------------------------
# Pump deck
# ----------------------------------------------------------------------------

def pump_values():
    return evaluate(deck("pump.spice"), {"vdd": VDD, **pfdcp.pump_params()})


def test_fb_edges_sit_at_their_offsets():
    values = pump_values()
    low, high = pfdcp.OFFSETS
    for cycle, offset in enumerate((low, low, high, high)):
        rise = pfdcp.FIRST_EDGE + cycle * pfdcp.PERIOD + offset
        assert values[f"rise{cycle}"] == pytest.approx(rise, abs=1e-15)
        assert values[f"top{cycle}"] - values[f"rise{cycle}"] == pytest.approx(values["edge"], abs=1e-15)
        assert values[f"fall{cycle}"] - values[f"rise{cycle}"] == pytest.approx(pfdcp.PERIOD / 2, abs=1e-15)
        assert values[f"bottom{cycle}"] - values[f"fall{cycle}"] == pytest.approx(values["edge"], abs=1e-15)
    assert values["last"] == pytest.approx(pfdcp.FIRST_EDGE + 3 * pfdcp.PERIOD, abs=1e-15)


def test_windows_and_pause():
    # each measured cycle in its own reference period, from the middle of the
    # one before; the pause after the offset_high cycle, before the moved edge
    values = pump_values()
    middles = [pfdcp.FIRST_EDGE + k * pfdcp.PERIOD for k in (1, 2, 3)]
    windows = [values[f"window{k}"] for k in range(1, 5)]
    assert windows == pytest.approx([m - pfdcp.PERIOD / 2 for m in middles] + [middles[-1] + pfdcp.PERIOD / 2],
                                    abs=1e-15)
    assert middles[1] + pfdcp.PERIOD / 2 < values["pause"] < middles[2] - pfdcp.PERIOD / 4
    assert values["stop"] > windows[-1]
    assert values["fref"] == pytest.approx(pfdcp.FREF)


def test_reference_matches_the_driver():
    # the ref source takes literal times, which must agree with the .param values
    values = pump_values()
    pulse = re.search(r"^Vref +ref_s +0 pulse\(0 \{vdd\} (.*)\)$", deck("pump.spice"), re.M).group(1).split()
    first, rise, fall, width, period = (value(text) for text in pulse)
    assert first == pytest.approx(pfdcp.FIRST_EDGE, abs=1e-18) == pytest.approx(values["first_edge"], abs=1e-18)
    assert period == pytest.approx(pfdcp.PERIOD, abs=1e-18) == pytest.approx(values["period"], abs=1e-18)
    assert rise == fall == pytest.approx(values["edge"], abs=1e-18)
    assert width == pytest.approx(period / 2 - rise, abs=1e-18)


def check_bit_sources(name, source, node, param, value, bits):
    values = {"vdd": VDD, param: value, "floor": math.floor}
    sources = re.findall(rf"^{source}(\d) +{node}\d +0 \{{(.*)\}}$", deck(name), re.M)
    assert len(sources) == bits
    for bit, expression in sources:
        assert eval(expression, {"__builtins__": {}}, values) == VDD * (value >> int(bit) & 1)


@pytest.mark.parametrize("code", [0, 16, 32, 48, 63])
def test_code_sources(code):
    check_bit_sources("pump.spice", "Vi", "icp", "icp", code, 6)


def test_charge_run_script():
    text = deck("pump.spice")
    control = text[text.index(".control"):]

    # one paused transient a point, then one ac run a point
    assert control.count("\n  tran ") == 1 and control.count("\n  resume\n") == 1
    assert control.count("\n  ac lin 1 $&fref $&fref\n") == 1
    assert control.index("stop when") < control.index("\n  tran ") < control.index("resume")
    assert control.rindex("resume") < control.index("alter Rhold") < control.index("ac lin")
    assert control.count("while $index < $&count") == 2
    for name in ("q_{$index}_0", "q_{$index}_1", "q_{$index}_2", "impedance_{$index}"):
        assert f" {name} " in control
    assert "print zero\n" in control and "wrdata pfdcp_current{$index}.txt i(Vhold)\n" in control


def test_pump_takes_the_gain_deck_options():
    found = re.findall(r"^\.option\s+(.+?)\s*$", deck("pump.spice"), re.M)
    assert found == [characterise.deck_options("gain")]


def test_charge_runs_share_the_oscillator_stand_in():
    text = deck("pump.spice")
    stand_in = re.findall(r"^XM\w+ +.*$", text, re.M)
    gain = (characterise.DECKS / "gain.spice").read_text()
    assert stand_in and stand_in == re.findall(r"^XM\w+ +.*$", gain, re.M)
    assert not re.search(r"^xvco ", text, re.M)
    assert value(re.search(r"^Cvin +vctrl 0 (\S+)$", text, re.M).group(1)) == pytest.approx(42e-15)


# ----------------------------------------------------------------------------
# Oscillator deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band", [0, 5, 12, 15])
def test_band_sources(band):
    check_bit_sources("kvco.spice", "Vb", "b", "band", band, 4)


def test_oscillator_script():
    control = deck("kvco.spice")[deck("kvco.spice").index(".control"):]
    assert "alter Vctrl dc = $&volts\n  run\n  wrdata kvco_{$index}.txt v(osc)\n" in control


# ----------------------------------------------------------------------------
# Pauses
# ----------------------------------------------------------------------------

PAUSE = """3 : condition met: stop  when time > 5.3e-08
doAnalyses: {message}

tran simulation interrupted
"""


@pytest.mark.parametrize("message", ["pause requested", "Too many iterations without convergence"])
def test_pauses_counted(message):
    pfdcp.check_pauses(PAUSE.format(message=message) * 5, 5)


@pytest.mark.parametrize("log", [
    PAUSE.format(message="pause requested") * 4,                                  # a run never paused
    PAUSE.format(message="pause requested") * 5 + "doAnalyses: Timestep too small\n",   # a failed run
])
def test_pauses_reject(log):
    with pytest.raises(pfdcp.spice.SimulationError):
        pfdcp.check_pauses(log, 5)
