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
from model.dac import CODES, FIRST, LAST, MID_SCALE, Buffer, BufferCurve, Dac, Dynamics, ModelError, String, Tree, \
    linearity
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DEFAULT_JOBS = 4
# block decks that run DC analyses alone, on the netlist without its capacitors
DC_BLOCKS = ("model_tree", "model_string")


# raised by model/fault_record.py when its patch does not apply
class BenchError(RuntimeError):
    pass


def simulate(name, header, netlist, folder, minutes, text=None):
    """Run one deck in its own folder; any ngspice error or fallback operating point raises."""
    path = BENCHES / f"{name}.sp"
    deck = spice.signoff_deck(path.read_text() if text is None else text, header, netlist, path.name)
    if name in DC_BLOCKS:
        spice.require_dc(deck, path.name)
    print(f"model: running {name}\n", end="", flush=True)
    log = spice.run(deck, folder / name, minutes=minutes)
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    spent = f"analysis {', '.join(cpu)} s" if cpu else "no analysis time printed"
    print(f"model: {name} done, {spent}\n", end="", flush=True)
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


def read_string(folder, vref):
    """The string's resistors from its two operating points, and how far the network misses the second."""
    reference, top = taps_measure.read(folder / "model_string_taps.txt")
    test, test_top = taps_measure.read(folder / "model_string_test.txt")
    if not 0 < top < vref:
        raise MeasureError(f"VREFH reads {top:.6g} V against a {vref:.6g} V reference")
    reference = np.concatenate([[0.0], reference, [top]])
    test = np.concatenate([[0.0], test, [test_top]])
    string = String.from_operating_points(reference, test, generate_model.TEST_TAP, generate_model.STRING_TEST_CURRENT,
                                          vref, generate_model.SOURCE)
    return string, float(np.abs(string_response(string) - test).max())


def string_response(string):
    """Taps of the solved network with the reference at 0 V and the test currents on."""
    drive = np.zeros(string.taps)
    units = string.fine.shape[1]
    drive[np.arange(string.fine.shape[0]) * units + generate_model.TEST_TAP - 1] = generate_model.STRING_TEST_CURRENT
    return np.concatenate([[0.0], string.solve(drive)])


def read_buffer(folder):
    """The buffer's equations and, as a cross-check, its table, both from the DC sweep, and its dynamics."""
    _, (vin, vout) = read(folder / "model_buffer_dc.txt", 2)
    frequency, closed = read_loop(folder / "model_buffer_ac.txt")
    time, (step,) = read(folder / "model_buffer_step.txt", 1)
    return Buffer.from_sweep(vin, vout), BufferCurve(vin, vout), dynamics(frequency, closed, time, step)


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


def read_piece(folder, piece, count):
    """Level of VOUT and of the tree output at each window's sampling point, and the drift over its last third."""
    time, (vout, tree) = read(pathlib.Path(folder) / "model_dac.txt", 2)
    codes, starts, holds, roles = generate_model.sequence(piece, count)
    ends = np.array(starts) + np.array(holds)
    # the deck's stop time is typed to the picosecond
    if 0 < ends[-1] - time[-1] < 1e-12:
        ends[-1] = time[-1]
    sample = ends - generate_model.SAMPLE_BEFORE
    if time[-1] < sample[-1]:
        raise MeasureError(f"piece {piece + 1} of the staircase stops at {time[-1]:g} s, before its last window "
                           f"ends at {ends[-1]:g} s")
    earlier = ends - np.array(holds) / 3
    level = np.interp(sample, time, vout)
    drift = np.abs(level - np.interp(earlier, time, vout))
    tree_level = np.interp(sample, time, tree)
    settle = [measured_settle_time(time, vout, starts[index], ends[index])
              for index, role in enumerate(roles) if role == generate_model.STEP][1:]
    return codes, roles, level, tree_level, drift, settle


def read_dac(folders):
    """VOUT and the tree output of every code, the largest drift, the settling of the step windows, and the largest
    difference between a piece's first code and the same code measured by the piece above."""
    count = len(folders)
    vout, tree = np.full(CODES, np.nan), np.full(CODES, np.nan)
    drift, settle, boundary = 0.0, [], 0.0
    for piece, folder in enumerate(folders):
        codes, roles, level, tree_level, piece_drift, piece_settle = read_piece(folder, piece, count)
        settle += piece_settle
        for code, role, value, tree_value, moved in zip(codes, roles, level, tree_level, piece_drift):
            if role == generate_model.LEAD:
                if np.isnan(vout[code]):
                    raise MeasureError(f"piece {piece + 1} starts from code {code}, which the piece above never held")
                boundary = max(boundary, abs(value - vout[code]))
            elif role == generate_model.MEASURED:
                if not np.isnan(vout[code]):
                    raise MeasureError(f"the staircase measures code {code} twice")
                vout[code], tree[code] = value, tree_value
                drift = max(drift, moved)
    if np.isnan(vout).any():
        raise MeasureError(f"the staircase does not hold code {int(np.argmax(np.isnan(vout)))}")
    if len(settle) != 2:
        raise MeasureError(f"the staircase holds {len(settle)} settling windows, not 2")
    return vout, tree, float(drift), settle, float(boundary)


def run(folder, header, netlist, vref, jobs=2, pieces=1):
    folder = pathlib.Path(folder)
    blocks = ("model_tree", "model_string", "model_buffer")
    staircase = [f"model_dac_{piece + 1}" if pieces > 1 else "model_dac" for piece in range(pieces)]
    dc_netlist, removed = spice.write_without_capacitors(netlist, folder)
    print(f"model: {removed} capacitors left out of {dc_netlist.name} for the DC block decks", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # the pieces of the staircase first, so that the blocks run beside them
        # No clock limit of its own: signoff limits the whole bench, and a limit in seconds fails on a loaded machine.
        futures = {name: pool.submit(simulate, name, header, netlist, folder, None,
                                     generate_model.dac_deck(piece, pieces))
                   for piece, name in enumerate(staircase)}
        futures |= {name: pool.submit(simulate, name, header, dc_netlist if name in DC_BLOCKS else netlist, folder, None)
                    for name in blocks}
        folders = {name: future.result() for name, future in futures.items()}

    string, string_miss = read_string(folders["model_string"], vref)
    tree = read_tree(folders["model_tree"], vref)
    buffer, table, response = read_buffer(folders["model_buffer"])
    model = Dac.from_string(string, tree, buffer, response)
    # the table model: the same taps and tree, the buffer replayed from its sweep
    check = Dac(model.taps, model.tap_resistance, tree, table, response)
    measured = read_dac([folders[name] for name in staircase])
    return model, check, string, string_miss, measured


def report(model, check, string, string_miss, measured):
    simulated, tree_out, drift, settle, boundary = measured
    predicted = model.vout()
    error = np.abs(predicted - simulated)
    worst = int(np.argmax(error))
    table_error = np.abs(check.vout() - simulated)
    model_inl, model_dnl = linearity(predicted)
    sim_inl, sim_dnl = linearity(simulated)
    vin = model.vin()
    buffer = model.buffer
    fine = string.fine.sum(axis=1)
    print(f"model: string {string.voltages()[-1]:.6f} V at VREFH, coarse resistors {string.coarse.min() / 1e3:.3f} to "
          f"{string.coarse.max() / 1e3:.3f} kohm, fine strings {fine.min() / 1e3:.4f} to {fine.max() / 1e3:.4f} kohm, "
          f"mid-scale tap {model.tap_resistance[CODES // 2] / 1e3:.3f} kohm; the network misses the test operating "
          f"point by at most {string_miss * 1e6:.3f} uV")
    print(f"model: buffer offset {buffer.offset * 1e3:+.4f} mV at {MID_SCALE} V in, closed-loop gain "
          f"{buffer.gain:.7f}, knee {buffer.knee * 1e3:.4f} mV, floor {buffer.floor * 1e3:.4f} mV, "
          f"closed-loop bandwidth {model.dynamics.bandwidth / 1e6:.3f} MHz, slew {model.dynamics.slew_up / 1e6:.3f} "
          f"and {model.dynamics.slew_down / 1e6:.3f} V/us")
    print(f"model: tree path {model.tree.path_resistance.min() / 1e3:.2f} to {model.tree.path_resistance.max() / 1e3:.2f}"
          f" kohm, leakage moves the buffer input by at most {np.abs(vin - model.taps).max() * 1e6:.4f} uV")
    print(f"model: staircase drift over the last third of a window at most {drift * 1e6:.3f} uV; a piece's first "
          f"code differs from the piece above by at most {boundary * 1e6:.3f} uV")
    print(f"model: |model - transistors| {error.min() * 1e3:.4f} to {error.max() * 1e3:.4f} mV, worst at code {worst} "
          f"(model {predicted[worst] * 1e3:.4f} mV, transistors {simulated[worst] * 1e3:.4f} mV); the buffer's table "
          f"in place of its equations misses by at most {table_error.max() * 1e3:.4f} mV "
          f"(code {int(np.argmax(table_error))})")
    figures = {
        "error_mv": error.max() * 1e3,
        "error_code": worst,
        "error_above31_mv": error[FIRST:].max() * 1e3,
        "table_error_mv": table_error.max() * 1e3,
        "model_inl_lsb": np.abs(model_inl).max(),
        "sim_inl_lsb": np.abs(sim_inl).max(),
        "model_dnl_lsb": np.abs(model_dnl).max(),
        "sim_dnl_lsb": np.abs(sim_dnl).max(),
        "model_offset_mv": model.offset() * 1e3,
        "sim_offset_mv": (simulated[128] - tree_out[128]) * 1e3,
        "model_knee_mv": buffer.knee * 1e3,
        "model_floor_mv": buffer.floor * 1e3,
        "model_code0_mv": predicted[0] * 1e3,
        "sim_code0_mv": simulated[0] * 1e3,
        "model_settle_us": max(model.settle_time(64, 128), model.settle_time(128, 64)) * 1e6,
        "sim_settle_us": max(settle) * 1e6,
        "drift_uv": drift * 1e6,
        "boundary_uv": boundary * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return figures


def pieces_for(jobs):
    """Pieces of the staircase for this many ngspice runs at once.

    From three runs up, one run is left to the block simulations (the tree's sweep alone takes about a fifth of the
    staircase), so that they finish beside the pieces. With one or two, every run takes a piece and the blocks
    follow.
    """
    return jobs - 1 if jobs >= 3 else jobs


def main(argv=None):
    cores = os.environ.get("JOBS") or str(DEFAULT_JOBS)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(cores) if cores.isdigit() else 0,
                        help=f"ngspice runs at once (default: $JOBS, else {DEFAULT_JOBS})")
    parser.add_argument("--pieces", type=int, default=None,
                        help="pieces of the staircase (default: one run fewer than --jobs from three runs up)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error(f"at least one ngspice run at a time, not {options.jobs} (JOBS={cores!r})")
    pieces = pieces_for(options.jobs) if options.pieces is None else options.pieces
    if not 1 <= pieces <= len(generate_model.STAIRCASE):
        parser.error(f"the staircase splits into 1 to {len(generate_model.STAIRCASE)} pieces, not {pieces}")
    print(f"model: {pieces} pieces of the staircase, {options.jobs} ngspice runs at once", flush=True)
    try:
        folder = pathlib.Path(spice.signoff_variable("SIGNOFF_DIR", "the model bench"))
        vref = float(spice.signoff_variable("SIGNOFF_VREF", "the model bench"))
        header = spice.signoff_variable("SIGNOFF_HEADER", "the model bench")
        netlist = spice.signoff_variable("SIGNOFF_NETLIST", "the model bench")
        results = run(folder, header, netlist, vref, options.jobs, pieces)
        report(*results)
    except (MeasureError, ModelError, spice.SimulationError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
