# Gradient maps on the drawn array

layout/gradient.py reads the centre of every unit from the drawn array (the centre of its PolyRes body, through each reference's transform) and its resistance from the drawn body. It raises each unit's resistance by a gradient map, solves the string with the variance model's exact tap solution, and prints the INL and DNL for the drawn placement and for a plain placement side by side. All figures here come from the model applied to the drawn layout's placement. No gradient was simulated in ngspice, and nothing was extracted. You repeat the run with `make gradient`, which draws the array first when its script has changed.

Command: `make gradient` (that is, `python3 -m layout.gradient build/gds/ladder.gds --percent 1`), then `python3 -m layout.gradient build/gds/ladder.gds --axes x` and `--axes y`

Date: Fri Dec 25 00:49 UTC 2026, on build/gds/ladder.gds as `python3 -m layout.ladder --plot` had written it at 00:45 UTC (MD5 e99439a01ce576cacbf6842843a9940b, 256 fine, 64 coarse and 106 dummy units, unit centres spanning 142.59 x 110.50 um, bodies 4 x 3.71 um and 0.5 x 20.06 um as in the allocation). In this drawing the crossovers run on stacked Metal2 to Metal5 legs, while every unit sits where it did before, so each figure below is the same as on the previous drawing.

## Maps and placements

The maps are those of "Modeling the Impact of Technological Process Variations on R-2R DAC Static Characteristics" (section "Simulation by MATLAB script"), set on both axes as there. The paper gives them as figures only, so their forms are the script's own, over coordinates u and v that run from 0 to 1 across the span of all unit centres (dummies included):

| Map | Relative change of a unit | 0 at | Magnitude at |
|---|---|---|---|
| linear | m (u + v) / 2 | corner u = v = 0 | corner u = v = 1 |
| quadratic | m (u² + v²) / 2 | corner u = v = 0 | corner u = v = 1 |
| central quadratic | m ((2u − 1)² + (2v − 1)²) / 2 | centre | every corner |

With `--axes x` or `--axes y` the map runs along that axis alone (m u, m u² and m (2u − 1)² for x). The magnitude m is 1 %, the gradient that the architecture budgets across the array. Each map is applied to the coarse units alone, the fine units alone, or all units. INL is taken over codes 32 to 255 after an endpoint fit through those two codes, DNL over the steps between them, both in LSB with their sign.

The plain placement puts the same units in string order, row by row, on the drawn sites of their own kind: the fine units of section 0 take the lowest fine sites from the left, then section 1, and so on, and the coarse units fill the coarse sites the same way. Dummies keep their sites.

## Results, both axes

| Map | Units | Drawn INL | at code | Drawn DNL | Plain INL | at code | Plain DNL |
|---|---|---|---|---|---|---|---|
| none | all | 2e-14 | | 3e-14 | 2e-14 | | 3e-14 |
| linear | coarse | 2e-14 | | 3e-14 | -0.0114 | 144 | 0.0003 |
| linear | fine | -0.0266 | 40 | -0.0039 | -0.1150 | 136 | -0.0040 |
| linear | all | -0.0266 | 40 | -0.0039 | -0.1263 | 136 | -0.0042 |
| quadratic | coarse | -0.0015 | 208 | 0.0001 | -0.0129 | 160 | 0.0004 |
| quadratic | fine | 0.0280 | 56 | 0.0046 | -0.1285 | 152 | 0.0048 |
| quadratic | all | 0.0286 | 56 | 0.0046 | -0.1414 | 152 | 0.0052 |
| central quadratic | coarse | -0.0059 | 208 | 0.0002 | -0.0078 | 192 | 0.0002 |
| central quadratic | fine | -0.0799 | 189 | 0.0043 | -0.0799 | 189 | 0.0043 |
| central quadratic | all | -0.0857 | 189 | 0.0045 | -0.0877 | 189 | 0.0045 |

The known answer holds: a linear map on the coarse units with the fine units ideal leaves 2e-14 LSB on the drawn placement along both axes, x and y (rounding only), against 0.011 LSB in plain rows. tests/test_gradient.py checks it below 1e-9 LSB on every run.

## Results along one axis

| Map, all units | Drawn INL, x | Plain INL, x | Drawn INL, y | Plain INL, y |
|---|---|---|---|---|
| linear | -0.0316 (code 232) | -0.0274 (code 40) | 0.0344 (code 232) | -0.2275 (code 144) |
| quadratic | -0.0308 (code 232) | -0.0274 (code 40) | -0.0593 (code 216) | -0.2575 (code 160) |
| central quadratic | 0.0111 (code 244) | 0.0111 (code 244) | -0.1688 (code 192) | -0.1728 (code 192) |

The linear map on the coarse units alone leaves 5e-14 LSB along x and 4e-14 LSB along y on the drawn placement, against 0.0042 and 0.0206 LSB in plain rows.

## What the figures show

The drawn placement cancels a linear gradient on the coarse units and on every section's total, and cuts the linear INL on all units by a factor of 4.7 (both axes) and 6.6 (y) against plain rows. Along x alone, plain rows do slightly better, because each plain fine string fills a whole row. The worst linear figure on the drawn array, 0.034 LSB along y, is above the 0.02 LSB that the architecture budgets for the gradient after placement. doc/notes/gradient-fine-halves.md gives the cause (the two half rows of each fine string) and the orders of units that would meet the budget.

Neither placement helps against a central quadratic map along y (0.17 LSB at 1 %), because every fine string keeps both of its half rows at the same distance from the centre, and the outer strings sit farther out than the inner ones. The architecture gives no budget for that map.

## Layout rules on the same drawing

`make layout-rules` (`python3 -m layout.rules build/gds/ladder.gds --top ladder`), same date and file, exit 0:

| Rule | Shapes checked | Worst | Violations |
|---|---|---|---|
| LU.b | no N+ area, 12 ties | no N+ area | 0 |
| M1.e | 338 Metal1 shapes, 321 wider than 0.3 um | 0.260 um at (-9.600, 42.250) | 0 |
| M1.f | 338 Metal1 shapes, none wider than 10 um | no wide part | 0 |
| M2.e | 32 Metal2 shapes, 16 wider than 0.39 um | 0.300 um at (0.400, 44.595) | 0 |
| M2.f | 32 Metal2 shapes, none wider than 10 um | no wide part | 0 |
| M3.e | 16 Metal3 shapes, all wider than 0.39 um | 0.300 um at (0.400, 44.595) | 0 |
| M3.f | 16 Metal3 shapes, none wider than 10 um | no wide part | 0 |
| M4.e | 16 Metal4 shapes, all wider than 0.39 um | 0.300 um at (0.400, 44.595) | 0 |
| M4.f | 16 Metal4 shapes, none wider than 10 um | no wide part | 0 |
| M5.e | 16 Metal5 shapes, all wider than 0.39 um | 0.300 um at (0.400, 44.595) | 0 |
| M5.f | 16 Metal5 shapes, none wider than 10 um | no wide part | 0 |

TopMetal2 is not drawn, so its rule had nothing to check. LU.b passes with no N+ area, because it bounds the distance from N+ in the substrate to a tie, and the array (rppd units and ties alone) has no N+ that could inject into the substrate.

## Not run

Magnitudes other than 1 % were not recorded. The figures scale about in proportion to the magnitude (a test on a small array checks that twice the map gives twice the INL within 2 %). Random mismatch is not added here. The gradient figures are not fed into any bench.

## The buffer's input pair and mirror load

layout/pair_gradient.py reads the buffer's drawn gate fingers from build/gds/buffer.gds. The layout script puts GDS property 1 on the GatPoly of every finger of the input pair and the mirror load, naming its device (xmp1, xmp2, xmn1a, xmn1b, xmn2a, xmn2b), so the script takes each finger's centre and gate area from the layout itself. It applies a linear threshold gradient along x, y or the diagonal and prints the offset at the input for the drawn placement and for a plain placement side by side. The pair's offset is the area-weighted threshold shift of xmp1 less that of xmp2. The load's share is the shift of the mirror side (xmn1a and xmn1b) less that of the output side (xmn2a and xmn2b), times the load's gm over the pair's (20.6 uS over 42.9 uS, 0.480, from the small-signal values at tt in the buffer's pole budget). All figures come from this arithmetic on the drawn placement. No gradient was simulated in ngspice.

The plain placement keeps every drawn finger site and gives each row's sites, from the left, first to xmp1 and then to xmp2 (AABB), and for the load first to the mirror side and then to the output side.

Command: `make pair-gradient` (that is, `python3 -m layout.pair_gradient build/gds/buffer.gds`), then the same with `--mv-per-um 0.01`

Date: Sat Dec 26 00:53 UTC 2026, on build/gds/buffer.gds as `make build/gds/buffer.gds` had written it at 00:53 UTC (MD5 df3ac258e5e8ec4bbf9f1730d761b2a2, the drawn layout, 62.36 x 128.27 um, 8 fingers of xmp1 and of xmp2 and 2 of each load device).

In the drawn layout the pair's two rows are ABBA and BAAB in units of two 14 by 5.6 um fingers, and the load's two rows each hold one finger of each of its four devices, in the order of the mirror side then the output side in the lower row and the reverse in the upper one. Both devices of the pair have their centroid at (31.18, 82.72) um, and both sides of the load at (31.18, 53.11) um.

| Gradient along | Drawn pair | Drawn load share | Plain pair | Plain load share |
|---|---|---|---|---|
| x | -7e-18 mV | 0 | -0.0239 mV | -0.0071 mV |
| y | -1e-17 mV | 0 | -1e-17 mV | 0 |
| diagonal | 0 | -3e-18 mV | -0.0169 mV | -0.0050 mV |

The gradient is 1 mV/mm (0.001 mV/um). At 0.01 mV/um every plain figure grows tenfold and the drawn ones stay at rounding (at most 1.1e-16 mV). The known answer holds: a linear gradient leaves no offset on the drawn pair and load beyond rounding, in every direction. tests/test_pair_gradient.py checks it below 1e-9 mV on a freshly drawn layout, and checks that the plain placement leaves more than 1e-3 mV along x and the diagonal.

Along y the plain placement leaves no offset either, because each of its rows holds as many fingers of one device as of the other. Along x it leaves one, because there xmp1 takes the left half of both rows, where the drawn rows cross the halves over. At 1 mV/mm the plain pair would leave 24 uV and the load another 7 uV, against an untrimmed offset limit of 4.7 mV, so the gradient is a small share of the offset budget in any placement of these units. Quadratic gradients and random mismatch were not applied.
