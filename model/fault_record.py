"""Model figures of the buffer with and without the planted mirror fault"""

import argparse
import datetime
import pathlib
import shutil
import subprocess
import sys

from model import bench
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "mirror_half_length.patch"
FOLDER = ROOT / "build" / "model-fault"
RECORD = ROOT / "runs" / "model_fault.md"
CELLS = ("bias", "buffer")


def run(command, what):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise bench.BenchError(f"{what} failed: {done.stdout[-2000:]}{done.stderr[-2000:]}")


def netlist(folder, patched):
    """The bias and buffer drawn from their netlists, the buffer's patched in a copy when asked, and extracted."""
    copy = folder / "circuits"
    copy.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        shutil.copy(ROOT / "circuits" / f"{cell}.spice", copy / f"{cell}.spice")
    if patched:
        done = subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise bench.BenchError(f"the fault's patch does not apply: {done.stdout}{done.stderr}")

    # draw both blocks from the copy's netlists, as the fault's build step does, and extract them
    gds = folder / "gds"
    run([sys.executable, "-m", "layout.buffer", "--netlist", str(copy / "buffer.spice"), "--output",
         str(gds / "buffer.gds")], "drawing the buffer")
    run([sys.executable, "-m", "layout.bias", "--output", str(gds / "bias.gds")], "drawing the bias")
    config = folder / "extract.toml"
    config.write_text("\n".join([
        'include = "signoff/buffer.limits.toml"',
        f'name = "model-fault-{folder.name}"',
        "[library]",
        'cells = ["buffer", "bias"]',
        f'schematic = "{(copy / "{cell}.spice").relative_to(ROOT)}"',
        f'layout = "{(gds / "{cell}.gds").relative_to(ROOT)}"',
        "",
    ]))
    extracted = folder / "extracted"
    run(["signoff", "extract", str(config.relative_to(ROOT)), *CELLS, "-j", "1", "--out",
         str((folder / "signoff").relative_to(ROOT)), "--to", str(extracted.relative_to(ROOT))], "extracting")
    path = folder / "cells.spice"
    path.write_text("".join((extracted / f"{cell}.spice").read_text() for cell in CELLS))
    return path


def figures(folder, corner, patched):
    header = folder / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(spice.header(corner))
    run = bench.simulate("model_buffer", header, netlist(folder, patched), folder, 5)
    buffer, table, response = bench.read_buffer(run)
    return {"offset at 0.6 V (mV)": buffer.offset * 1e3, "closed-loop gain": buffer.gain,
            "knee near ground (mV)": buffer.knee * 1e3, "output floor (mV)": buffer.floor * 1e3,
            "VOUT at 0 V in, the equations (mV)": float(buffer(0.0)) * 1e3,
            "VOUT at 0 V in, the sweep itself (mV)": float(table(0.0)) * 1e3,
            "closed-loop bandwidth (MHz)": response.bandwidth / 1e6,
            "slew up (V/us)": response.slew_up / 1e6, "slew down (V/us)": response.slew_down / 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%a %b %d %H:%M UTC %Y")
    try:
        clean = figures(FOLDER / "clean", options.corner, False)
        fault = figures(FOLDER / "fault", options.corner, True)
    except (bench.BenchError, bench.MeasureError, bench.ModelError, spice.SimulationError) as error:
        print(f"model-fault: error: {error}", file=sys.stderr)
        return 1

    def cell(name, value):
        return f"{value:.7g}" if name == "closed-loop gain" else f"{value:.4g}"

    rows = [f"| {name} | {cell(name, clean[name])} | {cell(name, fault[name])} |" for name in clean]
    for row in rows:
        print(f"model-fault: {row}")
    RECORD.write_text("\n".join([
        "# Planted mirror fault in the model",
        "",
        "The planted fault mirror_half_length (tests/faults/mirror_half_length.patch) draws the output-side device "
        "of the buffer's mirror load at half its length. signoff's own fault run must see it fail the offset row. "
        "This record shows that the model, which takes the buffer's offset, gain, knee, floor and response from the "
        "same block simulation that the model bench runs (benches/model_buffer.sp), moves with it.",
        "",
        f"Corner {options.corner}, bias and buffer drawn from their netlists (the buffer's patched for the fault) "
        "and extracted with capacitance, no mismatch. The figures are the buffer's equations, "
        "fitted by model/dac.py to the buffer runs as the model bench fits them.",
        "",
        "The buffer's output near ground follows (VOUT - VL) (VOUT - floor) = knee^2, VL being its straight part "
        "(model/dac.py). With the fault the output is "
        f"{fault['VOUT at 0 V in, the sweep itself (mV)']:.1f} mV at 0 V in and higher above it, so the short "
        "sweep near ground shows the knee's far side alone, and the knee and floor only shape its low end.",
        "",
        "| Figure | Design | With the fault |",
        "|---|---|---|",
        *rows,
        "",
        f"Command: `make model-fault` (`python3 -m model.fault_record --corner {options.corner}`), run {started}.",
        "This page is written by model/fault_record.py on every run.",
        "",
    ]))
    print(f"model-fault: wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
