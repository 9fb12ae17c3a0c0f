# Second-stage source as whole tail units

The tail source and the second-stage source are drawn from one unit, a 6 um finger (L 2 um for the VBP devices, 1 um for the cascodes), side by side in the same rows, so that both run at the same current density. The tail is three such fingers (18 um). The second-stage source of release 0.5 was 165 um, 27.5 fingers, which no array of whole fingers draws.

## Fix

The second-stage source and its cascode are now 28 fingers of 6 um (w=168u ng=28 each), which sets the second stage at 56 uA instead of 55 uA. The fault patch mirror_half_length takes the new comment lines as its context.

## What it moved

Both runs are on the schematic buffer and bias at tt, with the extracted array, tree and drivers that signoff/leyladder.toml lists.

| Figure | 165 um (27.5 units) | 168 um (28 units) |
|---|---|---|
| offset, no mismatch | -0.2255 mV | -0.2242 mV |
| offset, worst of 12 mismatch samples | 0.6383 mV (sample 2) | 0.6370 mV (sample 2) |
| buffer supply current, no mismatch | 61.52 uA | 63.01 uA |
| phase margin, worst code | 70.71 degrees (code 128) | 70.94 degrees (code 128) |
| unity-gain frequency at code 128 | 2.2256 MHz | 2.2268 MHz |

Commands: `signoff sim signoff/leyladder.toml buffer --corner tt -j 2 --out build/x/...`, the same with `--samples 0 -j 1`, and `signoff sim signoff/leyladder.toml stability --corner tt -j 2 --out build/x/...`. The 165 um runs started at 00:32 UTC and the 168 um runs at 00:34 UTC on Sat Dec 26 2026.

The output device's current rises by about 2 %, which moves its gate voltage by well under a millivolt, so the systematic offset moves by about 1 uV. The higher gm of the output device lifts the phase margin by 0.24 degrees. The buffer draws 1.5 uA more, against 30 uA of margin in the supply row at tt. The other corners and benches were not run for this change.
