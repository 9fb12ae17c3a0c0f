# Buffer offset

The buffer bench (benches/buffer.sp) holds the buffer in unity gain at 0.6 V in and prints the signed offset VOUT - INP. Its input sits behind 41.89 kohm, the highest source resistance of the tree output (code 168 at ss_hot, 26.76 kohm of path and 15.13 kohm of tap, from the run record "Switch tree", section "Path resistance"). All figures are schematic figures of the buffer and the bias, with the sizes of release 0.5: input pair 112/5.6 um, mirror load of two 12/7 um devices in series a side (doc/notes/buffer-offset-margin.md).

## Systematic offset, no mismatch

Command: `signoff sim signoff/leyladder.toml buffer --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`, run on Fri Dec 25 19:36 UTC 2026.

| Corner | Offset | Bias current | Buffer current |
|---|---|---|---|
| tt | -0.226 mV | 8.60 uA | 61.5 uA |
| ss_hot | -0.339 mV | 9.23 uA | 68.0 uA |
| ss_cold | -0.156 mV | 6.65 uA | 47.0 uA |
| ff_cold | -0.188 mV | 8.80 uA | 60.8 uA |

The second stage runs at gm/ID near 20 against about 6.7 for the mirror load, so its VGS sits about 0.24 V under the load's. The first stage's gain (59 dB at tt) takes this down to the 0.16 to 0.34 mV above. The release 0.4 sizes gave -0.210, -0.300, -0.147 and -0.182 mV.

## Offset under mismatch at tt

Command: `signoff sim signoff/leyladder.toml buffer --corner tt --samples 600 -j 2 --out build/offset600` (seeds 1 to 600), started Fri Dec 25 19:37:03 UTC 2026, 1 min 57 s wall on two cores. The figures below were read from signed_offset_mv in each sample's run.log. The standard error of the mean is sigma / sqrt(n), that of the sigma is sigma / sqrt(2(n - 1)).

| Figure | Seeds 1 to 600 | Seeds 1 to 300 | Seeds 301 to 600 |
|---|---|---|---|
| mean offset | -0.221 ± 0.020 mV | -0.239 ± 0.029 mV | -0.204 ± 0.028 mV |
| offset sigma | 0.491 ± 0.014 mV | 0.501 ± 0.021 mV | 0.481 ± 0.020 mV |
| worst \|offset\| | 1.73 mV (sample 372) | 1.64 mV (sample 193) | 1.73 mV (sample 372) |
| samples above 4.7 mV (limit) | 0 of 600 | 0 of 300 | 0 of 300 |
| samples above 2.3 mV (stretch) | 0 of 600 | 0 of 300 | 0 of 300 |

With the release 0.4 sizes the same seeds gave -0.153 ± 0.032 mV and 0.795 ± 0.023 mV (run of Fri Dec 25 08:36 UTC 2026), a worst of 2.94 mV and 3 samples above 2.3 mV. The twelve samples that the offset rows use (seeds 1 to 12) now give a worst |offset| of 1.04 mV. The mean of the 600 samples lies within its standard error of the nominal -0.226 mV.

At the mean and sigma of the 600 samples, the stretch bar of 2.3 mV lies at 5.13 and 4.23 sigma on the two sides, so the Gaussian tail gives a yield of 99.9988 % at tt. The model's sigma is 0.466 mV at tt, 5 % under the 600 samples (1.8 standard errors). runs/yield.md gives the tail at every corner.

The run above was made on the resized buffer before its power-down switches and its wake lift were merged. Those add devices to the bias and the buffer, and a seed then gives other mismatch draws: the first five seeds gave -0.376, 0.001, 0.781, -0.267 and -0.530 mV before and -0.493, -0.638, -0.146, 0.155 and 0.191 mV after. The same 600 seeds were therefore run again on the release as merged (`signoff sim signoff/leyladder.toml buffer --corner tt --samples 600 -j 8 --out build/off600m`, started Fri Dec 25 23:31 UTC 2026, 41 s wall on eight cores): mean -0.226 ± 0.019 mV, sigma 0.455 ± 0.013 mV, worst |offset| 1.55 mV, none of 600 above 2.3 mV. The two sigmas lie 1.9 standard errors of their difference apart. The sign-off run's 12 samples a corner (worst 0.73 mV at ss_hot sample 2) are draws of the merged netlist, and so are not seeds 1 to 12 of the table above. At the merged run's mean and sigma the Gaussian tail at 2.3 mV gives a yield of 99.9997 % at tt.

The sigma follows from the sizes chosen. Each input device (627 um²) has a VT sigma of 0.18 mV. Each load segment (84 um²) has 0.76 mV, and reaches the input scaled by its share of the stack's current (about 0.49 for the bottom segment, which runs in triode, and 0.51 for the top) times its gm over the pair's: 0.13 mV for the bottom and 0.24 mV for the top. With the current-factor terms, two sides give sqrt(2) x 0.33 = 0.47 mV.

## Release 0.6: the buffer and bias extracted

With the buffer and bias drawn (layout/buffer.py, layout/bias.py), every bench simulates their extractions, capacitance only. The second-stage source is now 28 whole tail units (168 um, 56 uA) in place of 27.5 (doc/notes/second-stage-unit-array.md). The extracted buffer holds each finger as its own device, and each finger draws its own mismatch, so a seed gives other draws again. The same 600 seeds were run on the extracted buffer and bias (`signoff sim signoff/leyladder.toml buffer --corner tt --samples 600 -j 6 --out build/off600x`, started Sat Dec 26 02:04:03 UTC 2026 on commit d487140, 1 min 47 s wall on cores 2 to 7 while `make test JOBS=2` ran on cores 0 and 1): mean -0.230 ± 0.019 mV, sigma 0.456 ± 0.013 mV, worst |offset| 1.64 mV, none of 600 above 2.3 mV. At that mean and sigma the Gaussian tail at 2.3 mV gives a yield of 99.9997 % at tt. The sigma is the schematic's (0.455 ± 0.013 mV) within its standard error. The release run's 12 samples a corner gave a worst of 1.047 mV at ss_hot sample 6 (runs/release.md).
