# leyladder

leyladder is an 8-bit dual-string reference DAC on IHP SG13G2. It sets the output voltage of a buck converter: a 1.2 V reference, fed through 10 ohms, drives a 256-tap resistor string, a binary tree of hv NMOS switches picks the tap that the code D[7:0] selects, and a unity-gain buffer drives the converter's error amplifier with 10 pF of load. One LSB is 1.2 V / 256 = 4.69 mV. Every device is an sg13_hv device, because the supply is 3.0 to 3.6 V.

The string uses the optimal allocation of area and impedance ("Optimal Area and Impedance Allocation for Dual-String DACs", sections II and III). The coarse share of the matching area, x, equals the impedance ratio z = (RC || RFS)/RC, and both are held small (x = z = 0.091): the coarse resistors are long rppd units at the minimum width of 0.5 um, and the fine strings carry most of the current.

```
 VREF 1.2 V ─ 10 ohm ─ VREFH ──┬─ coarse R15 ══ fine string 15 (16 units) ── T255..T240
                               │      ...                                       ...
                               └─ coarse R0  ══ fine string 0  (16 units) ── T15..T1
                       VREFL ──┘                                                 │ 255 taps, T0 = VREFL
 D[7:0] ─> drivers (16 hv inverters) ─> B, BN ─> tree (510 hv NMOS, 8 levels) ─> TREE_OUT
 bias (self-biased cascoded mirror, start-up) ─> VBP, VBPC ─> buffer
 TREE_OUT ─> buffer INP (PMOS pair, Miller) ─> VOUT ─> 10 pF, VOUT wired back to INN
```

## Results

All figures below are schematic figures (no layout is extracted yet), from `signoff run signoff/leyladder.toml` started Thu Dec 24 22:28 UTC 2026, which ended in SIGNOFF OPEN. The worst value is over the corners tt, ss_hot, ss_cold and ff_cold, and over the 12 mismatch samples where a row has them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| INL at VOUT, codes 32 to 255 | at most 0.5 LSB (stretch 0.25) | 0.103 LSB | ss_hot sample 4 | met, stretch met |
| DNL at VOUT | at most 0.25 LSB | 0.014 LSB | ss_hot sample 7 | met |
| smallest step (monotonic) | at least 0 LSB | 0.987 LSB | ss_hot sample 8 | met |
| buffer offset, untrimmed | at most 4.7 mV (stretch 2.3) | 2.10 mV | ss_hot sample 2 | met, stretch met |
| settling, code 64 to 128 and back, to 2.3 mV into 10 pF | at most 1.5 us | 0.40 us | ss_cold | met |
| phase margin with 10 pF | at least 55 degrees | 70.6 degrees | ff_cold | met |
| start-up after VDD ramps of 1 us and 100 us | at most 20 us | 0.70 us | ss_hot | met |
| VDD plus reference current | at most 120 uA | 90.1 uA | tt | met |
| whole DAC function at tt | at most 2 LSB | 0.086 LSB | tt | met |
| whole DAC function at every corner | at most 2 LSB | 0.100 LSB | ss_hot | met |
| model against transistors | at most 1 mV | | | not measured: no model bench yet |

The planted fault (the Miller capacitor returned to the mirror node) fails the phase-margin row, as it must. Open items, such as the model bench and the drawn array, are listed in signoff/pending with their reasons, and CI prints that list. The linearity rows come from a bench that drives the switch gates and the buffer input from bench sources (doc/notes/linearity-dc-convergence.md), which is one of those open items.

Other recorded runs: the string's Monte Carlo (runs/string_mc.md), the buffer's systematic offset and a 300-sample offset run (runs/buffer_offset.md), the tree's path resistance and leakage (runs/tree.md), the start-up run with the start-up path removed (runs/startup_removed.md) and the linearity bench's CPU time (runs/linearity.md).

## Ports

| Pin | Direction | Level |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | 0 V |
| VREFH | input | 1.2 V reference, from a source behind 10 ohm |
| VREFL | input | 0 V, bottom of the string |
| D7..D0 | input | code, 3.3 V CMOS (high at VDD) |
| VOUT | output | code x VREFH / 256, 10 pF load |

| Block | File | Ports |
|---|---|---|
| leyladder (top, generated) | circuits/leyladder.spice | VDD VSS VREFH VREFL D7..D0 VOUT |
| ladder (generated) | circuits/ladder.spice | VREFH VREFL T1..T255 VSS |
| drivers | circuits/drivers.spice | VDD VSS D7..D0 B7..B0 B7N..B0N |
| tree (generated) | circuits/tree.spice | T0..T255 B7..B0 B7N..B0N OUT VSS |
| buffer | circuits/buffer.spice | VDD VSS INP INN VOUT VBP VBPC |
| bias | circuits/bias.spice | VDD VSS VBP VBPC |

The ladder, tree and top level are regular netlists typed out by the scripts beside them (generate_ladder.py, generate_tree.py, generate_top.py), as are the stability and linearity benches (benches/generate_stability.py, benches/generate_linearity.py). The drivers, buffer and bias are hand-written. Each transistor's size carries its reason, from the project's gm/ID tables, beside the device.

There is no digital logic in the DAC. The code pins drive the switch gates through inverters alone, so there is no synthesised block, and the logic checks (self-checking bench, reset test, OpenROAD flow, logic fault) have nothing to judge.

## Tools

You need:

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | models |
| `signoff` | the project's sign-off: it runs every bench at every corner and judges each row of the specification |
| Python 3.11 with the packages in requirements.txt | the variance model, gm/ID tables, measurements and tests |
| make, patch | the flow and the planted fault |

`signoff run` prints one verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the list of what is not done yet.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | simulates the whole DAC at tt with every bench (`signoff sim` at tt, with the mismatch samples where a row has them) and prints the results table |
| `make test` | what CI runs: netlists, gm/ID tables, the Python tests, `signoff run` on each configuration in signoff/, and signoff/pending |

`.ci/run` installs the packages, then calls `make test`. Other targets record longer runs:

| Target | Run |
|---|---|
| `make ladder` | the allocation chosen by the variance model |
| `make string-mc` | ngspice Monte Carlo of the string alone, 200 samples (runs/string_mc.md) |
| `make tree-ron`, `make tree-leakage` | path resistance of the tree and the leakage error of its off switches (runs/tree.md) |
| `make linearity-tt` | the transfer curve at tt with 12 mismatch samples |

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, each with its fix and the test or run that covers it |
| doc/notes/ | design failures met, each with its cause and fix |
| runs/ | records of runs too long or too special for CI, each with its command |
