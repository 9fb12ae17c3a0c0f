"""Electrical characteristics table of the datasheet, from a sign-off run"""

import argparse
import csv
import pathlib
import re
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "leyladder.limits.toml"
CONFIG = ROOT / "signoff" / "leyladder.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- electrical characteristics: written by tools/datasheet.py, do not edit by hand -->"
END = "<!-- end of electrical characteristics -->"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")

# rows of the datasheet: specification row, parameter, conditions
ROWS = [
    ("inl", "Integral nonlinearity, endpoint, codes 32 to 255", "12 mismatch samples a corner"),
    ("dnl", "Differential nonlinearity, codes 32 to 255", "12 mismatch samples a corner"),
    ("monotonic", "Smallest code step, codes 32 to 255", "12 mismatch samples a corner"),
    ("offset", "Buffer offset, untrimmed, magnitude", "0.6 V in, 12 mismatch samples a corner"),
    ("settle", "Settling to 2.3 mV, code 64 to 128 and back",
     "settling bench, 10 pF load, code pins through 1 kohm with 2 ns edges, time step at most 5 ns, from the start "
     "of each code edge until VOUT stays within 2.3 mV of its level 3 us after the edge, slower of the two steps"),
    ("phase_margin", "Buffer phase margin", "10 pF load, codes 32, 128 and 255"),
    ("startup", "Start-up, ramp end to VOUT settled", "code 192, VDD ramps of 1 us and 100 us"),
    ("current", "VDD plus reference current", "3.3 V, 27 C"),
    ("function", "Output error against code x VREF/256", "codes 32, 85, 128, 170 and 255"),
    ("model", "Model against transistors, worst over 256 codes", "typical corner"),
    ("powerdown_current", "VDD current with EN low", "codes 32 and 255, after the switches settle, reference current not included"),
    ("wake", "Wake, EN rising to VOUT settled", "codes 32 and 255, and EN at 3.0 V on a 3.6 V supply, VDD up"),
    ("wake_level", "Output level after wake, error against code x VREFH/256", "30 us after EN rises, the same cases"),
    ("fall", "Power-down, EN falling to VOUT below 10 mV", "codes 32 and 255, and EN at 3.0 V on a 3.6 V supply"),
]


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Every value of a run by row: a list of (corner, sample or None, value, unit)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            where = line["where"]
            found = SAMPLE.match(where)
            corner, sample = (found.group(1), int(found.group(2))) if found else (where, None)
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {where} reads {line['value']!r}") from None
            values.setdefault(line["row"], []).append((corner, sample, value, line["unit"]))
    return values


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def summary(entries):
    """Least, typical and greatest value with where each extreme lies.

    Typical is the value at tt, or the median of its samples where the row has them.
    """
    if not entries:
        raise DatasheetError("a row has no values")
    least = min(entries, key=lambda entry: entry[2])
    greatest = max(entries, key=lambda entry: entry[2])
    typical = [entry[2] for entry in entries if entry[0] == "tt"]
    if not typical:
        raise DatasheetError("a row has no value at tt")

    def where(entry):
        return entry[0] if entry[1] is None else f"{entry[0]} sample {entry[1]}"

    return least[2], where(least), statistics.median(typical), greatest[2], where(greatest), entries[0][3]


INSTANCE = re.compile(r"^x\S*\s.*\s(\S+)\s*$", re.IGNORECASE)


def cells_of_deck(deck):
    """Subcircuits that a bench deck instantiates, by the last word of each x line with its + lines"""
    cards = []
    for line in pathlib.Path(deck).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return {found.group(1).lower() for card in cards if (found := INSTANCE.match(card.strip()))}


def cells_within(names, pattern, root):
    """The cells named and every cell that their schematics instantiate, through each level"""
    found, waiting = set(), [name.lower() for name in names]
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        found.add(name)
        schematic = root / pattern.format(cell=name)
        if schematic.is_file():
            waiting.extend(cells_of_deck(schematic))
    return found


NAMES = {"ladder": "array"}
# a command bench that runs the Python model, not one that only runs its own decks
MODEL_COMMAND = re.compile(r"-m\s+model\.")


def source(spec, config, root=ROOT):
    """Where a row's figure comes from: the drawn blocks that its bench holds at any level, extracted"""
    bench_name = spec["figure"].split(".")[0]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        raise DatasheetError(f"row {spec['name']} names bench {bench_name}, which the configuration lacks")
    bench = benches[bench_name]
    named = bench["cell"] if "cell" in bench else cells_of_deck(root / bench["deck"])
    cells = cells_within(named, config["library"]["schematic"], root)
    order = config["library"].get("cells", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell and cell["name"] in cells]
    drawn.sort(key=lambda name: order.index(name) if name in order else len(order))
    names = [NAMES.get(name, name) for name in drawn]
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)
    kind = f"transistors, {listed} extracted" if drawn else "transistors, schematic"
    return f"model against {kind}" if MODEL_COMMAND.search(bench.get("command", "")) else kind


def table(values, specs, config, root=ROOT):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Min at | Max at | From |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row, parameter, conditions in ROWS:
        if row not in specs:
            raise DatasheetError(f"the specification has no row {row}")
        if row not in values:
            raise DatasheetError(f"the run has no value for row {row}")
        least, least_at, typical, greatest, greatest_at, unit = summary(values[row])
        lines.append(f"| {parameter} | {conditions} | {least:.3g} | {typical:.3g} | {greatest:.3g} | {unit} | "
                     f"{limit_text(specs[row])} | {least_at} | {greatest_at} | {source(specs[row], config, root)} |")
    return "\n".join(lines)


def replace_between(document, begin, end, text):
    """Put the text between two marker lines of a document, which must stand once each and in order."""
    document = pathlib.Path(document)
    content = document.read_text()
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise DatasheetError(f"{document} must hold the markers {begin!r} and {end!r} once each, in order")
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    document.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def rewrite(document, text):
    replace_between(document, BEGIN, END, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/leyladder/spec/values.csv")
    parser.add_argument("--document", default=str(DATASHEET))
    options = parser.parse_args(argv)
    try:
        with open(LIMITS, "rb") as handle:
            specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
        with open(CONFIG, "rb") as handle:
            config = tomllib.load(handle)
        # the project's own rows, such as those of the power-down mode, stand beside the locked ones
        specs.update({spec["name"]: spec for spec in config.get("spec", [])})
        text = table(read_values(options.values), specs, config)
        rewrite(options.document, text)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: table from {options.values} written into {options.document}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
