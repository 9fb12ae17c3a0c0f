# The drawn bias

layout/bias.py draws the bias from circuits/bias.spice (`make build/gds/bias.gds`, or `python3 -m layout.bias`). Every device's w, l and ng come from the subcircuit's device lines through layout.mos.read_devices, and every device piece is one of layout/mos.py. The block is 39.06 um wide and 57.21 um tall (2,235 um², LVS figure bias.area_um2 = 2234.6), with its bounding box's corner at the origin. The floorplan's budget was 30 x 30 um to 40 x 40 um: the width fits, the height is about 17 um over.

## Placement

The rows run from the substrate tie at the bottom to the NWell's tie at the top. Between the rows, Metal1 stubs rise or fall from the contact columns and gate bars to horizontal Metal2 tracks, and vertical Metal3 trunks join a net's tracks from one channel to the next. An NMOS row's contact columns leave downwards and its gates upwards, and a PMOS row's the other way round.

| Row | Devices, left to right |
|---|---|
| 1, NMOS mirror | dummy, xmn2a, xmn2b, xmn1, xmn2c, xmn2d, dummy: seven units 10/4 um at one pitch, each on its own Activ, the single device in the centre |
| 2, NMOS cascodes and resistor | xmnc1, xmnc2, then xmn4 and xmnc4 sharing nx4, then xr1 |
| 3, small NMOS | xmn3, xms4, xms2, xms3, xmoff3, xmoff4, xmoff6, xmi1n, xmi2n |
| 4, small PMOS and start-up chain | xmi1p, xmi2p, xmoff1, xmoff2, then the ten chain devices on five rows of two and xmoff5 on the chain's end |
| 5, PMOS mirror | dummy, xmp1 with xmpc1, xmp2 with xmpc2, xmp3 with xmpc3, dummy, xmp4 |

Each PMOS mirror device shares its drain with its cascode's source, so pa, pb and pc are one contact column each with no wiring. The three pairs sit at one pitch, and each mirror device has a PMOS of the same width 1.08 um from its gate on the left. The dummies copy xmn1 and xmp1 and have gate, source and drain on their rail, so LVS drops them.

The start-up chain runs on five Activ strips of two fingers. Its gates run straight through from strip to strip and end in contact tabs under the bottom strip (on VSS), and each strip turns back on the one below through a Metal1 link at its end. The chain's end (s10) is a shared column with xmoff5, whose other side is the sense node s.

The resistor xr1 (rppd w = 1 um, l = 138 um) is six straight units of 23.0 um, stacked 1.85 um apart and joined at alternate ends by Metal1, so that both ends sit at the left heads. No port sits between the units, so LVS merges them into one 138 um resistor. The simulated extraction keeps six units with two heads each: at the kit's 35 ohm a head for a 1 um unit, that is 420 ohm of heads against 70 ohm for the schematic's single unit, 0.98 % more resistance on 35.7 kohm. With the bias alone at tt, typical resistors, VDD 3.3 V and EN high (`ngspice -b` on a deck that holds only an .op of the bias, once with circuits/bias.spice and once with build/extracted/bias.spice, Sat Dec 26 00:50 UTC 2026), the VDD current falls from 8.599 uA (schematic) to 8.484 uA (extracted), and VBP moves from 2.4446 to 2.4463 V.

Ties: a ptap strip under row 1 and a ptap column on each side up to row 3 keep every N+ area within 18.72 um of a tie (LU.b, `python3 -m layout.rules build/gds/bias.gds --top bias`). One substrate net, VSS. The ports (VDD VSS EN VBP VBPC ENB) are labelled in the top cell, VDD and VSS on their tie's Metal1 and the others on a Metal2 track.

## DRC and LVS

`signoff run build/scratch_bias.toml --only drc,lvs -v`, Sat Dec 26 00:57 UTC 2026, on commit 58342c9, whose layout script is that of bcf2fab. The configuration is a copy of signoff/buffer.toml that lists only the bias, because the buffer's GDS does not exist yet. DRC: no violation (density and antenna rules not run, as signoff notes). LVS: 41 devices and 6 ports match. doc/notes/bias-layout-drc.md lists the DRC failures met on the way.

## Wiring capacitance

`signoff extract build/scratch_bias.toml bias` (Magic, capacitance only, parasitics "c"), Sat Dec 26 00:50 UTC 2026, each net's total wiring capacitance to every other net in build/extracted/bias.spice:

| Net | Wiring capacitance | Largest parts |
|---|---|---|
| VBP | 25.77 fF | VDD 7.13, VSS 5.98, VBPC 5.04 fF |
| VBPC | 24.67 fF | VDD 8.96, VBP 5.04, s 2.88 fF |
| s (start-up sense node) | 9.81 fF | VSS 3.48, VBPC 2.88, VBP 1.10 fF |
| na (NMOS mirror gate) | 50.89 fF | VSS 31.35, vnc 4.69 fF |
| vnc | 24.01 fF | VSS 10.02, na 4.69 fF |
| nr | 12.05 fF | nx2 5.93, na 2.46 fF |
| ENB | 14.87 fF | EN 4.45, ENI 4.18, VSS 3.89 fF |

The whole block carries 186.5 fF of wiring capacitance. The device capacitances are in the transistor models and not in these figures.

## Start-up and wake with the extracted bias

Every run used `signoff sim CONFIG BENCH --corner CORNER -j 1 --out build/DIR` on the working tree of commit bcf2fab (the later commits change only the fault patch and the notes), no mismatch. "Extracted bias" is build/scratch_ley.toml, a copy of signoff/leyladder.toml with a [[cell]] for the bias (layout build/gds/bias.gds, capacitance only): the array, tree and drivers are extracted as in signoff/leyladder.toml, the buffer is its schematic, and the top level keeps its estimated route loads (cw_enb and the others). "Schematic" is signoff/leyladder.toml as it stands, with the bias and buffer from their schematics.

| Bench, corner | Started (UTC, Dec 26 2026) | Bias | Figures |
|---|---|---|---|
| startup, tt | 00:49 | extracted | ready after the 1 us ramp 0.311 us, after the 100 us ramp 0 us; VOUT 899.65 mV |
| startup, tt | 00:54 | schematic | 0.414 us and 0 us; VOUT 899.65 mV |
| startup, ss_hot | 00:50 | extracted | 0.468 us and 0 us; VOUT 899.55 mV |
| startup, ss_hot | 00:47 | schematic | 0.758 us and 0 us; VOUT 899.55 mV |
| wake, ss_hot | 00:52 | extracted | wake 0.708 / 0.637 / 0.901 us (code 32 / code 255 / EN at 3.0 V), level 0.387 / 0.485 / 0.481 mV, fall 0.113 / 4.197 / 3.635 us, peak 149.61 / 1195.2 / 1194.9 mV |
| wake, ss_hot | 00:56 | schematic | wake 0.712 / 0.638 / 0.902 us, level 0.390 / 0.488 / 0.483 mV, fall 0.108 / 4.192 / 3.631 us, peak 149.61 / 1195.2 / 1194.9 mV |

The extracted bias starts and wakes at every run, and every row these benches judge is met (startup at most 20 us, wake at most 20 us, wake_level at most 7 mV, fall at most 5 us). The extracted bias reaches the start-up level 0.10 us sooner at tt and 0.29 us sooner at ss_hot than the schematic. Why was not looked into. The wake and fall times move by 5 ns at most.

## The wake fault on the layout script

tests/faults/wake_clamp_wrong_line.patch now changes SENSE_CLAMP_GATE in layout/bias.py from ENB to ENI, the one place where the script wires xmoff6's gate. It was checked in a copy of the branch (commit 58342c9 with the patch applied and `python3 -m layout.bias` run):

- `signoff run build/scratch_bias.toml --only lvs -v` fails: "in the layout, port ENB lacks 1 sg13_hv_nmos gate", with the ENI net unmatched.
- `signoff extract build/scratch_bias.toml bias` refuses to write a netlist, because the layout does not match the schematic. `signoff run build/scratch_bias.toml --only pex` writes one, in which xmoff6 (w 0.5 um, l 0.45 um, drain on s) has its gate on the drain net of xmi2p and xmi2n, that is ENI.
- `signoff sim build/scratch_ley.toml wake --corner tt -j 1`, started Sat Dec 26 00:54 UTC 2026: no wake time printed (the wake row is "not measured"), and VOUT ended 1195.31 mV from its level, so wake_level missed its 7 mV limit at tt. The fall row was met (2.458 us).

Whether `signoff run` counts this fault as caught on its wake_level row, with the bias's LVS failing in the same copy, was not run here.
