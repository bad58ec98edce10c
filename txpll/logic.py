# ----------------------------------------------------------------------------
# logic.py     pll_ctrl testbench runs against the loop model
# ----------------------------------------------------------------------------
"""Runs the cocotb testbench of pll_ctrl in Icarus with the model as plant."""

import json
import os
import re
import resource
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
RTL        = ROOT / "rtl" / "pll_ctrl.sv"
BENCH_DIR  = ROOT / "bench" / "logic"
RESET_TB   = BENCH_DIR / "reset_tb.sv"
BENCH      = "pll_ctrl_bench"
CORNERS    = ("tt", "ss", "ff")
PENDING    = ROOT / "signoff" / "pending"
MISS_KEY   = "logic-case-"

CASES = (
    [f"cold_start_{code}" for code in (0, 1, 2)]
    + [f"{kind}_{corner}" for corner in CORNERS
       for kind in ("band_sweep", "end_band_high", "end_band_low")]
    + [f"trim_gain_{gain / 10}" for gain in range(6, 16)]
    + [f"short_{short}pct" for short in (0.1, 0.5, 1.0, 3.0)]
    + ["static_error_300ps", "registers", "power_down", "ratio_write_locked",
       "overrides", "cal_impossible"])

# ----------------------------------------------------------------------------
# Trim arithmetic, as the sequencer does it
# ----------------------------------------------------------------------------
TRIM_CODE = 16
CODE_MIN  = 1
CODE_MAX  = 63


def trim_code(difference, target, offset=0):
    """Pump code for a count difference, rounded half up, less the offset, limited."""
    if difference <= 0:
        return CODE_MAX
    code = (2 * TRIM_CODE * target + difference) // (2 * difference) - offset
    return min(max(code, CODE_MIN), CODE_MAX)


def trim_constants(path=RTL):
    """TRIM_TARGET and TRIM_OFFSET as pll_ctrl's parameter defaults give them."""
    text = Path(path).read_text()
    found = {}
    for name in ("TRIM_TARGET", "TRIM_OFFSET"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise BenchError(f"no default for {name} in {path}")
        found[name] = int(match.group(1))
    return found["TRIM_TARGET"], found["TRIM_OFFSET"]


def params_path(corner):
    return ROOT / "tests" / "cases" / f"model_params_{corner}.json"


def stale_tables(paths):
    """BenchError naming every table whose recorded digests differ from the files now."""
    from txpll.characterise import stale
    from txpll.spice import SimulationError

    problems = []
    for path in paths:
        try:
            recorded = json.loads(Path(path).read_text()).get("digests")
            changed = stale(recorded)
        except (OSError, ValueError, AttributeError, SimulationError) as error:
            problems.append(f"{path}: {error}")
            continue
        if changed:
            problems.append(f"{path} is stale: {', '.join(changed)} changed since it was measured")
    if problems:
        raise BenchError("; ".join(problems) + "; make model-params measures the tables again")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------
class BenchError(RuntimeError):
    pass


def _runner(build_dir, parameters=None):
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(BENCH_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=[RTL], hdl_toplevel="pll_ctrl", build_dir=build_dir,
                     parameters=parameters or {}, timescale=("1ns", "1ps"), always=True,
                     log_file=build_dir / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"pll_ctrl build failed ({error}), see {build_dir / 'build.log'}")
    return runner, build_dir


def run_cases(cases, params, build_dir, name="bench", trace=None, parameters=None):
    """Runs the named cases in one simulation and returns their results.

    With trace, a cold-start case writes every cycle of its run to that file.
    parameters overrides pll_ctrl's parameter defaults.
    """
    runner, build_dir = _runner(build_dir, parameters)
    results_file = build_dir / f"{name}_results.json"
    results_file.unlink(missing_ok=True)
    environment = {
        "LOGIC_CASES":   ",".join(cases),
        "LOGIC_PARAMS":  json.dumps({key: str(value) for key, value in params.items()}),
        "LOGIC_RESULTS": str(results_file),
        "HOME":          os.environ.get("HOME") or str(build_dir),
    }
    if trace is not None:
        environment["LOGIC_TRACE"] = str(Path(trace).resolve())
    try:
        runner.test(test_module=BENCH, hdl_toplevel="pll_ctrl", build_dir=build_dir,
                    test_dir=build_dir, extra_env=environment,
                    results_xml=str(build_dir / f"{name}_results.xml"),
                    log_file=build_dir / f"{name}.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"simulation failed ({error}), see {build_dir / (name + '.log')}")
    if not results_file.is_file():
        raise BenchError(f"simulation wrote no results, see {build_dir / (name + '.log')}")
    with open(results_file) as handle:
        return json.load(handle)


def cold_starts(params_path, ratio_codes, build_dir, name="cold_starts", parameters=None):
    """Cold starts of pll_ctrl against the model, one case a ratio, in one simulation.

    Each case starts from reset with a new plant.  Returns {ratio: figures}.
    """
    cases = {ratio: f"cold_start_{ratio}" for ratio in ratio_codes}
    results = run_cases(list(cases.values()), {"tt": params_path}, build_dir, name=name,
                        parameters=parameters)
    found = {}
    for ratio, case in cases.items():
        figures = (results.get(case) or {}).get("figures")
        if not isinstance(figures, dict):
            raise BenchError(f"cold start at ratio {ratio} reported no figures: {results.get(case)}")
        found[ratio] = figures
    return found


def cold_start(params_path, ratio_code, build_dir):
    """Cold start of pll_ctrl against the model at one ratio."""
    return cold_starts(params_path, [ratio_code], build_dir, name=f"cold_start_{ratio_code}")[ratio_code]


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def reset_test(build_dir):
    import subprocess

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_TB)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test build failed:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build_dir)
    for line in ran.stdout.splitlines():
        if line.startswith("unknown_outputs = "):
            return int(line.split("=")[1])
    raise BenchError(f"reset test printed no figure:\n{ran.stdout}{ran.stderr}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def listed_misses(path=PENDING):
    """Cases that signoff/pending lists as known misses, with their reasons."""
    misses = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith(MISS_KEY):
            misses[key[len(MISS_KEY):]] = reason.strip()
    return misses


def bench(build_dir, cases=CASES):
    params = {corner: params_path(corner) for corner in CORNERS}
    stale_tables(params.values())
    listed = listed_misses()
    results = run_cases(cases, params, build_dir)

    failures, misses = [], []
    for case in cases:
        result = results.get(case)
        if result is None:
            failures.append((case, "did not run"))
            continue
        # notes never carry "=", which reads as a figure
        note = result["note"].replace("=", ":")
        status = "pass" if result["passed"] else "FAIL"
        print(f"{case:24s} {status}  {result['seconds']:5.1f} s  {note}")
        if result["passed"] and case in listed:
            failures.append((case, f"passes, but signoff/pending still lists {MISS_KEY}{case}"))
        elif not result["passed"]:
            (misses if case in listed else failures).append((case, note))

    unknown = reset_test(build_dir)
    print(f"testbench CPU time {cpu_seconds():.1f} s")
    print(f"failures = {len(failures)}")
    for case, note in failures:
        print(f"failed {case}: {note}")

    # A listed miss still runs and is printed, but only an unlisted failure
    # counts against the row.
    print(f"listed_misses = {len(misses)}")
    for case, note in misses:
        print(f"listed miss {case}: {note}")
    unknown_listed = sorted(set(listed) - set(CASES))
    if unknown_listed:
        raise BenchError(f"signoff/pending lists unknown cases: {', '.join(unknown_listed)}")
    print(f"unknown_outputs = {unknown}")


def main(argv):
    build_dir = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "logic"
    cases = argv[2].split(",") if len(argv) > 2 else CASES
    try:
        bench(build_dir, cases)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
