"""Model bench: the blocks at one corner, the model built from them, and the whole DAC on transistors"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

from benches import generate_model
from measure import linearity as linearity_measure
from measure import taps as taps_measure
from measure.phase_margin import read_loop
from measure.settling import settle_time as measured_settle_time
from measure.waveform import MeasureError, read
from model.allocation import CHOSEN
from model.dac import CODES, FIRST, LAST, BufferCurve, Dac, Dynamics, ModelError, Tree, linearity
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAVES = ("ladder", "tree", "drivers", "buffer", "bias")
INCLUDE = re.compile(r"^\.include \$ROOT/circuits/(\w+)\.spice\s*$")
PARAMETERS = re.compile(r"^\.param\s+(vdd|vref)\b", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def command_deck(path, header, netlist):
    """A project deck with the corner's header and netlists in place of its own leaf cells and parameters."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    body = []
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found and found.group(1) in LEAVES or PARAMETERS.match(line):
            continue
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, header, netlist, folder, minutes):
    """Run one deck in its own folder; any ngspice error or fallback operating point raises."""
    deck = command_deck(BENCHES / f"{name}.sp", header, netlist)
    print(f"model: running {name}", flush=True)
    log = spice.run(deck, folder / name, minutes=minutes)
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    spent = f"analysis {', '.join(cpu)} s" if cpu else "no analysis time printed"
    print(f"model: {name} done, {spent}", flush=True)
    return folder / name


# block readers
def read_taps(folder, vref):
    """Voltage of every code's tap, code 0 at VREFL (ground)."""
    taps, top = taps_measure.read(folder / taps_measure.FILE)
    if not 0 < top <= vref:
        raise MeasureError(f"VREFH reads {top:.6g} V against a {vref:.6g} V reference")
    return np.concatenate([[0.0], taps])


def read_tree(folder, vref):
    codes, open_circuit = linearity_measure.read_tree(folder / "model_tree_open.txt")
    loaded_codes, loaded = linearity_measure.read_tree(folder / "model_tree_loaded.txt")
    for found in (codes, loaded_codes):
        if not np.array_equal(found, np.arange(CODES)):
            raise MeasureError("the tree sweep did not record codes 0 to 255 once each, in order")
    ideal = np.arange(CODES) * vref / CODES
    return Tree.from_sweeps(ideal, open_circuit, loaded, generate_model.TEST_CURRENT)


def read_buffer(folder):
    _, (vin, vout) = read(folder / "model_buffer_dc.txt", 2)
    frequency, closed = read_loop(folder / "model_buffer_ac.txt")
    time, (step,) = read(folder / "model_buffer_step.txt", 1)
    return BufferCurve(vin, vout), dynamics(frequency, closed, time, step)


def dynamics(frequency, closed, time, step):
    """Closed-loop -3 dB frequency, and the steepest rise and fall of the 0.6 V step."""
    magnitude = np.abs(closed) / abs(closed[0])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the closed-loop response never falls 3 dB within the sweep")
    k = below[0]
    level = 20 * np.log10(magnitude[k - 1:k + 1])
    share = (-3.0103 - level[0]) / (level[1] - level[0])
    bandwidth = 10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1]))
    slope = np.diff(step) / np.diff(time)
    rising = slope[time[1:] < 5e-6].max()
    falling = -slope[time[1:] >= 5e-6].min()
    if not (rising > 0 and falling > 0):
        raise MeasureError("the buffer step did not move the output both ways")
    return Dynamics(float(bandwidth), float(rising), float(falling))


def read_dac(folder):
    """VOUT and the tree output at the end of each code's staircase window, and the settling of the step windows."""
    time, (vout, tree) = read(folder / "model_dac.txt", 2)
    codes, starts, holds = generate_model.sequence()
    ends = np.array(starts) + np.array(holds)
    sample = ends - generate_model.SAMPLE_BEFORE
    if time[-1] < sample[-1]:
        raise MeasureError(f"the staircase stops at {time[-1]:g} s, before its last window ends at {ends[-1]:g} s")
    earlier = ends - np.array(holds) / 3
    level = np.interp(sample, time, vout)
    drift = np.abs(level - np.interp(earlier, time, vout))
    tree_level = np.interp(sample, time, tree)

    # staircase windows in code order
    order = np.argsort(codes[:CODES])
    if not np.array_equal(np.asarray(codes[:CODES])[order], np.arange(CODES)):
        raise MeasureError("the staircase does not hold every code once")
    settle = [measured_settle_time(time, vout, starts[index], ends[index]) for index in (CODES + 1, CODES + 2)]
    return level[order], tree_level[order], float(drift[:CODES].max()), settle


def tap_resistance():
    return CHOSEN.tap_resistance()[:CODES]


def run(folder, header, netlist, vref, jobs=2):
    folder = pathlib.Path(folder)
    names = ("taps", "model_tree", "model_buffer", "model_dac")
    minutes = {"model_dac": 30}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # the long staircase first, so that the blocks run beside it
        futures = {name: pool.submit(simulate, name, header, netlist, folder, minutes.get(name, 5))
                   for name in reversed(names)}
        folders = {name: future.result() for name, future in futures.items()}

    taps = read_taps(folders["taps"], vref)
    tree = read_tree(folders["model_tree"], vref)
    buffer, response = read_buffer(folders["model_buffer"])
    model = Dac(taps, tap_resistance(), tree, buffer, response)
    simulated, tree_out, drift, settle = read_dac(folders["model_dac"])
    return model, simulated, tree_out, drift, settle


def report(model, simulated, tree_out, drift, settle):
    predicted = model.vout()
    error = np.abs(predicted - simulated)
    worst = int(np.argmax(error))
    model_inl, model_dnl = linearity(predicted)
    sim_inl, sim_dnl = linearity(simulated)
    vin = model.vin()
    print(f"model: buffer offset {model.buffer.offset() * 1e3:+.4f} mV at 0.6 V in, gain "
          f"{model.buffer.gain(vin[FIRST], vin[LAST]):.6f} over codes {FIRST} to {LAST}, closed-loop bandwidth "
          f"{model.dynamics.bandwidth / 1e6:.3f} MHz, slew {model.dynamics.slew_up / 1e6:.3f} and "
          f"{model.dynamics.slew_down / 1e6:.3f} V/us")
    print(f"model: tree path {model.tree.path_resistance.min() / 1e3:.2f} to {model.tree.path_resistance.max() / 1e3:.2f}"
          f" kohm, leakage moves the buffer input by at most {np.abs(vin - model.taps).max() * 1e6:.4f} uV")
    print(f"model: staircase drift over the last third of a window at most {drift * 1e6:.3f} uV")
    print(f"model: |model - transistors| {error.min() * 1e3:.4f} to {error.max() * 1e3:.4f} mV, worst at code {worst} "
          f"(model {predicted[worst] * 1e3:.4f} mV, transistors {simulated[worst] * 1e3:.4f} mV)")
    figures = {
        "error_mv": error.max() * 1e3,
        "error_code": worst,
        "error_above31_mv": error[FIRST:].max() * 1e3,
        "model_inl_lsb": np.abs(model_inl).max(),
        "sim_inl_lsb": np.abs(sim_inl).max(),
        "model_dnl_lsb": np.abs(model_dnl).max(),
        "sim_dnl_lsb": np.abs(sim_dnl).max(),
        "model_offset_mv": model.offset() * 1e3,
        "sim_offset_mv": (simulated[128] - tree_out[128]) * 1e3,
        "model_settle_us": max(model.settle_time(64, 128), model.settle_time(128, 64)) * 1e6,
        "sim_settle_us": max(settle) * 1e6,
        "drift_uv": drift * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        vref = float(environment("SIGNOFF_VREF"))
        results = run(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vref, options.jobs)
        report(*results)
    except (BenchError, MeasureError, ModelError, spice.SimulationError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
