import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pam4rx.limits.toml"
CROSSED = ROOT / "corners" / "crossed.toml"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CELLS = ["tcoil", "frontend", "slicer", "xor_cml", "demux_cml", "div2_cml",
         "clkbuf_cml", "cml2cmos", "cml2cmos_clock", "cml2cmos_receiver", "clkbuf_cmos", "deser8", "div_cmos", "bias", "decap", "reset_delay"]


CPU_LINE = "ngspice cpu seconds:"


class SimulationError(RuntimeError):
    pass


def kit():
    """The kit's ngspice folder under PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SimulationError(f"PDK_ROOT={root}: no kit folder {folder}")
    return folder


# CORNERS

def corner_table():
    """The locked corners, then the crossings of corners/crossed.toml, which CI does not run."""
    table = {}
    for path in (LIMITS, CROSSED):
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                table.setdefault(corner["name"], corner)
    return table


def locked_corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def corner_header(name):
    """Model and parameter lines for a corner, as signoff writes them for its own runs."""
    corner = corner_table()[name]
    mos = corner["process"]
    models = kit() / "models"
    lines = [f"* {name}"]
    lines.append(f".lib {models}/cornerMOSlv.lib mos_{mos}")
    lines.append(f".lib {models}/cornerMOShv.lib mos_{mos}")
    lines.append(f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}")
    lines.append(f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}")
    lines.append(f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}")
    lines.append(f".lib {models}/cornerDIO.lib dio_{mos}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def header():
    """The header of this run: signoff's own when it runs us, else the development corner."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return corner_header(os.environ.get("PAM4RX_CORNER", "typical"))


def netlist(cells=CELLS):
    """Cell subcircuits: signoff's netlist when it runs us, else the schematics in cells/."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in cells)


# RUNNING

def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    osdi = kit() / "osdi"
    lines += [f"osdi {osdi}/{name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout_steps=None):
    """Run one ngspice deck in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.out", "w+") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    log += f"\n{CPU_LINE} {usage.ru_utime + usage.ru_stime:.1f}\n"
    (folder / f"{name}.log").write_text(log)
    failure = re.search(r"(?im)^.*(error|aborted|timestep too small|simulation interrupted).*$", log)
    if process.returncode != 0 or failure:
        line = failure.group(0).strip() if failure else f"exit {process.returncode}"
        raise SimulationError(f"{folder / name}.sp: {line}")
    return log


def cpu_seconds(log):
    """CPU seconds of the ngspice run whose log this is, as run() appends them."""
    found = re.findall(rf"(?m)^{CPU_LINE} ([\d.]+)$", log)
    if len(found) != 1:
        raise SimulationError("ngspice log: no CPU time, or more than one")
    return float(found[0])


def settings(values):
    """A .param file: one line a value, numbers in plain SPICE form."""
    lines = []
    for name, value in values.items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise ValueError(f"parameter name {name!r} is garbled")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise ValueError(f"parameter {name} must be a number, got {value!r}")
        lines.append(f".param {name}={value:.10g}")
    return "\n".join(lines) + "\n"


def run_deck(bench, folder, header, netlist, generated):
    """Run the plain deck benches/BENCH.sp in its own folder and return the log text.

    The deck's .include lines name files that are written beside it: corner.spice (header),
    cells.spice (netlist), each file of generated (a dict of name to text), and any other
    file of benches/, which is copied.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = ROOT / "benches" / f"{bench}.sp"
    text = source.read_text()
    files = included(source, text, {"corner.spice": header, "cells.spice": netlist, **generated})
    for name, content in files.items():
        (folder / name).write_text(content)
    return run(text, folder, bench)


def included(source, text, files):
    """files, and each other file of benches/ that the deck's .include lines name."""
    files = dict(files)
    for name in re.findall(r"(?im)^\s*\.include\s+(\S+)", text):
        if name in files:
            continue
        if "/" in name or not (ROOT / "benches" / name).is_file():
            raise SimulationError(f"{source}: no file {name} for its .include")
        files[name] = (ROOT / "benches" / name).read_text()
    return files


def measures(log):
    """Values printed as 'name = number' by .meas or echo."""
    values = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\b", log):
        values[match.group(1).lower()] = float(match.group(2))
    return values


# RAW FILES

def read_raw(path):
    """Vectors of an ngspice binary raw file, as a dict of numpy arrays (complex for .ac)."""
    data = Path(path).read_bytes()
    names, count, points, is_complex = [], 0, 0, False
    offset = 0
    while True:
        end = data.index(b"\n", offset)
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            is_complex = "complex" in line.lower()
        elif key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(count):
                end = data.index(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                names.append(fields[1].lower())
        elif key == "binary":
            break
    if not names or not points:
        raise SimulationError(f"{path}: no vectors")
    dtype = np.complex128 if is_complex else np.float64
    values = np.frombuffer(data, dtype=dtype, count=points * count, offset=offset)
    values = values.reshape(points, count)
    return {name: values[:, i].copy() if is_complex else values[:, i].copy().real
            for i, name in enumerate(names)}


# DEVELOPMENT

def main(argv):
    """python3 -m model.spice DECK [--corner NAME] [--dir FOLDER]: one deck, one corner, own folder."""
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--cells", default=",".join(CELLS))
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    lines = deck.read_text().splitlines()
    os.environ["PAM4RX_CORNER"] = args.corner
    text = "\n".join([lines[0], header(), netlist(args.cells.split(",")), *lines[1:]]) + "\n"
    folder = Path(args.dir or ROOT / "build" / "work" / deck.stem / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    for name, content in included(deck, "\n".join(lines), {}).items():
        (folder / name).write_text(content)
    log = run(text, folder, deck.stem)
    print(log)


if __name__ == "__main__":
    main(sys.argv[1:])
