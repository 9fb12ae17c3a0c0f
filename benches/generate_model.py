"""Types out the model bench's decks of the whole DAC and of the tree"""

import pathlib
import sys
import textwrap

from benches.generate_linearity import code_pins, dip_phase
from circuits import generate_top as top
from measure.linearity import CODE_OFFSET

HERE = pathlib.Path(__file__).resolve().parent

# staircase timing
# Code 0 comes first, from the initial operating point, and the others follow from 255 downwards, each held
# 1.5 us. Near ground the output stage leaves saturation and the last millivolts settle slowly (a time constant
# of about 14 us at code 0 and 4 us at code 1), so codes 7 to 1 are held longer and code 0 is never stepped into
# (doc/notes/model-staircase-low-codes.md). The model bench splits the staircase into pieces that run side by side,
# each started from the operating point of the code above its first, so that every code is still entered from the
# code above.
HOLD = 1.5e-6
LOW_CODES = 8
LOW_HOLD = 20e-6
LOWEST_HOLD = 40e-6
STAIRCASE = tuple(range(255, 0, -1))
# the 64 to 128 step and back after the staircase, each held as long as in the settling bench
STEP_CODES = (64, 128, 64)
STEP_HOLD = 3e-6
EDGE = 2e-9
# recorded just before the next edge
SAMPLE_BEFORE = 10e-9
MAX_STEP = 100e-9

# Cost of a window, to share the staircase out between pieces: the simulator takes about 65 points after each edge
# and one every MAX_STEP after that (the 256-code staircase at tt). A point in a settled window takes about a third
# of the time of one just after an edge (the two pieces of the tt run in runs/model_bench.md).
EDGE_POINTS = 65
SETTLED_SHARE = 1 / 3

# tree bench: test current into the tree output
TEST_CURRENT = 1e-6

# string bench: the reference's own resistance, and a test current into the middle tap of every fine string
SOURCE = 10.0
STRING_TEST_CURRENT = 10e-6
SECTIONS = 16
UNITS = 16
TEST_TAP = UNITS // 2

# window roles
MEASURED, LEAD, STEP = "measured", "lead", "step"


def hold(code):
    """Window of one staircase code, entered from the code above, or code 255 from code 0."""
    if code == STAIRCASE[0]:
        return STEP_HOLD
    if code == STAIRCASE[-1]:
        return LOWEST_HOLD
    return LOW_HOLD if code < LOW_CODES else HOLD


def cost(seconds):
    return EDGE_POINTS + SETTLED_SHARE * seconds / MAX_STEP


def split(count):
    """The staircase's codes in count runs of about equal simulation cost, from the top down."""
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= len(STAIRCASE):
        raise ValueError(f"the staircase splits into 1 to {len(STAIRCASE)} pieces, not {count!r}")
    costs = [cost(hold(code)) for code in STAIRCASE]
    # code 0 leads the first piece and the steps close the last
    costs[0] += cost(HOLD)
    costs[-1] += cost(STEP_HOLD) * len(STEP_CODES)
    total = sum(costs)
    pieces, run, spent = [], [], 0.0
    for index, code in enumerate(STAIRCASE):
        run.append(code)
        spent += costs[index]
        left = len(STAIRCASE) - index - 1
        wanted = count - len(pieces) - 1
        if wanted and (spent >= total * (len(pieces) + 1) / count or left == wanted):
            pieces.append(tuple(run))
            run = []
    pieces.append(tuple(run))
    return pieces


def sequence(piece=0, count=1):
    """Codes of one piece in the order applied, with each window's start, length and role.

    The first piece starts from code 0 at its operating point and the last ends with the 64 to 128 step. Every
    other piece starts from the operating point of the code above its own first, which the piece above measures,
    so each code is entered from the code above, as in one staircase, and held as long.
    """
    runs = split(count)
    if not 0 <= piece < count:
        raise ValueError(f"piece {piece} of {count} does not exist")
    codes = runs[piece]
    lead = 0 if piece == 0 else codes[0] + 1
    windows = [(lead, HOLD, MEASURED if piece == 0 else LEAD)]
    windows += [(code, hold(code), MEASURED) for code in codes]
    if piece == count - 1:
        windows += [(code, STEP_HOLD, STEP) for code in STEP_CODES]
    starts = [0.0]
    for _, length, _ in windows[:-1]:
        starts.append(starts[-1] + length)
    codes, holds, roles = (list(column) for column in zip(*windows))
    return codes, starts, holds, roles


def stop_time(piece=0, count=1):
    _, starts, holds, _ = sequence(piece, count)
    return starts[-1] + holds[-1]


def microseconds(seconds):
    return f"{seconds * 1e6:.6f}".rstrip("0").rstrip(".") + "u"


def bit_source(bit, piece=0, count=1):
    """PWL of one code pin through one piece of the sequence."""
    codes, starts, _, _ = sequence(piece, count)
    points = ["0", "{vdd}" if codes[0] >> bit & 1 else "0"]
    for previous, code, start in zip(codes, codes[1:], starts[1:]):
        old, new = previous >> bit & 1, code >> bit & 1
        if old != new:
            points += [microseconds(start), "{vdd}" if old else "0", microseconds(start + EDGE), "{vdd}" if new else "0"]
    return top.wrap(f"vd{bit} D{bit}_SOURCE 0 pwl({' '.join(points)})")


def describe(piece, count):
    """Comment lines that say what one piece applies."""
    codes, _, _, roles = sequence(piece, count)
    own = [code for code, role in zip(codes, roles) if role == MEASURED and code != 0]
    text = f"* code pins through 1 kohm with {EDGE * 1e9:g} ns edges: "
    if piece == 0:
        text += "code 0 from the operating point, "
    else:
        text += f"code {codes[0]} from the operating point for {HOLD * 1e6:g} us, measured by the piece above, "
    parts = []
    if own[0] == STAIRCASE[0]:
        parts.append(f"255 for {STEP_HOLD * 1e6:g} us")
    high = [code for code in own if LOW_CODES <= code < STAIRCASE[0]]
    if high:
        parts.append(f"down to {high[-1]} every {HOLD * 1e6:g} us" if parts or high[0] == STAIRCASE[1]
                     else f"{high[0]} down to {high[-1]} every {HOLD * 1e6:g} us")
    low = [code for code in own if 1 < code < LOW_CODES]
    if low:
        parts.append(f"{low[0]} down to {low[-1]} every {LOW_HOLD * 1e6:g} us")
    if own[-1] == 1:
        parts.append(f"1 for {LOWEST_HOLD * 1e6:g} us")
    if piece == count - 1:
        parts.append(f"then {', '.join(str(code) for code in STEP_CODES)} every {STEP_HOLD * 1e6:g} us")
    return textwrap.wrap(text + ", ".join(parts), 114, subsequent_indent="* ")


def dac_deck(piece=0, count=1):
    """The whole DAC through one piece of the staircase; one piece is the whole staircase."""
    if count == 1:
        title = "whole DAC through every code and the 64 to 128 step, for the model comparison"
    else:
        codes, _, _, roles = sequence(piece, count)
        own = [code for code, role in zip(codes, roles) if role == MEASURED and code != 0]
        title = (f"whole DAC, piece {piece + 1} of {count} of the staircase, codes {own[0]} to {own[-1]}"
                 f"{' and 0' if piece == 0 else ''}, for the model comparison")
    lines = [
        title,
        "* Generated by benches/generate_model.py; edit the script, not this file.",
        *top.bench_preamble(["leyladder"]),
        f"xdut VDD 0 VREFH 0 EN {top.words('D')} VOUT leyladder",
        "* enabled: EN follows VDD through 1 kohm",
        "ren VDD EN 1k",
        "cload VOUT 0 10p",
        "",
        *describe(piece, count),
    ]
    for bit in top.BITS:
        lines.append(bit_source(bit, piece, count))
        lines.append(f"rd{bit} D{bit}_SOURCE D{bit} 1k")
    lines += [
        "",
        ".control",
        "* no transient fallback for a failed operating point",
        "optran 1 1 1 0 1u 0",
        "save v(VOUT) v(xdut.TREE_OUT)",
        f"tran 5n {microseconds(stop_time(piece, count))} 0 {MAX_STEP * 1e9:g}n",
        "wrdata model_dac.txt v(VOUT) v(xdut.TREE_OUT)",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tree_deck():
    lines = [
        "tree path resistance and leakage at every code, taps held at their ideal voltages",
        "* Generated by benches/generate_model.py; edit the script, not this file.",
        *[f".include $ROOT/circuits/{cell}.spice" for cell in ("drivers", "tree")],
        ".param vdd=3.3 vref=1.2",
        "",
        "* The reference drops to 0 V between codes, as in the linearity bench (doc/notes/linearity-split-drivers.md).",
        "vdd VDD 0 {vdd}",
        f"bref ref 0 v = {{vref}} * ({dip_phase()} > 0.5 ? 1 : 0)",
        "",
        "* ideal taps, so that the tree output differs from its tap by the leakage through the path alone",
        *[f"et{tap} T{tap} 0 ref 0 {tap / 256:.10g}" for tap in range(1, 256)],
        # the tree as in the top level, T0 at ground
        top.string_and_tree()[1],
        "* estimated tree output route, with the buffer's gate as the only other load at DC",
        f"cw_tree_out TREE_OUT 0 {top.TREE_OUT_FF}f",
        "* test current into the tree output, set by vtest and off between codes",
        "* The code changes between codes, and a current into the output while Newton still sees the old path",
        "* switched off and the new one not yet on drove every change into gmin stepping (doc/notes/model-tree-sweep.md).",
        "vtest TEST 0 0",
        f"btest 0 TREE_OUT i = v(TEST) * ({dip_phase()} > 0.5 ? 1 : 0)",
        "",
        f"* code pins through 1 kohm from the sweep voltage, recorded at integer + {CODE_OFFSET}",
        f"vcode CODE 0 {CODE_OFFSET}",
    ]
    lines += code_pins()
    lines += [
        "",
        f"xdrivers VDD 0 {top.words('D')} {top.words('B')} {top.words('B', 'N')} drivers",
        "",
        ".control",
        "* no transient fallback for a failed operating point",
        "optran 1 1 1 0 1u 0",
        "option rshunt=1e14",
        "option reltol=1e-6 vntol=1e-8",
        "save v(CODE) v(TREE_OUT)",
        f"dc vcode {CODE_OFFSET} {255 + CODE_OFFSET} 0.5",
        "wrdata model_tree_open.txt v(CODE) v(TREE_OUT)",
        f"alter vtest dc = {TEST_CURRENT:g}",
        f"dc vcode {CODE_OFFSET} {255 + CODE_OFFSET} 0.5",
        "wrdata model_tree_loaded.txt v(CODE) v(TREE_OUT)",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def string_deck():
    taps = " ".join(f"T{tap}" for tap in range(1, SECTIONS * UNITS))
    probes = top.wrap("wrdata {} " + " ".join(f"v(T{tap})" for tap in range(1, SECTIONS * UNITS)) + " v(VREFH)")
    sources = [f"is{section * UNITS + TEST_TAP}" for section in range(SECTIONS)]
    lines = [
        "string resistances from two operating points, for the model",
        "* Generated by benches/generate_model.py; edit the script, not this file.",
        ".include $ROOT/circuits/ladder.spice",
        ".param vdd=3.3 vref=1.2",
        "",
        "* reference through 10 ohms, bottom of the string and substrate at ground",
        "vref ref 0 {vref}",
        f"rref ref VREFH {SOURCE:g}",
        top.wrap(f"xladder VREFH 0 {taps} 0 ladder"),
        "",
        f"* test current into tap {TEST_TAP} of every fine string, off in the first operating point",
        *[f"{name} 0 T{name[2:]} 0" for name in sources],
        "",
        ".control",
        "* no transient fallback for a failed operating point",
        "optran 1 1 1 0 1u 0",
        "* the reference alone",
        "op",
        probes.format("model_string_taps.txt"),
        "* the test currents alone, by superposition on a linear string",
        "alter vref dc = 0",
        *[f"alter {name} dc = {STRING_TEST_CURRENT:g}" for name in sources],
        "op",
        probes.format("model_string_test.txt"),
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    for name, text in (("model_dac.sp", dac_deck()), ("model_tree.sp", tree_deck()),
                       ("model_string.sp", string_deck())):
        (HERE / name).write_text(text)
        print(f"generate_model: wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
