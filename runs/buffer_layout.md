# Drawn buffer

The buffer is drawn by layout/buffer.py (`make build/gds/buffer.gds`), which takes every device's w, l and ng from circuits/buffer.spice and refuses a netlist whose devices or nets it does not know. Every figure below comes from the written GDS, from signoff's checks of it, or from its extraction, as each section says. The extracted buffer was not simulated here.

Date: Sat Dec 26 00:53 UTC 2026, on build/gds/buffer.gds as `make build/gds/buffer.gds` wrote it at 00:53 UTC. The checks ran on a scratch configuration under build/ that lists the buffer alone with the buffer's locked file, because the bias is drawn in another branch.

## Floorplan

The buffer is one flat cell, 62.36 um wide and 128.27 um tall (7,999 um², the same in LVS as `buffer.area_um2`), with its bounding box from (0, 0). From the bottom up it holds:

| Band | Contents |
|---|---|
| output, 43 um | the output device xmn5 (12 fingers of 40 um) with a substrate tie column, the hold resistor as 10 straight units of 38.5 um and the zero resistor as 2 units of 28 um, the power-down switches xmoff1, xmoff2 and xmwake2 beside the bottom tie; the Miller capacitor (Metal5 on VOUT) lies over the output device and the resistors |
| load, 20 um | the mirror load in two rows between two substrate strips, dummies on their own Activ at the row ends; the hold capacitor (Metal5 on VSS) lies over the load's right half and the lower pair row |
| PMOS well, 63 um | one n-well on VDD for every PMOS, with ties at its bottom, its top and between the pair and the source rows: the pair's two rows, then the second stage's VBPC row with the wake switch xmwake1, then two VBP rows that also hold the tail source and its cascode |

The input pair is 8 fingers of 14 by 5.6 um a row, units of two fingers in the order ABBA in the upper row and BAAB in the lower one (A is xmp1 on INN, B is xmp2 on INP), with a dummy finger of the same size on its own Activ at each end, every terminal of which is on VDD. Each load row holds one finger of each of xmn1b, xmn1a, xmn2a and xmn2b, so that each side's stack of two devices sits beside the other side's; the upper row runs in the reverse order, and both rows share one gate bar. The tail source is 3 fingers and the second-stage source 28 fingers of the same 6 by 2 um unit (the cascodes 6 by 1 um), each array with dummies at its ends (doc/notes/second-stage-unit-array.md). The pair is 62.36 um wide with its dummies and well, and it sets the block's width.

The zero resistor's far end rises on one Metal3 wire to the line of the net named by MILLER_RETURN in layout/buffer.py (out1), beside the load. The capacitor's top plate reaches the resistor through TopMetal1, TopVia1 and a Metal5 island right of the capacitor.

## DRC and LVS

Command: `signoff run build/scratch/buffer.toml --only drc,lvs -v`, 00:53 UTC.

| Check | Result |
|---|---|
| drc, the kit's KLayout deck | no violation |
| lvs | 19 devices and 8 ports match |
| `python3 -m layout.rules build/gds/buffer.gds --top buffer` | pass: worst N+ to tie 17.36 um (LU.b, at most 20 um), no wide-metal spacing violation |

The layout was also drawn from two changed netlists and checked the same way. With the patch of tests/faults/mirror_half_length.patch applied to a copy of the netlist, xmn2a and xmn2b are drawn 3.5 um long, the layout passes drc, and lvs matches the patched netlist and fails against the clean one on exactly those two devices. With MILLER_RETURN set to mirror, the layout passes drc, and lvs fails on the nets mirror and out1, the resistor's end having moved from one to the other.

## Extracted capacitance

Command: `signoff extract build/scratch/buffer.toml buffer`, 00:53 UTC, parasitics "c". The extraction holds 229 capacitors, 697.8 fF in all (`buffer.wiring_fF`), and no wire resistance.

| Node | Total | Largest parts |
|---|---|---|
| out1 | 145.3 fF | VSS 70.0, VOUT 19.8, wake 15.3, mirror 13.0 fF |
| mirror | 92.6 fF | VSS 43.8, out1 13.0, tail 11.7, VOUT 8.1 fF |
| VOUT | 87.0 fF | VSS 29.3, out1 19.8, out_s 11.0, mirror 8.1 fF |
| INP | 85.8 fF | VDD 63.5, INN 9.7, tail 6.2, out1 4.8 fF |
| INN | 85.6 fF | VDD 63.5, INP 9.7, tail 6.2, mirror 4.8 fF |
| VBP | 64.7 fF | VDD 54.5, out_s 7.7 fF |
| tail | 52.9 fF | VDD 14.8, mirror 11.7, wake 6.4, INN 6.2 fF |
| out_s | 46.4 fF | VDD 20.7, VOUT 11.0, VBP 7.7 fF |
| VBPC | 44.7 fF | VDD 26.7, VOUT 6.4, out_s 5.6 fF |
| hold | 14.6 fF | VSS 9.1, ENB 2.3 fF |
| zc | 11.8 fF | VSS 6.6, VOUT 4.0 fF |

The wiring adds 20 fF from out1 to VOUT beside the 2.65 pF Miller capacitor (0.75 %), and 93 fF to the mirror node against the 1.15 pF of its gates in the pole budget (8 %). The 15 fF from out1 to wake and the 5.6 fF to ENB go to nodes that sit at a supply while the buffer is enabled.

The extracted hold resistor is 10 rppd units and the zero resistor 2, each unit with its own heads in the kit's model (35 ohm um of head resistance over the width at each end), where the netlist has one. That adds 1.26 kohm to the hold resistor's 198 kohm and 70 ohm to the zero resistor's 14.6 kohm.

## Not run

No bench simulated the extracted buffer here. The bias is drawn in another branch, so signoff/buffer.toml, which lists both, was not run, nor were the antenna and density rules, which signoff does not run on this cell.
