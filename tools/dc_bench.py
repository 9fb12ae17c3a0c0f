"""DC bench under signoff, run on the netlist without its capacitors"""

import argparse
import importlib
import pathlib
import re
import sys

from measure.waveform import MeasureError
from tools import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the bench deck, for example benches/linearity.sp")
    parser.add_argument("measure", help="the module whose main() reads the run folder, for example measure.linearity")
    options = parser.parse_args(argv)
    deck = ROOT / options.deck
    name = pathlib.Path(options.deck).name
    try:
        folder = pathlib.Path(spice.signoff_variable("SIGNOFF_DIR", "a DC bench"))
        netlist = pathlib.Path(spice.signoff_variable("SIGNOFF_NETLIST", "a DC bench"))
        header = spice.signoff_variable("SIGNOFF_HEADER", "a DC bench")

        # check the deck, then leave out the capacitors
        text = spice.signoff_deck(deck.read_text(), header, folder / "cells_dc.spice", name)
        spice.require_dc(text, name)
        _, removed = spice.write_without_capacitors(netlist, folder)
        print(f"dc_bench: {removed} capacitors left out of {netlist.name} for {name}, which runs DC analyses alone",
              flush=True)

        # simulate in the run folder, where the measurement reads its files
        log = spice.run(text, folder, minutes=None)
        for line in re.findall(r"^(?:Total iterations|Total analysis time).*$", log, re.MULTILINE):
            print(f"dc_bench: {line}", flush=True)
    except (OSError, spice.SimulationError) as error:
        print(f"dc_bench: error: {error}", file=sys.stderr)
        return 1

    measure = importlib.import_module(options.measure)
    try:
        return measure.main([str(folder)])
    except MeasureError as error:
        print(f"dc_bench: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
