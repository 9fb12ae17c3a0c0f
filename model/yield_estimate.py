"""Yield estimate on the model"""

import argparse
import concurrent.futures
import datetime
import math
import pathlib
import re
import subprocess
import sys
import tomllib
import typing

import numpy as np
from scipy.stats import beta as beta_distribution
from scipy.stats import norm

from measure import linearity as linearity_measure
from measure import taps as taps_measure
from measure.waveform import MeasureError
from model import bench
from model.allocation import CHOSEN
from model.dac import CODES, FIRST, LAST, ModelError, linearity
from model.variance import tap_inl
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/leyladder.toml"
LIMITS = ROOT / "signoff" / "leyladder.limits.toml"
FOLDER = ROOT / "build" / "yield"
# every leaf block is drawn, and each configuration extracts its own
EXTRACTED = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("ladder", "tree", "drivers", "buffer", "bias")}
EXTRACTED_BY = {"ladder": "signoff/ladder.toml", "tree": "signoff/tree.toml", "drivers": "signoff/tree.toml",
                "buffer": "signoff/buffer.toml", "bias": "signoff/buffer.toml"}
KIT_MISMATCH = "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
PLOT = ROOT / "doc" / "plots" / "yield.png"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# 30,000 parts, because zero misses in 2,000 bound the miss rate only to 0.15 %
SAMPLES = 30000
SEED = 2000
MID_SCALE = 0.6
CONFIDENCE = 0.95
TRANSISTOR_SAMPLES = 12
PLOT_LIMIT_BYTES = 100_000

# input pair and mirror load of circuits/buffer.spice
PAIR = ("xmp1", "xmp2")
LOAD = ("xmn1", "xmn2")
# a device longer than the kit's 10 um is a stack of instances named after it with a letter (xmn1a, xmn1b)
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+buffer\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SIZE = re.compile(r"\b(w|l)\s*=\s*([0-9.eE+-]+)u\b")
MULTIPLIER = re.compile(r"\bm\s*=", re.IGNORECASE)
KIT_PARAMETER = re.compile(r"^\.param\s+sg13g2_(hv_[np]mos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)\s*$", re.MULTILINE)
OPERATING = re.compile(r"^(gm|id|gds|gmb)_(x\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
VOLTAGE = re.compile(r"^v_(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
# the buffer's ports as the operating deck wires them, in unity gain
PORTS = {"vdd": "VDD", "vss": "0", "inp": "INP", "inn": "VOUT", "vout": "VOUT", "vbp": "VBP", "vbpc": "VBPC",
         "enb": "ENB"}
# the pair's current and its load's agree within this share, or a net was read wrongly
BRANCH_TOLERANCE = 1e-3
FIGURE = re.compile(r"^(inl_lsb|dnl_lsb|min_step_lsb|signed_offset_mv)\s*=\s*(\S+)\s*$", re.MULTILINE)


class YieldError(RuntimeError):
    pass


# specification rows
def rows(path=None):
    """Bars of the rows that the yield covers, by row name."""
    path = pathlib.Path(path or LIMITS)
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    table = tomllib.loads(path.read_text())
    found = {row["name"]: row for row in table.get("spec", [])}
    wanted = {"inl": "max", "inl_stretch": "max", "dnl": "max", "monotonic": "min", "offset": "max",
              "offset_stretch": "max"}
    bars = {}
    for name, side in wanted.items():
        if name not in found or side not in found[name]:
            raise YieldError(f"{path} has no row {name} with a {side} bar")
        bars[name] = float(found[name][side])
    return bars


# kit and netlist figures
def kit_mismatch(path=None):
    """Per-device mismatch of the hv MOS from the kit: VT (V um), current factor (um), width and length (m)."""
    path = pathlib.Path(path) if path else spice.pdk_root() / KIT_MISMATCH
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    figures = {}
    for device, name, value in KIT_PARAMETER.findall(path.read_text()):
        figures.setdefault(f"sg13_{device}", {})[name] = float(value)
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        missing = {"delvto", "factuo", "dw", "dl"} - set(figures.get(device, {}))
        if missing:
            raise YieldError(f"{path} gives no {', '.join(sorted(missing))} for {device}")
    return figures


class Device(typing.NamedTuple):
    model: str
    width: float
    length: float
    device: str
    drain: str
    gate: str
    source: str
    bulk: str = "vss"
    parameters: str = ""


def owner(instance):
    """The pair or load device that an instance belongs to, alone or as one segment of a stack, or None."""
    for device in PAIR + LOAD:
        if instance == device or (instance[:-1] == device and instance[-1].isalpha()):
            return device
    return None


def buffer_devices(path=None):
    """Model, width and length (um), device and nodes of every instance of the input pair and the mirror load."""
    path = pathlib.Path(path or ROOT / "circuits" / "buffer.spice")
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    devices = {}
    for line in path.read_text().splitlines():
        found = DEVICE.match(line.strip())
        if not found or owner(found.group(1).lower()) is None:
            continue
        name = found.group(1).lower()
        parameters = found.group(7).strip()
        if MULTIPLIER.search(parameters):
            raise YieldError(f"{path}: {name} has m=, which gives every copy one mismatch draw")
        sizes = dict(SIZE.findall(parameters))
        if set(sizes) != {"w", "l"}:
            raise YieldError(f"{path}: no width and length in {line.strip()!r}")
        drain, gate, source, bulk = (node.lower() for node in found.group(2, 3, 4, 5))
        devices[name] = Device(found.group(6).lower(), float(sizes["w"]), float(sizes["l"]), owner(name), drain, gate,
                               source, bulk, parameters)
    missing = [name for name in PAIR + LOAD if not any(device.device == name for device in devices.values())]
    if missing:
        raise YieldError(f"{path} has no device {', '.join(missing)}")
    models = {group: {device.model for device in devices.values() if device.device in names}
              for group, names in (("pair", PAIR), ("load", LOAD))}
    if models["pair"] != {"sg13_hv_pmos"} or models["load"] != {"sg13_hv_nmos"}:
        raise YieldError(f"{path}: the pair must be sg13_hv_pmos and the load sg13_hv_nmos")
    stacks(devices)
    return devices


def stacks(devices):
    """The instances of each device in series order from its source, checked to form one chain under one gate."""
    found = {}
    for name in PAIR + LOAD:
        members = {instance: device for instance, device in devices.items() if device.device == name}
        if len({device.gate for device in members.values()}) != 1:
            raise YieldError(f"the instances of {name} do not share one gate")
        drains = {device.drain for device in members.values()}
        starts = [instance for instance, device in members.items() if device.source not in drains]
        chain = starts if len(starts) == 1 else []
        while chain and len(chain) < len(members):
            following = [instance for instance, device in members.items() if device.source == members[chain[-1]].drain]
            if len(following) != 1:
                break
            chain.append(following[0])
        if len(chain) != len(members):
            raise YieldError(f"the instances of {name} ({', '.join(sorted(members))}) are not one series stack")
        found[name] = chain
    return found


def shares(segments):
    """Share of each segment's own current error that reaches the stack's current, with the gate and both ends held.

    segments holds (gm, gds, gmb) of each segment from the source end. A segment's current is
    gds (v_drain - v_source) - (gm + gmb) v_source + error, and the same current flows through every segment.
    """
    count = len(segments)
    if count == 1:
        return np.ones(1)
    # unknowns: the count - 1 inner node voltages, then the stack current
    matrix = np.zeros((count, count))
    for index, (gm, gds, gmb) in enumerate(segments):
        if index > 0:
            matrix[index, index - 1] = -gds - gm - gmb
        if index < count - 1:
            matrix[index, index] = gds
        matrix[index, -1] = -1.0
    # each column of the solution is the response to one segment's unit error
    response = np.linalg.solve(matrix, -np.eye(count))
    return response[-1]


def offset_terms(devices, kit, operating, conductances=None):
    """Sigma (V) of each instance's threshold and current-factor share of the input-referred offset.

    A load device's error is a current, gm times its VT step or ID times its current-factor step, and reaches the
    input divided by the pair's gm. In a stack, each segment's error reaches the stack's current scaled by its share,
    which needs the gds and gmb of every segment (conductances).
    """
    chains = stacks(devices)
    weights = {}
    for name, chain in chains.items():
        for instance in chain:
            gm, current = operating[instance]
            if not (gm > 0 and current > 0):
                raise YieldError(f"{instance} has gm {gm:.4g} S and ID {current:.4g} A at mid-scale")
        if len(chain) == 1:
            weights[chain[0]] = 1.0
            continue
        missing = [instance for instance in chain if instance not in (conductances or {})]
        if missing:
            raise YieldError(f"no gds and gmb of {', '.join(missing)}, which the stack {name} needs")
        segments = [(operating[instance][0], *conductances[instance]) for instance in chain]
        weights.update(zip(chain, shares(segments)))
    pair_gm = np.mean([sum(weights[instance] * operating[instance][0] for instance in chains[name]) for name in PAIR])
    terms = []
    for name in PAIR + LOAD:
        for instance in chains[name]:
            model, width, length = devices[instance][:3]
            gm, current = operating[instance]
            figures = kit[model]
            area = width * length
            threshold = figures["delvto"] / math.sqrt(area)
            factor = math.hypot(figures["factuo"] / math.sqrt(area), figures["dw"] / (width * 1e-6),
                                figures["dl"] / (length * 1e-6))
            terms.append((instance, "threshold", threshold * weights[instance] * gm / pair_gm))
            terms.append((instance, "current factor", factor * weights[instance] * current / pair_gm))
    return terms


def offset_sigma(terms):
    return math.sqrt(sum(sigma**2 for _, _, sigma in terms))


# block simulations
def netlist(folder):
    """The extracted leaf blocks in one file."""
    parts = ["* Written by model/yield_estimate.py: the extractions of " + ", ".join(EXTRACTED)]
    for cell, path in EXTRACTED.items():
        if not path.is_file():
            raise YieldError(f"{path} is missing: run `signoff extract {EXTRACTED_BY[cell]} {cell}`")
        parts.append(path.read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def header(corner, folder):
    """The corner's models and parameters, with the simulator options of the configuration."""
    options = tomllib.loads((ROOT / CONFIG).read_text()).get("spice", {}).get("options", "")
    path = folder / "header.spice"
    path.write_text(f"* {corner}, written by model/yield_estimate.py\n{spice.header(corner)}"
                    + (f".option {options}\n" if options else ""))
    return path


def buffer_ports(path=None):
    """The buffer's ports in the order of its subcircuit line."""
    path = pathlib.Path(path or ROOT / "circuits" / "buffer.spice")
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    found = SUBCIRCUIT.search(path.read_text())
    if found is None:
        raise YieldError(f"{path} has no .subckt buffer line")
    ports = [port.lower() for port in found.group(1).split()]
    unknown = [port for port in ports if port not in PORTS]
    if unknown or len(ports) != len(set(ports)):
        raise YieldError(f"{path}: ports {', '.join(unknown) or ' '.join(ports)} are not the buffer's")
    return ports


def device_nets(devices):
    """Every net that a terminal of the pair or load touches, in a fixed order."""
    return sorted({net for device in devices.values() for net in (device.drain, device.gate, device.source, device.bulk)})


def operating_deck(header_path, netlist_path, devices, ports):
    """The buffer in unity gain at mid-scale, printing the voltage of every net of its pair and load.

    Nets are read by name, which an extracted buffer keeps, and no device is named, since extraction renames them.
    """
    lines = [
        "buffer node voltages at mid-scale, for the weights of the offset",
        "* Written by model/yield_estimate.py; not committed, written again on every run.",
        f".include {header_path}",
        f".include {netlist_path}",
        "vdd VDD 0 {vdd}",
        f"vin INP 0 {MID_SCALE}",
        "xbias VDD 0 VDD VBP VBPC ENB bias",
        f"xbuffer {' '.join(PORTS[port] for port in ports)} buffer",
        "cload VOUT 0 10p",
        ".control",
        "* no transient fallback for a failed operating point",
        "optran 1 1 1 0 1u 0",
        "op",
    ]
    for net in device_nets(devices):
        outside = PORTS.get(net) if net in ports else None
        if outside == "0":
            continue
        lines += [f"let v_{net} = v({outside or f'xbuffer.{net}'})", f"print v_{net}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_voltages(log, nets, ports):
    """Voltage of every net, as the operating deck printed them; the ground net is 0 V."""
    found = {name.lower(): value for name, value in VOLTAGE.findall(log)}
    voltages = {}
    for net in nets:
        if net in ports and PORTS[net] == "0":
            voltages[net] = 0.0
            continue
        try:
            voltages[net] = float(found[net])
        except (KeyError, ValueError):
            raise YieldError(f"the operating point printed no voltage of net {net}") from None
        if not math.isfinite(voltages[net]):
            raise YieldError(f"the operating point printed {found[net]} for net {net}")
    return voltages


def replica_deck(header_path, devices, voltages):
    """Each device of the pair and load alone, its terminals held at the buffer's node voltages.

    Its gm, ID, gds and gmb there are those of the device in the buffer, read from a copy that this deck names itself.
    """
    lines = [
        "buffer pair and load copied at their node voltages, for the weights of the offset",
        "* Written by model/yield_estimate.py; not committed, written again on every run.",
        f".include {header_path}",
        "",
        "* nets at the buffer's voltages",
    ]
    lines += [f"vnet_{net} net_{net} 0 {voltage:.12g}" for net, voltage in voltages.items()]
    lines += ["", "* copies of the devices"]
    for name, device in devices.items():
        nets = " ".join(f"net_{net}" for net in (device.drain, device.gate, device.source, device.bulk))
        lines.append(f"xcopy_{name} {nets} {device.model} {device.parameters}")
    lines += [
        ".control",
        "* no transient fallback for a failed operating point",
        "optran 1 1 1 0 1u 0",
        "op",
    ]
    for name, device in devices.items():
        probe = f"@n.xcopy_{name}.n{device.model}"
        lines += [f"let gm_{name} = abs({probe}[gm])", f"let id_{name} = abs({probe}[ids])",
                  f"let gds_{name} = abs({probe}[gds])", f"let gmb_{name} = abs({probe}[gmb])",
                  f"print gm_{name} id_{name} gds_{name} gmb_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_branches(devices, operating):
    """Refuse an operating point whose pair device and load stack carry different currents."""
    chains = stacks(devices)
    for pair in PAIR:
        drain = devices[chains[pair][-1]].drain
        loads = [name for name in LOAD if devices[chains[name][-1]].drain == drain]
        if len(loads) != 1:
            raise YieldError(f"{pair} drives {len(loads)} load stacks on net {drain}, not one")
        branch = chains[pair] + chains[loads[0]]
        currents = np.array([operating[name][1] for name in branch])
        spread = (currents.max() - currents.min()) / currents.max()
        if not spread <= BRANCH_TOLERANCE:
            raise YieldError(f"the currents of {', '.join(branch)} differ by {100 * spread:.3g} %, so a net voltage "
                             "was read wrongly")


def operating_point(header_path, netlist_path, devices, folder, ports=None):
    """gm and ID, and gds and gmb, of every device of the pair and load, from the buffer's node voltages alone."""
    ports = ports or buffer_ports()
    nets = device_nets(devices)
    log = spice.run(operating_deck(header_path, netlist_path, devices, ports), folder / "operating", minutes=5)
    voltages = read_voltages(log, nets, ports)
    log = spice.run(replica_deck(header_path, devices, voltages), folder / "copies", minutes=5)
    operating = read_operating(log, tuple(devices))
    check_branches(devices, operating)
    return operating, read_conductances(log, tuple(devices))


def read_operating(log, names=PAIR + LOAD):
    """gm and ID of every named instance, as the operating point printed them."""
    found = read_figures(log)
    operating = {}
    for name in names:
        if not {"gm", "id"} <= set(found.get(name, {})):
            raise YieldError(f"the operating point printed no gm and ID of {name}")
        operating[name] = (found[name]["gm"], found[name]["id"])
    return operating


def read_conductances(log, names):
    """gds and gmb of every named instance, which the stacks' shares need."""
    found = read_figures(log)
    conductances = {}
    for name in names:
        if not {"gds", "gmb"} <= set(found.get(name, {})):
            raise YieldError(f"the operating point printed no gds and gmb of {name}")
        conductances[name] = (found[name]["gds"], found[name]["gmb"])
    return conductances


def read_figures(log):
    found = {}
    for kind, name, value in OPERATING.findall(log):
        found.setdefault(name.lower(), {})[kind] = float(value)
    return found


def blocks(corner, jobs, devices):
    """Nominal taps, the buffer's equations and the operating point of its pair and load at one corner."""
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    header_path = header(corner, folder)
    netlist_path = netlist(folder)
    vref = float(spice.corners()[corner]["params"]["vref"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        buffer_run = pool.submit(bench.simulate, "model_buffer", header_path, netlist_path, folder, 10)
        taps_run = pool.submit(bench.simulate, "taps", header_path, netlist_path, folder, 10)
        taps = bench.read_taps(taps_run.result(), vref)
        buffer, _, _ = bench.read_buffer(buffer_run.result())
    print(f"yield: {corner}: buffer operating point", flush=True)
    operating, conductances = operating_point(header_path, netlist_path, devices, folder)
    top = taps_measure.read(folder / "taps" / taps_measure.FILE)[1]
    return taps, top, buffer, operating, conductances


# samples
def string_errors(samples, seed):
    """Tap error of drawn strings in LSB of the string, taps 0 to 255, mean 0 as on silicon."""
    coarse, fine = CHOSEN.draw(samples, seed, mean=0.0)
    return tap_inl(coarse.sum(axis=2), fine)[:, :CODES]


def offset_draws(terms, samples, seed):
    """Input-referred random offset (V) of each sample, from a stream apart from the string's."""
    generator = np.random.default_rng([seed, 1])
    sigmas = np.array([sigma for _, _, sigma in terms])
    return generator.standard_normal((samples, sigmas.size)) @ sigmas


def figures(taps, top, buffer, errors, offsets):
    """Worst |INL| and |DNL|, smallest step (LSB), |offset| (V) and INL at every judged code of each sample."""
    taps = np.asarray(taps, dtype=float)
    errors = np.asarray(errors, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if taps.shape != (CODES,) or not np.all(np.isfinite(taps)):
        raise YieldError(f"nominal taps must be {CODES} numbers, got shape {taps.shape}")
    if errors.ndim != 2 or errors.shape[1] != CODES or errors.shape[0] != offsets.size:
        raise YieldError(f"tap errors {errors.shape} and offsets {offsets.shape} do not describe the same samples")
    # codes under FIRST are never judged
    vin = (taps[None, :] + errors * top / CODES + offsets[:, None])[:, FIRST:LAST + 1]
    vout = buffer(vin)
    codes = np.empty(vout.shape)
    dnl = np.empty(len(vout))
    step = np.empty(len(vout))
    for index, sample_out in enumerate(vout):
        codes[index], sample_dnl = linearity(sample_out, 0, LAST - FIRST)
        dnl[index] = np.abs(sample_dnl[1:]).max()
        step[index] = (sample_dnl[1:] + 1.0).min()
    offset = np.abs(buffer(MID_SCALE + offsets) - MID_SCALE)
    return {"inl": np.abs(codes).max(axis=1), "dnl": dnl, "step": step, "offset": offset, "inl_codes": codes}


def passing(values, maximum=None, minimum=None):
    """Count of samples that meet the bar, the bar itself included."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise YieldError("a yield needs a non-empty list of finite figures")
    keep = np.ones(values.size, dtype=bool)
    if maximum is not None:
        keep &= values <= maximum
    if minimum is not None:
        keep &= values >= minimum
    return int(keep.sum())


def miss_bound(passed, total, confidence=CONFIDENCE):
    """Upper bound of the fraction missed, Clopper-Pearson at the given confidence."""
    failed = total - passed
    if failed >= total:
        return 1.0
    return float(beta_distribution.ppf(confidence, failed + 1, total - failed))


def tail_yield(mean, sigma, bar):
    """Share of parts whose offset lies within +-bar, for a Gaussian offset of this mean and sigma."""
    if not (sigma > 0 and bar > 0 and math.isfinite(mean)):
        raise YieldError(f"a Gaussian tail needs a positive sigma and bar, got mean {mean}, sigma {sigma}, bar {bar}")
    return 1.0 - float(norm.sf((bar - mean) / sigma) + norm.sf((bar + mean) / sigma))


def statistics(values):
    values = np.asarray(values, dtype=float)
    return float(values.mean()), float(values.std(ddof=1)), float(np.percentile(values, 99))


def yields(results, bars):
    """(label, passed, total) of every bar."""
    total = results["inl"].size
    return [
        (f"INL <= {bars['inl']:g} LSB", passing(results["inl"], maximum=bars["inl"]), total),
        (f"INL <= {bars['inl_stretch']:g} LSB (stretch)", passing(results["inl"], maximum=bars["inl_stretch"]), total),
        (f"DNL <= {bars['dnl']:g} LSB", passing(results["dnl"], maximum=bars["dnl"]), total),
        ("monotonic", passing(results["step"], minimum=bars["monotonic"]), total),
        (f"offset <= {bars['offset']:g} mV", passing(results["offset"] * 1e3, maximum=bars["offset"]), total),
        (f"offset <= {bars['offset_stretch']:g} mV (stretch)",
         passing(results["offset"] * 1e3, maximum=bars["offset_stretch"]), total),
    ]


# transistor runs
def transistor_run(bench_name, corner, jobs, signoff, config=CONFIG, samples=TRANSISTOR_SAMPLES):
    out = FOLDER / "transistors" / f"{bench_name}_{corner}"
    command = [signoff, "sim", config, bench_name, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    print(f"yield: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / "transistors").mkdir(parents=True, exist_ok=True)
    (FOLDER / "transistors" / f"{bench_name}_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise YieldError(f"signoff sim {bench_name} at {corner} exited {done.returncode}")
    return out


def read_transistor_samples(out, bench_name, corner, name):
    """The figure of every mismatch sample, seeds 1 to 12 in order, from the deck's log, its post script's or a command
    bench's."""
    values = []
    for sample in range(1, TRANSISTOR_SAMPLES + 1):
        folder = pathlib.Path(out) / "spec" / bench_name / f"{corner}_sample_{sample}"
        if not (folder / "run.log").is_file():
            raise YieldError(f"{folder / 'run.log'} is missing")
        text = "\n".join((folder / log).read_text() for log in ("run.log", "post.log", "command.log")
                          if (folder / log).is_file())
        found = [value for key, value in FIGURE.findall(text) if key == name]
        try:
            value = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise YieldError(f"{folder} prints {name} {len(found)} times, or not as a number")
        values.append(value)
    return np.array(values)


def transistor_inl(out, corner):
    """Endpoint INL (LSB) at codes FIRST..LAST of every mismatch sample, from the bench's own sweeps."""
    samples = []
    for sample in range(1, TRANSISTOR_SAMPLES + 1):
        folder = pathlib.Path(out) / "spec" / "linearity" / f"{corner}_sample_{sample}"
        codes, tree = linearity_measure.read_tree(folder / linearity_measure.TREE_FILE)
        vin, vout = linearity_measure.read_buffer(folder / linearity_measure.BUFFER_FILE)
        codes, level, _ = linearity_measure.compose(codes, tree, vin, vout)
        samples.append(linearity(linearity_measure.transfer(codes, level), 0, LAST - FIRST)[0])
    return np.array(samples)


def array_inl(out, corner, samples):
    """Endpoint INL (LSB) at codes FIRST..LAST of the extracted array's taps, every mismatch sample."""
    found = []
    for sample in range(1, samples + 1):
        taps, _ = taps_measure.read(pathlib.Path(out) / "spec" / "taps" / f"{corner}_sample_{sample}" / taps_measure.FILE)
        found.append(linearity(taps[FIRST - 1:LAST], 0, LAST - FIRST)[0])
    return np.array(found)


def string_check(corner, results, samples, jobs, signoff, rerun):
    """The extracted array alone under the kit's mismatch: INL sigma of all samples and of seeds 1 to 12."""
    out = FOLDER / "transistors" / f"taps_{corner}"
    if rerun:
        out = transistor_run("taps", corner, jobs, signoff, "signoff/ladder.toml", samples)
    codes = array_inl(out, corner, samples)
    for label, subset in ((f"seeds 1 to {samples}", codes), (f"seeds 1 to {TRANSISTOR_SAMPLES}",
                                                             codes[:TRANSISTOR_SAMPLES])):
        worst, model_sigma, sigma, ratio, share = code_sigma(results["inl_codes"], subset)
        error = sigma / math.sqrt(2 * (len(subset) - 1))
        print(f"yield: {corner}: array alone, {label}: INL sigma at code {worst} {sigma:.4f} +- {error:.4f} LSB "
              f"against {model_sigma:.4f} in the model; pooled over codes {FIRST + 1} to {LAST - 1}, array over "
              f"model {ratio:.3f}; worst |INL| mean {np.abs(subset).max(axis=1).mean():.4f} LSB", flush=True)
    return codes


def code_sigma(model_codes, transistor_codes):
    """INL sigma at the model's worst code, the pooled ratio of sigmas over the inner codes, and the share of
    the model's own groups of as many samples whose sigma there lies as far from the model's or farther."""
    model_sigma = model_codes.std(axis=0, ddof=1)
    sigma = transistor_codes.std(axis=0, ddof=1)
    inner = slice(1, -1)
    worst = int(np.argmax(model_sigma[inner])) + 1
    ratio = math.sqrt(np.mean(sigma[inner] ** 2) / np.mean(model_sigma[inner] ** 2))
    size = len(transistor_codes)
    groups = model_codes[:len(model_codes) // size * size, worst].reshape(-1, size).std(axis=1, ddof=1)
    share = float(np.mean(np.abs(groups - model_sigma[worst]) >= abs(sigma[worst] - model_sigma[worst])))
    return FIRST + worst, float(model_sigma[worst]), float(sigma[worst]), ratio, share


def agreement(model, transistors):
    """Model mean and sigma against the samples', in standard errors of the samples."""
    transistors = np.asarray(transistors, dtype=float)
    count = transistors.size
    sigma = transistors.std(ddof=1)
    mean_error = sigma / math.sqrt(count)
    sigma_error = sigma / math.sqrt(2 * (count - 1))
    model_mean, model_sigma = float(np.mean(model)), float(np.std(model, ddof=1))
    return {
        "model_mean": model_mean, "mean": float(transistors.mean()), "mean_error": mean_error,
        "mean_z": (model_mean - transistors.mean()) / mean_error,
        "model_sigma": model_sigma, "sigma": float(sigma), "sigma_error": sigma_error,
        "sigma_z": (model_sigma - sigma) / sigma_error,
    }


def compare(corner, results, offset_sigma_model, jobs, signoff, rerun):
    linearity_out = FOLDER / "transistors" / f"linearity_{corner}"
    buffer_out = FOLDER / "transistors" / f"buffer_{corner}"
    if rerun:
        linearity_out = transistor_run("linearity", corner, jobs, signoff)
        buffer_out = transistor_run("buffer", corner, jobs, signoff)
    inl = read_transistor_samples(linearity_out, "linearity", corner, "inl_lsb")
    codes = transistor_inl(linearity_out, corner)
    if not np.allclose(np.abs(codes).max(axis=1), inl, atol=2e-5):
        raise YieldError(f"the INL read from the {corner} sweeps differs from the bench's printed inl_lsb")
    worst, model_sigma, sigma, ratio, share = code_sigma(results["inl_codes"], codes)
    error = sigma / math.sqrt(2 * (TRANSISTOR_SAMPLES - 1))
    print(f"yield: {corner}: INL sigma at code {worst}, model {model_sigma:.4f} against {sigma:.4f} +- {error:.4f} "
          f"LSB on transistors ({(model_sigma - sigma) / error:+.2f} standard errors; {100 * share:.0f} % of the "
          f"model's groups of {TRANSISTOR_SAMPLES} lie as far off); pooled over codes {FIRST + 1} to {LAST - 1}, "
          f"transistors over model {ratio:.3f}", flush=True)
    offset = read_transistor_samples(buffer_out, "buffer", corner, "signed_offset_mv")
    found = agreement(results["inl"], inl)
    print(f"yield: {corner}: worst |INL|, model mean {found['model_mean']:.4f} LSB against {found['mean']:.4f} "
          f"+- {found['mean_error']:.4f} LSB on transistors ({found['mean_z']:+.2f} standard errors), sigma "
          f"{found['model_sigma']:.4f} against {found['sigma']:.4f} +- {found['sigma_error']:.4f} LSB "
          f"({found['sigma_z']:+.2f})", flush=True)
    print(f"yield: {corner}: transistor worst |INL| of seeds 1 to 12: {' '.join(f'{value:.4f}' for value in inl)}")
    sigma = offset.std(ddof=1)
    print(f"yield: {corner}: offset sigma, model {offset_sigma_model * 1e3:.3f} mV against {sigma:.3f} "
          f"+- {sigma / math.sqrt(2 * (offset.size - 1)):.3f} mV on transistors, transistor mean "
          f"{offset.mean():+.3f} mV", flush=True)
    return found, inl, offset


# report
def plot(results, bars, corner, seed, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    axes[0].hist(results["inl"], bins=60, color="tab:blue")
    for bar, style in ((bars["inl"], "-"), (bars["inl_stretch"], "--")):
        axes[0].axvline(bar, color="tab:red", linestyle=style, label=f"{bar:g} LSB")
    axes[0].set_xlabel("worst |INL|, codes 32 to 255 (LSB)")
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=8)
    axes[1].hist(results["offset"] * 1e3, bins=60, color="tab:green")
    for bar, style in ((bars["offset"], "-"), (bars["offset_stretch"], "--")):
        axes[1].axvline(bar, color="tab:red", linestyle=style, label=f"{bar:g} mV")
    axes[1].set_xlabel("|offset| at 0.6 V in (mV)")
    axes[1].legend(fontsize=8)
    figure.suptitle(f"Model at {corner}, {results['inl'].size} samples, seed {seed} (extracted array, buffer schematic)",
                    fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    size = path.stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise YieldError(f"{path} is {size} bytes, over {PLOT_LIMIT_BYTES}")
    print(f"yield: wrote {path.relative_to(ROOT)} ({size} bytes)")


def report(corner, taps, top, buffer, terms, results, bars):
    nominal_inl, nominal_dnl = linearity(buffer(taps))
    tap_only = np.abs(linearity(taps)[0]).max()
    print(f"yield: {corner}: extracted array INL {tap_only:.4f} LSB at the taps, nominal DAC INL "
          f"{np.abs(nominal_inl).max():.4f} and DNL {np.abs(nominal_dnl[1:]).max():.4f} LSB, VREFH {top:.6f} V")
    print(f"yield: {corner}: buffer offset {buffer.offset_at(MID_SCALE) * 1e3:+.4f} mV at {MID_SCALE} V, gain "
          f"{buffer.gain_between(taps[FIRST], taps[LAST]):.6f} over codes {FIRST} to {LAST}, knee "
          f"{buffer.knee * 1e3:.4f} mV, floor {buffer.floor * 1e3:.4f} mV")
    shares = ", ".join(f"{name} {kind} {sigma * 1e3:.3f}" for name, kind, sigma in terms)
    print(f"yield: {corner}: offset sigma {offset_sigma(terms) * 1e3:.3f} mV from {shares} mV")
    for label, passed, total in yields(results, bars):
        bound = miss_bound(passed, total)
        print(f"yield: {corner}: {label}: {100 * passed / total:.3f} % ({passed} of {total}; at most "
              f"{100 * bound:.3f} % missed at {100 * CONFIDENCE:.0f} % confidence)")

    # the tail judges the offset, since a miss rate of 1e-4 is too rare to count in the samples
    mean = buffer.offset_at(MID_SCALE)
    slope = (buffer(MID_SCALE + 1e-3) - buffer(MID_SCALE - 1e-3)) / 2e-3
    sigma = offset_sigma(terms) * float(slope)
    for name, label in (("offset", ""), ("offset_stretch", " (stretch)")):
        share = tail_yield(mean * 1e3, sigma * 1e3, bars[name])
        print(f"yield: {corner}: offset <= {bars[name]:g} mV{label}, Gaussian tail of mean {mean * 1e3:+.4f} mV and "
              f"sigma {sigma * 1e3:.4f} mV: {100 * share:.4f} % ({1e6 * (1 - share):.1f} ppm missed)")
    for name, unit, scale in (("inl", "LSB", 1), ("dnl", "LSB", 1), ("step", "LSB", 1), ("offset", "mV", 1e3)):
        mean, sigma, high = statistics(results[name] * scale)
        print(f"yield: {corner}: {name}: mean {mean:.4f}, sigma {sigma:.4f}, 99th percentile {high:.4f} {unit}")
    print(f"yield: {corner}: step: 1st percentile {np.percentile(results['step'], 1):.4f} LSB, smallest "
          f"{results['step'].min():.4f} LSB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="yield of the DAC on the model, fed by block simulations")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--compare", nargs="*", default=[], metavar="CORNER",
                        help="compare with the 12 transistor samples of the linearity and buffer benches here")
    parser.add_argument("--reuse", action="store_true", help="read transistor runs already in build/yield/transistors")
    parser.add_argument("--array-samples", type=int, default=0, metavar="N",
                        help="also run the extracted array alone under mismatch at tt, N samples")
    parser.add_argument("--signoff", default="signoff")
    options = parser.parse_args(argv)
    unknown = [corner for corner in options.corners + options.compare if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    if not 1 <= options.jobs <= 2:
        parser.error("at most two simulations run at once")

    print(f"yield: {options.samples} samples a corner, seed {options.seed}, "
          f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC", flush=True)
    try:
        bars = rows()
        kit = kit_mismatch()
        devices = buffer_devices()
        errors = string_errors(options.samples, options.seed)
        for corner in options.corners:
            taps, top, buffer, operating, conductances = blocks(corner, options.jobs, devices)
            terms = offset_terms(devices, kit, operating, conductances)
            print(f"yield: {corner}: gm and ID at mid-scale, "
                  + ", ".join(f"{name} {gm * 1e6:.2f} uS {current * 1e6:.3f} uA" for name, (gm, current)
                              in operating.items()), flush=True)
            offsets = offset_draws(terms, options.samples, options.seed)
            results = figures(taps, top, buffer, errors, offsets)
            report(corner, taps, top, buffer, terms, results, bars)
            if corner == "tt":
                plot(results, bars, corner, options.seed)
            if corner in options.compare:
                compare(corner, results, offset_sigma(terms), options.jobs, options.signoff, not options.reuse)
            if corner == "tt" and options.array_samples:
                string_check(corner, results, options.array_samples, options.jobs, options.signoff,
                             not options.reuse)
    except (YieldError, MeasureError, ModelError, bench.BenchError, spice.SimulationError) as error:
        print(f"yield: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
