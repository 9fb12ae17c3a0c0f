# Buffer offset

The buffer bench (benches/buffer.sp) holds the buffer in unity gain at 0.6 V in and prints the signed offset VOUT - INP. Its input sits behind 41.89 kohm, the highest source resistance of the tree output (code 168 at ss_hot, 26.76 kohm of path and 15.13 kohm of tap, from the run record "Switch tree", section "Path resistance"). All figures are schematic figures of the buffer and the bias.

## Systematic offset, no mismatch

Command: `signoff sim signoff/leyladder.toml buffer --corner CORNER --samples 0`, run on Fri Dec 25 08:44 UTC 2026 with the input behind 41.89 kohm. The first run, on Thu Dec 24 21:49 UTC 2026 behind 20 kohm, gave the same figures to the last digit shown, since the input draws no DC current.

| Corner | Offset | Bias current | Buffer current |
|---|---|---|---|
| tt | -0.210 mV | 8.60 uA | 61.5 uA |
| ss_hot | -0.300 mV | 9.23 uA | 68.0 uA |
| ss_cold | -0.147 mV | 6.65 uA | 47.0 uA |
| ff_cold | -0.182 mV | 8.80 uA | 60.8 uA |

The second stage runs at gm/ID near 20 against 10 for the mirror load, so its VGS sits about 0.1 V under the load's. The first stage's gain takes this down to the 0.15 to 0.30 mV above, well inside the 4.7 mV limit of the specification.

## Offset under mismatch at tt

Command: `signoff sim signoff/leyladder.toml buffer --corner tt --samples 600 -j 1 --out build/offset600` (seeds 1 to 600), started Fri Dec 25 08:36:27 UTC 2026 and ended 08:41:39 UTC (5 min 12 s on one core), with the input behind 41.89 kohm. The figures below were read from signed_offset_mv in each sample's run.log. The standard error of the mean is sigma / sqrt(n), that of the sigma is sigma / sqrt(2(n - 1)).

| Figure | Seeds 1 to 600 | Seeds 1 to 300 | Seeds 301 to 600 |
|---|---|---|---|
| mean offset | -0.153 +- 0.032 mV | -0.126 +- 0.047 mV | -0.179 +- 0.045 mV |
| offset sigma | 0.795 +- 0.023 mV | 0.806 +- 0.033 mV | 0.785 +- 0.032 mV |
| worst \|offset\| | 2.94 mV (sample 193) | 2.94 mV (sample 193) | 2.48 mV (sample 447) |
| samples above 4.7 mV (limit) | 0 of 600 | 0 of 300 | 0 of 300 |
| samples above 2.3 mV (stretch) | 3 of 600 | 2 of 300 | 1 of 300 |

Seeds 1 to 300 give the figures of the earlier 300-sample run behind 20 kohm to the last digit, so the two halves above are the same draws as any other run of these seeds. The two halves lie 0.46 standard errors of their difference apart.

The sigma follows from the sizes chosen. Each input device (160 um²) has a VT sigma near 0.36 mV and each load device (200 um²) near 0.5 mV, and the load's share reaches the input scaled by gm(load)/gm(pair), near 0.8 at gm/ID 10 against 12. Two of each give sqrt(2) x sqrt(0.36² + (0.8 x 0.5)²) = 0.76 mV, 4 % under the 600 samples (1.5 standard errors). The model's 0.783 mV at tt (the run record "Yield on the model", section "Buffer offset") lies 1.5 % under them (0.5 standard errors). The plan's budget was 0.8 mV. The twelve samples that the offset rows use (seeds 1 to 12) give a worst |offset| of 1.99 mV. At 0.795 mV sigma and -0.153 mV mean, the stretch bar of 2.3 mV lies at 3.08 and 2.70 sigma on the two sides, so about 0.45 % of parts miss it, as 3 of the 600 samples do.
