"""ngspice runs for the project's own make targets."""

import os
import re
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "leyladder.limits.toml"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / "ihp-sg13g2").is_dir():
        raise SimulationError(f"PDK_ROOT ({root!r}) holds no ihp-sg13g2 kit")
    return pathlib.Path(root) / "ihp-sg13g2"


def corners():
    """The specification's corners, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise SimulationError(f"{LIMITS} lists no corner")
    return found


# crossings as tools/crossings.py names them: process, supply, hot or cold, passives (ff_3v6_hot_bcs)
CROSSING = re.compile(r"(tt|ss|ff|sf|fs)_(\d)v(\d)_(hot|cold)_(typ|wcs|bcs)")
CROSSING_TEMPERATURES = {"hot": 125, "cold": -40}


def crossing(name):
    """A corner crossing from its name, or None; it keeps the parameters of tt, since vref is 1.2 V at every corner."""
    found = CROSSING.fullmatch(name)
    if found is None:
        return None
    process, volts, tenths, heat, passives = found.groups()
    return {"name": name, "process": process, "vdd": float(f"{volts}.{tenths}"), "temp": CROSSING_TEMPERATURES[heat],
            "res": passives, "cap": passives, "params": dict(corners()["tt"].get("params", {}))}


def header(corner_name, mismatch=False, seed=1):
    """Model sections, temperature and the corner's parameters, as signoff writes them."""
    corner = corners().get(corner_name) or crossing(corner_name)
    if corner is None:
        raise SimulationError(f"unknown corner {corner_name!r}")
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
    }
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def init_folder():
    """A folder holding the .spiceinit that every project run reads."""
    folder = ROOT / "build" / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    text = "\n".join(lines) + "\n"
    target = folder / ".spiceinit"
    if not target.exists() or target.read_text() != text:
        target.write_text(text)
    return folder


# leaf cells of the project, whose includes a bench deck run under signoff takes from signoff's netlist
LEAVES = ("ladder", "tree", "drivers", "buffer", "bias")
LEAF_INCLUDE = re.compile(r"^\.include \$ROOT/circuits/(\w+)\.spice\s*$")
CORNER_PARAMETERS = re.compile(r"^\.param\s+(vdd|vref)\b", re.IGNORECASE)
NOT_DC = re.compile(r"^\s*\.?(tran|ac|noise|pz|sp|disto|pss|sens|tf)\b", re.IGNORECASE | re.MULTILINE)


def signoff_deck(text, header, netlist, name="deck"):
    """A project deck with signoff's corner header and netlist in place of its own leaf cells and parameters."""
    lines = text.splitlines()
    if not lines:
        raise SimulationError(f"{name} is empty")
    body = []
    for line in lines[1:]:
        found = LEAF_INCLUDE.match(line)
        if found and found.group(1) in LEAVES or CORNER_PARAMETERS.match(line):
            continue
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def without_capacitors(netlist):
    """The netlist with its capacitors left out, for decks that run DC analyses alone.

    A capacitor is open at DC, yet each extracted one adds entries to the matrix that KLU factors at every Newton step:
    on the extracted array and tree they doubled the time of a DC sweep and did not move its answer.
    """
    kept, dropping, removed = [], False, 0
    for line in netlist.splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line[:1] in ("c", "C")
        if dropping:
            removed += 1
        else:
            kept.append(line)
    return "\n".join(kept) + "\n", removed


def write_without_capacitors(netlist, folder):
    """Write signoff's netlist without its capacitors into folder as cells_dc.spice; its path and the count left out."""
    text, removed = without_capacitors(pathlib.Path(netlist).read_text())
    path = pathlib.Path(folder) / "cells_dc.spice"
    path.write_text(text)
    return path, removed


def signoff_variable(name, bench):
    """A variable that signoff sets for a command bench; a bench run outside signoff fails."""
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; {bench} runs under signoff")
    return value


def require_dc(deck, name="deck"):
    """Refuse a deck that runs anything but DC analyses, because its capacitors would matter."""
    found = NOT_DC.search("\n".join(line for line in deck.splitlines() if not line.lstrip().startswith("*")))
    if found:
        raise SimulationError(f"{name} runs a {found.group(1).lower()} analysis, so it needs its capacitors")


def run(deck, folder, minutes=10, strict=True):
    """Run a deck in its own folder and return the log.

    Any ngspice error raises, and so does an operating point that only the transient fallback found, unless strict is
    False. minutes=None sets no clock limit, for runs inside a bench that signoff already limits.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    deck = deck.replace("$ROOT", str(ROOT))
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(init_folder()), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=None if minutes is None else minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice had not finished {path} after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.match(r"\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)", line) or "simulation(s) aborted" in line
           or "Timestep too small" in line or strict and "Transient op finished" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {bad[:2] or done.returncode}")
    return log
