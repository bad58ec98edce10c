# ----------------------------------------------------------------------------
# spice.py     run ngspice decks inside a signoff run folder
# ----------------------------------------------------------------------------
"""Deck assembly and ngspice runs for the command benches.

A bench runs in $SIGNOFF_DIR with the corner header in $SIGNOFF_HEADER and the
cells of the bench in $SIGNOFF_NETLIST, as signoff hands them over.  The same
variables can be set by hand while designing.
"""

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "txpll.limits.toml"


class SimulationError(RuntimeError):
    pass


def spec_row(name, path=LIMITS):
    """The [[spec]] row of that name in a configuration or limits file."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    row = next((row for row in rows if row["name"] == name), None)
    if row is None:
        raise KeyError(f"no {name} row in {Path(path).name}")
    return row


def environment():
    """Corner header, cell netlist and run folder of this run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def corner():
    """Corner name, supply and temperature of this run."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return name, vdd, temp


def deck(title, body, includes=()):
    """A whole deck: title line, header, cells, extra includes and body."""
    header, netlist, _ = environment()
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


# ngspice prints these on a failed run even when it exits 0
FATAL = re.compile(r"^(Error|ERROR)\b|doAnalyses: |Timestep too small|"
                   r"could not find a valid modelname|simulation\(s\) aborted|"
                   r"measure .* failed|Unknown subckt|unknown model", re.M)


def run(name, text, allowed=()):
    """Write the deck to the run folder, run ngspice, return its log text.

    A non-zero exit, a fatal message or a failed measure raises
    SimulationError.  Patterns in allowed are failures the caller expects.
    """
    _, _, folder = environment()
    path = folder / f"{name}.spice"
    path.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}; see {log}")
    for match in FATAL.finditer(output):
        line = output[match.start():output.find("\n", match.start())]
        if not any(re.search(pattern, line) for pattern in allowed):
            raise SimulationError(f"{line.strip()} in {log}")
    return output


def table(name, names):
    """Columns of a wrdata file in the run folder, removed once read."""
    _, _, folder = environment()
    path = folder / name
    waves = wrdata(path, names)
    path.unlink()
    return waves


def wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}.

    wrdata writes a time column before every vector.  A missing file, a short
    or non-numeric table or a wrong column count raises SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a numeric table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has shape {table.shape}, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds non-finite values")
    return {name: (table[:, 2 * k], table[:, 2 * k + 1]) for k, name in enumerate(names)}


def measures(text, names):
    """Values of .meas or print lines 'name = number' from a log."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
        if not match:
            raise SimulationError(f"no value for {name} in the ngspice log")
        found[name] = float(match.group(1))
    return found


def operating_point(raw, skip=()):
    """Circuit node voltages of an ascii raw file of one operating point, removed once read.

    Device-internal nodes and the nodes in skip are left out, so the result
    serves as .nodeset guesses.
    """
    raw = Path(raw)
    if not raw.is_file():
        raise SimulationError(f"no operating point file {raw}")
    lines = raw.read_text().splitlines()
    raw.unlink()
    try:
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (ValueError, IndexError):
        raise SimulationError(f"{raw} is not an ascii operating point") from None
    if len(names) != len(values):
        raise SimulationError(f"{raw} holds {len(values)} values for {len(names)} vectors")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name and not name.startswith("v(m.")
            and name[2:-1] not in skip}


def report(name, value, digits=4):
    """Print a figure the way signoff reads it."""
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_seconds():
    """CPU time of the simulator runs of this process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def local_run(folder, cells, corner=("tt", 1.8, 27)):
    """Header, cells and environment of a run outside signoff in folder."""
    name, vdd, temp = corner
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(f"* {name}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {name}\n"
                      f".temp {temp:g}\n.param vdd={vdd:g}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'ip' / cell}.spice\n" for cell in cells))
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                      SIGNOFF_CORNER=name, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}",
                      SIGNOFF_PROCESS=name)
