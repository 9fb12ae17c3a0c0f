# Floating coarse dummy in the drawn array

The first complete drawing of the array passed DRC and LVS, but the tap bench stopped at its operating point with a singular matrix at one net of the extracted array.

## Cause

The spare coarse gap at the top of each side holds two full-length dummy units. Each dummy got its own Metal1 cover from head to head, and a short bridge joined the first one to the dummy column and the VSS ring. The second dummy's cover ended 0.36 um short of the first one's, so both of its heads and nothing else sat on one net. LVS drops a resistor whose ends are shorted together, so it matched, while ngspice saw a node with no DC path.

## Fix

One Metal1 bridge now runs the length of the spare coarse gap, from the dummy column to the inner end of the second dummy. In the extracted netlist all 106 dummies have both ends and their body on VSS.

## How to check

Run `signoff extract signoff/ladder.toml ladder` and look for resistors whose two ends share a net other than VSS; there must be none. The tap bench (`signoff sim signoff/ladder.toml taps --corner tt --samples 0`) must reach its operating point.
