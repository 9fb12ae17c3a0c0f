"""Wire loads of the drawn tree, net by net, from its extraction"""

import argparse
import datetime
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = pathlib.Path("build/treeload/extracted/tree.spice")
GDS = pathlib.Path("build/gds/tree.gds")
LOADS = pathlib.Path("circuits/tree_loads.csv")
COMMAND = "signoff extract signoff/tree.toml tree -j 1 --out build/treeload --to build/treeload/extracted"
GROUND = {"VSS", "0"}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


class LoadError(ValueError):
    pass


def farads(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise LoadError(f"capacitance {text!r} is not a number")
    suffix = found.group(2).lower()
    if suffix.startswith("meg") or (suffix and suffix[0] not in SCALE):
        raise LoadError(f"capacitance {text!r} has a unit that is not a capacitor's")
    return float(found.group(1)) * (SCALE[suffix[0]] if suffix else 1.0)


def net_loads(netlist):
    """Capacitance on each net (F), every capacitor counted on both of its nets; the ground end is dropped."""
    loads = {}
    for number, line in enumerate(netlist.splitlines(), 1):
        if line[:1] not in ("c", "C"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise LoadError(f"line {number} is a capacitor without two nets and a value: {line!r}")
        value = farads(fields[3])
        if value < 0:
            raise LoadError(f"line {number} holds a negative capacitance: {line!r}")
        for net in fields[1:3]:
            # extraction writes the tree's inner nodes in lower case, the schematic in upper case
            net = net.upper()
            if net not in GROUND:
                loads[net] = loads.get(net, 0.0) + value
    return loads


def stamp(path):
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"{moment:%a %b %d %H:%M UTC %Y}"


def table(loads, nets, source):
    """The committed file: the run it comes from, then one net a row in the given order, in fF."""
    missing = [net for net in nets if net not in loads]
    if missing:
        raise LoadError(f"the extraction carries no capacitance on {len(missing)} nets of the tree, "
                        f"{', '.join(missing[:8])}{' and more' if len(missing) > 8 else ''}")
    lines = [
        "# Wire capacitance of each net of the drawn tree: every extracted capacitor counted on both its nets.",
        "# Written by tools/tree_loads.py (make tree-loads); circuits/generate_tree.py puts it in the loaded view.",
        f"# run: {source}",
        "net,ff",
        *[f"{net},{loads[net] * 1e15:.4f}" for net in nets],
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    from circuits import generate_tree

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", nargs="?", default=str(EXTRACTED), help="the tree's extracted netlist")
    parser.add_argument("--command", default=COMMAND, help="the command that wrote it, for the record")
    args = parser.parse_args(argv)
    path = ROOT / args.extracted
    if not path.is_file():
        print(f"tree-loads: {args.extracted} is missing: run `{COMMAND}` first", file=sys.stderr)
        return 1
    if not (ROOT / GDS).is_file():
        print(f"tree-loads: {GDS} is missing", file=sys.stderr)
        return 1
    source = (f"`{args.command}`, netlist of {stamp(path)}, from {GDS} of {stamp(ROOT / GDS)}, "
              "capacitance only")
    try:
        loads = net_loads(path.read_text())
        text = table(loads, generate_tree.loaded_nets(), source)
    except LoadError as error:
        print(f"tree-loads: {args.extracted}: {error}", file=sys.stderr)
        return 1
    (ROOT / LOADS).write_text(text)
    print(f"tree-loads: {len(loads)} nets in the extraction, {sum(loads.values()) * 1e15:.1f} fF counted on both "
          f"ends; wrote {LOADS}")
    for name in ("B0", "B0N", "B2N", "OUT"):
        print(f"tree-loads: {name} {loads[name] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
