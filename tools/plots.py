"""Datasheet plots at typical"""

import argparse
import datetime
import pathlib
import subprocess
import sys
import time
import tomllib

import numpy as np

from measure import linearity, phase_margin, settling
from measure.waveform import MeasureError, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/leyladder.toml"
FOLDER = pathlib.Path("build/plots")
PLOTS = pathlib.Path("doc/plots")
CORNER = "tt"
SIZE = (6.0, 3.5)
DPI = 100
LIMIT_BYTES = 100_000

# the settling bench's steps, as its post line in signoff/leyladder.toml gives them
EDGES = (1e-6, 4e-6)
ENDS = (4e-6, 7e-6)
LOOP_CODES = (32, 128, 255)


def cells():
    """What the benches simulate: which cells come from a layout, the rest being schematics."""
    data = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    others = [cell for cell in data["library"]["cells"] if cell not in drawn]
    listed = ", ".join(others[:-1]) + f" and {others[-1]}" if len(others) > 1 else "".join(others)
    if drawn == ["ladder"]:
        return f"extracted array; {listed} schematic"
    return ", ".join(f"{cell} extracted" for cell in drawn) + (f"; {listed} schematic" if others else "")


def simulate(name, benches, samples, signoff):
    """One signoff sim of the project's own configuration; its run folder and command."""
    out = FOLDER / name
    command = [signoff, "sim", CONFIG, *benches, "--corner", CORNER, "--samples", str(samples),
               "-j", "2", "--out", str(out)]
    print(f"plots: {' '.join(command)}", flush=True)
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / FOLDER / f"{name}.out").write_text(run.stdout + run.stderr)
    print(f"plots: exit {run.returncode} after {time.monotonic() - start:.0f} s, log in {FOLDER}/{name}.out", flush=True)
    # signoff sim exits 1 for a missed row too, so a run counts as failed only when its files are missing below
    return out / "spec", " ".join(command)


def folder(spec, bench, name):
    path = ROOT / spec / bench / name
    if not path.is_dir():
        raise MeasureError(f"{path} is missing: the {bench} run wrote nothing")
    print(f"plots: read {path.relative_to(ROOT)}", flush=True)
    return path


def transfer_errors(path):
    """INL and DNL (LSB) against code from one linearity run folder, with the endpoint fit of measure/linearity.py."""
    codes, tree = linearity.read_tree(path / linearity.TREE_FILE)
    vin, vout = linearity.read_buffer(path / linearity.BUFFER_FILE)
    codes, curve, _ = linearity.compose(codes, tree, vin, vout)
    ordered = linearity.transfer(codes, curve)
    lsb = (ordered[-1] - ordered[0]) / (linearity.LAST - linearity.FIRST)
    inl = (ordered - ordered[0]) / lsb - np.arange(ordered.size)
    dnl = np.diff(ordered) / lsb - 1

    # the same worst figures as the bench's own post script, or the plot shows something else
    figures = linearity.figures(codes, curve)
    if not (np.isclose(np.abs(inl).max(), figures["inl_lsb"]) and np.isclose(np.abs(dnl).max(), figures["dnl_lsb"])):
        raise MeasureError(f"{path}: the plotted INL or DNL differs from measure/linearity.py")
    return np.arange(linearity.FIRST, linearity.LAST + 1), inl, dnl


def run_date(path):
    """When a run folder's simulation ended, from its log."""
    log = path / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC"


def footer(figure, command, started):
    text = "\n".join(command.split("; ")) + f", run {started}"
    figure.text(0.01, 0.01, text, fontsize=6, color="0.4")


def save(figure, name):
    import io

    from matplotlib import pyplot
    from PIL import Image, PngImagePlugin

    # keep a palette of 256 colours, which holds each plot well under the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(figure)
    path = ROOT / PLOTS / name
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/plots.py (make plots)")
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise MeasureError(f"{PLOTS / name} is {size} bytes, over {LIMIT_BYTES}")
    print(f"plots: wrote {PLOTS / name} ({size // 1000} kB)", flush=True)


def plot_linearity(nominal, samples, command, described):
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    for number, path in enumerate(samples):
        codes, inl, dnl = transfer_errors(path)
        label = f"mismatch samples ({len(samples)})" if number == 0 else None
        top.plot(codes, inl, color="0.7", linewidth=0.6, label=label)
        bottom.plot(codes[1:], dnl, color="0.7", linewidth=0.6, label=label)
    codes, inl, dnl = transfer_errors(nominal)
    top.plot(codes, inl, color="C0", linewidth=1.0, label="no mismatch")
    bottom.plot(codes[1:], dnl, color="C0", linewidth=1.0, label="no mismatch")
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(linearity.FIRST, linearity.LAST)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=7, loc="upper right")
    top.set_title(f"INL and DNL at VOUT, endpoint fit, {CORNER}\n{described}", fontsize=9)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, command, run_date(nominal))
    save(figure, "inl_dnl.png")


def plot_settling(path, command, described):
    from matplotlib import pyplot

    time, (volts,) = read(path / "settling.txt", 1)
    figure, axes = pyplot.subplots(1, 2, figsize=SIZE, sharey=False)
    for axis, edge, end, name in zip(axes, EDGES, ENDS, ("64 to 128", "128 to 64")):
        seconds = settling.settle_time(time, volts, edge, end)
        final = volts[time <= end][-1]
        shown = (time >= edge - 0.1e-6) & (time <= edge + 1.0e-6)
        axis.plot((time[shown] - edge) * 1e6, volts[shown], color="C0", linewidth=1.0)
        axis.axhspan(final - settling.TOLERANCE_V, final + settling.TOLERANCE_V, color="C2", alpha=0.25,
                     label="final level, 2.3 mV")
        axis.axvline(seconds * 1e6, color="C3", linewidth=0.8, linestyle="--",
                     label=f"settled at {seconds * 1e6:.3f} us")
        axis.set_title(f"code {name}", fontsize=9)
        axis.set_xlabel("time from the code edge (us)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    axes[0].set_ylabel("VOUT (V)")
    figure.suptitle(f"Settling into 10 pF, {CORNER}\n{described}", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, command, run_date(path))
    save(figure, "settling.png")


def plot_loop_gain(path, command, described):
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    for number, code in enumerate(LOOP_CODES):
        frequency, loop = phase_margin.read_loop(path / f"loop_{code}.txt")
        degrees, unity = phase_margin.margin(frequency, loop)
        color = f"C{number}"
        top.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=color, linewidth=1.0,
                     label=f"code {code}: {unity / 1e6:.2f} MHz, {degrees:.1f} deg")
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), color=color, linewidth=1.0)
        for axis in (top, bottom):
            axis.axvline(unity, color=color, linewidth=0.6, linestyle="--")
        bottom.plot([unity], [degrees - 180], "o", color=color, markersize=3)
    top.axhline(0, color="0.4", linewidth=0.6)
    bottom.axhline(-180, color="0.4", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-40, None)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    top.legend(fontsize=7, loc="upper right", title="unity gain, phase margin", title_fontsize=7)
    top.set_title(f"Buffer loop gain with 10 pF, {CORNER}\n{described}", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, command, run_date(path))
    save(figure, "loop_gain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=4, help="mismatch samples of the linearity bench, 0 for none")
    parser.add_argument("--no-run", action="store_true", help="plot the run folders of an earlier run")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    described = cells()
    nominal_command = f"signoff sim {CONFIG} linearity settling stability --corner {CORNER} --samples 0"
    samples_command = f"signoff sim {CONFIG} linearity --corner {CORNER} --samples {args.samples}"
    nominal, sampled = FOLDER / "nominal" / "spec", FOLDER / "samples" / "spec"

    # run the benches at typical
    if not args.no_run:
        nominal, _ = simulate("nominal", ["linearity", "settling", "stability"], 0, args.signoff)
        if args.samples:
            sampled, _ = simulate("samples", ["linearity"], args.samples, args.signoff)

    # plot each bench's own files
    try:
        samples = [folder(sampled, "linearity", f"{CORNER}_sample_{number}") for number in range(1, args.samples + 1)]
        plot_linearity(folder(nominal, "linearity", CORNER), samples,
                       nominal_command + (f"; {samples_command}" if args.samples else ""), described)
        plot_settling(folder(nominal, "settling", CORNER), nominal_command, described)
        plot_loop_gain(folder(nominal, "stability", CORNER), nominal_command, described)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
