# Linear gradient bends the taps inside each fine string

The architecture budgets 0.02 LSB of INL for a 1 % gradient across the array after placement. On the drawn array, a linear map of 1 % on every unit leaves 0.027 LSB with the map along both axes, 0.032 LSB along x alone and 0.034 LSB along y alone (`make gradient` and `python3 -m layout.gradient build/gds/ladder.gds --axes x` and `--axes y`, Fri Dec 25 00:15 UTC 2026, model applied to the drawn placement, runs/gradient.md). The same map on the coarse units alone leaves 2e-14 LSB, so the coarse units are placed as they must be.

The fine strings cause the miss. Each fine string puts units 0 to 7 in one half row and units 8 to 15 in the mirrored half row on the other side of the centre, so every section's total is unchanged by a linear gradient, but the two halves of a string differ by the gradient across the distance between them. The tap in the middle of a section is then off by eight units' share of that difference. The worst is at the outer strings, such as the tap at code 232 (section 14, unit 8) along y.

The INL falls when a string crosses between its two half rows more often. The same sites, with the units of each string dealt to its two half rows in another order (each half row's sites taken in their drawn order) and everything else kept, give these worst linear figures at 1 % (model, same run date, a probe with layout.gradient outside the project):

| Units of a string in the first half row | Crossings a string | Both axes | x | y |
|---|---|---|---|---|
| 0 to 7 (as drawn) | 1 | 0.027 LSB | 0.032 LSB | 0.034 LSB |
| 0 to 3 and 12 to 15 | 2 | 0.015 LSB | 0.019 LSB | 0.022 LSB |
| 0, 1, 6 to 9, 14, 15 | 4 | 0.009 LSB | 0.014 LSB | 0.013 LSB |

Each extra crossing is one more strap that carries the string current, and every fine string must keep the same series metal (design review finding N1). The fix is therefore a choice for the layout of the array and is not made yet. The total INL budget of 0.23 LSB stays under the 0.25 LSB stretch bar with the drawn figure of 0.034 LSB in place of 0.02 LSB.
