# Buffer offset

The buffer bench (benches/buffer.sp) holds the buffer in unity gain at 0.6 V in, behind 20 kohm for the tree's path, and prints the signed offset VOUT - INP. All figures are schematic figures.

Date: Thu Dec 24 21:49 to 21:51 UTC 2026

## Systematic offset, no mismatch

Command: `signoff sim signoff/leyladder.toml buffer --corner CORNER --samples 0`

| Corner | Offset | Bias current | Buffer current |
|---|---|---|---|
| tt | -0.210 mV | 8.60 uA | 61.5 uA |
| ss_hot | -0.300 mV | 9.23 uA | 68.0 uA |
| ss_cold | -0.147 mV | 6.65 uA | 47.0 uA |
| ff_cold | -0.182 mV | 8.80 uA | 60.8 uA |

The second stage runs at gm/ID near 20 against 10 for the mirror load, so its VGS sits about 0.1 V under the load's. The first stage's gain takes this down to the 0.15 to 0.30 mV above, well inside the 4.7 mV limit of the specification.

## Offset under mismatch at tt

Command: `signoff sim signoff/leyladder.toml buffer --corner tt --samples 300` (seeds 1 to 300)

| Figure | Value |
|---|---|
| mean offset | -0.126 mV |
| offset sigma | 0.806 mV (standard error 4 %) |
| worst \|offset\| | 2.94 mV (sample 193) |
| samples above 4.7 mV (limit) | 0 of 300 |
| samples above 2.3 mV (stretch) | 2 of 300 |

The sigma follows from the sizes chosen. Each input device (160 um²) has a VT sigma near 0.36 mV and each load device (200 um²) near 0.5 mV, and the load's share reaches the input scaled by gm(load)/gm(pair), near 0.8 at gm/ID 10 against 12. Two of each give sqrt(2) x sqrt(0.36² + (0.8 x 0.5)²) = 0.76 mV, against 0.81 mV from the 300 samples. The plan's budget was 0.8 mV. The twelve samples that the offset rows use (seeds 1 to 12) give a worst |offset| of 1.99 mV. At 0.806 mV sigma, the stretch bar of 2.3 mV lies at 2.85 sigma, so about 0.4 % of parts miss it, as 2 of the 300 samples do.
