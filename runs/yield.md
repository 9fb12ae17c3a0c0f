# Yield on the model

The yield estimate (model/yield_estimate.py) builds 2,000 parts at each corner from block simulations and the kit's mismatch figures. At each corner, the extracted array's taps (benches/taps.sp) and the buffer's DC transfer curve in unity gain (benches/model_buffer.sp) are simulated with no mismatch, which gives the systematic INL of the array and the buffer's systematic offset and gain. Each sample adds the string's random tap error, drawn unit by unit as the kit draws rppd but with mean 0 as on silicon, then a random input offset of the buffer, and reads the sum through the buffer's curve. The figures are the endpoint INL, DNL and smallest step over codes 32 to 255, and |offset| at 0.6 V in. All figures below are from the model, fed by block simulations of the extracted array and the buffer schematic.

Command: `make yield YIELD_OPTIONS="--compare tt ss_hot ss_cold ff_cold --array-samples 200"` (python3 -m model.yield_estimate). The figures below come from that command with `--reuse` added, which read the transistor runs that the same command had started in build/yield/transistors. Seed 2000 for the string and the stream [2000, 1] for the buffer offsets, with the same draws at every corner.

Date: Fri Dec 25 03:54 UTC 2026, on build/gds/ladder.gds of 00:45 UTC (MD5 e99439a01ce576cacbf6842843a9940b), extracted at 03:25 UTC with parasitics "rc".

## Buffer offset

The offset is drawn from the kit's per-device figures (sg13g2_moshv_mismatch.lib): VT 4.5 mV·um for sg13_hv_pmos and 7 mV·um for sg13_hv_nmos over the square root of the area, current factor 0.4 %·um and 0.5 %·um, and 3 nm of width and of length. Only the input pair (xmp1, xmp2, 40 x 4 um) and the mirror load (xmn1, xmn2, 20 x 10 um) count, because the tail and the second stage reach the input divided by the first stage's gain. A load device's error is a current, gm times its VT step or ID times its current-factor step, so it is referred to the input divided by the pair's gm. The gm and ID come from an operating point of the buffer in unity gain at 0.6 V in.

| Corner | gm pair | gm load | ID | Pair VT, each | Load VT referred, each | Current factor, pair and load, each | Offset sigma |
|---|---|---|---|---|---|---|---|
| tt | 33.5 uS | 28.1 uS | 3.05 uA | 0.356 mV | 0.416 mV | 0.075 and 0.044 mV | 0.783 mV |
| ss_hot | 29.0 uS | 24.3 uS | 3.36 uA | 0.356 mV | 0.415 mV | 0.095 and 0.056 mV | 0.789 mV |
| ss_cold | 32.4 uS | 25.8 uS | 2.33 uA | 0.356 mV | 0.394 mV | 0.059 and 0.035 mV | 0.757 mV |
| ff_cold | 38.7 uS | 31.8 uS | 3.03 uA | 0.356 mV | 0.407 mV | 0.064 and 0.038 mV | 0.771 mV |

The 3 nm of length is most of the current-factor term of the pair (0.075 % of 4 um against 0.032 % from 0.4 %·um). The 600 samples of the run record "Buffer offset" (seeds 1 to 600, tt, schematic) gave 0.795 ± 0.023 mV, so the model lies 1.5 % under them, 0.5 standard errors. An earlier version of this record compared the model with the first 300 samples alone (0.806 mV) and found it 3 % under.

## Yield

A yield of 100 % from 2,000 samples means that at most 0.15 % of parts miss at 95 % confidence (Clopper-Pearson). A bar is met with the value on it.

| Row | Bar | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| INL | 0.5 LSB | 100 % | 100 % | 100 % | 100 % |
| INL, stretch | 0.25 LSB | 100 % | 100 % | 100 % | 100 % |
| DNL | 0.25 LSB | 100 % | 100 % | 100 % | 100 % |
| monotonic | step at least 0 | 100 % | 100 % | 100 % | 100 % |
| offset | 4.7 mV | 100 % | 100 % | 100 % | 100 % |
| offset, stretch | 2.3 mV | 99.65 % (7 miss) | 99.55 % (9 miss) | 99.75 % (5 miss) | 99.75 % (5 miss) |

At most 0.66 %, 0.78 %, 0.52 % and 0.52 % of parts miss the stretch offset at 95 % confidence.

## Figures of the samples

| Corner | Nominal INL, DNL | Worst \|INL\| mean, sigma, 99th percentile | Worst \|DNL\| mean, sigma, 99th percentile | Smallest step mean, 1st percentile, least | \|offset\| mean, sigma, 99th percentile | Systematic offset, gain |
|---|---|---|---|---|---|---|
| tt | 0.0191, 0.0176 LSB | 0.0595, 0.0145, 0.1007 LSB | 0.0258, 0.0021, 0.0315 LSB | 0.9861, 0.9817, 0.9786 LSB | 0.642, 0.472, 2.045 mV | -0.210 mV, 1.000011 |
| ss_hot | 0.0174, 0.0159 LSB | 0.0579, 0.0145, 0.0994 LSB | 0.0241, 0.0021, 0.0298 LSB | 0.9864, 0.9820, 0.9789 LSB | 0.670, 0.489, 2.084 mV | -0.300 mV, 1.000022 |
| ss_cold | 0.0176, 0.0162 LSB | 0.0582, 0.0145, 0.0994 LSB | 0.0244, 0.0021, 0.0301 LSB | 0.9863, 0.9819, 0.9789 LSB | 0.609, 0.449, 1.930 mV | -0.147 mV, 1.000007 |
| ff_cold | 0.0212, 0.0195 LSB | 0.0612, 0.0145, 0.1027 LSB | 0.0277, 0.0021, 0.0334 LSB | 0.9857, 0.9813, 0.9783 LSB | 0.627, 0.461, 1.985 mV | -0.182 mV, 1.000006 |

The DNL is set by the extracted array's systematic step (0.016 to 0.020 LSB), which the string's random part moves little. The random part of the INL does not change between corners, because the kit's rppd mismatch is relative and the same draws serve every corner.

![Worst INL and offset at tt](../doc/plots/yield.png)

The plot shows the worst |INL| and the |offset| of the 2,000 samples at tt, from the model, with the bars of the specification.

## Against the transistors

The linearity and buffer benches were run at every corner with the kit's mismatch, 12 samples each (seeds 1 to 12), with `signoff sim signoff/leyladder.toml linearity --corner CORNER --samples 12 -j 2` and the same for buffer. The kit draws rppd with mean 1, which shifts each unit size as a whole and leaves the expected INL at zero. The standard error is sigma/sqrt(12) for a mean and sigma/sqrt(22) for a sigma, taken from the 12 samples. The model's INL at each code was compared with the INL that the bench's own two sweeps give at each code, which reproduces the printed inl_lsb within 5e-6 LSB.

| Corner | Worst \|INL\| mean, model and transistors | Worst \|INL\| sigma, model and transistors | INL sigma at code 163, model and transistors | Pooled sigma ratio, codes 33 to 254 | Offset sigma, model and transistors |
|---|---|---|---|---|---|
| tt | 0.0595, 0.0621 +- 0.0040 LSB (-0.64) | 0.0145, 0.0140 +- 0.0030 LSB (+0.19) | 0.0286, 0.0391 +- 0.0083 LSB (-1.27) | 1.114 | 0.783, 0.960 +- 0.205 mV (-0.86) |
| ss_hot | 0.0579, 0.0611 +- 0.0040 LSB (-0.80) | 0.0145, 0.0140 +- 0.0030 LSB (+0.19) | 0.0286, 0.0395 +- 0.0084 LSB (-1.30) | 1.126 | 0.789, 0.959 +- 0.204 mV (-0.83) |
| ss_cold | 0.0582, 0.0610 +- 0.0040 LSB (-0.70) | 0.0145, 0.0140 +- 0.0030 LSB (+0.19) | 0.0286, 0.0392 +- 0.0084 LSB (-1.27) | 1.117 | 0.757, 0.933 +- 0.199 mV (-0.88) |
| ff_cold | 0.0612, 0.0631 +- 0.0040 LSB (-0.48) | 0.0145, 0.0140 +- 0.0030 LSB (+0.19) | 0.0286, 0.0387 +- 0.0083 LSB (-1.23) | 1.103 | 0.771, 0.950 +- 0.202 mV (-0.86) |

The figures in parentheses are the model's distance from the transistors in their standard errors. The mean and the sigma of the worst |INL| and the offset sigma agree within one standard error at every corner. The INL sigma at the model's worst code (163) does not: the transistors lie 1.2 to 1.3 standard errors above the model, and only 4 to 7 % of the model's own groups of 12 samples lie as far off.

The excess comes from the twelve draws, not from the model. The extracted array alone under the kit's mismatch (`signoff sim signoff/ladder.toml taps --corner tt --samples 200 -j 2`, the `--array-samples 200` part of the command) gives the following at tt.

| Samples of the array alone | INL sigma at code 163 | Pooled sigma ratio, array over model | Worst \|INL\| mean |
|---|---|---|---|
| seeds 1 to 12 | 0.0391 +- 0.0083 LSB | 1.115 | 0.0621 LSB |
| seeds 1 to 200 | 0.0298 +- 0.0015 LSB | 1.012 | 0.0590 LSB |
| model, 2,000 samples | 0.0286 LSB | 1 | 0.0595 LSB |

Seeds 1 to 12 of the array alone reproduce the linearity bench's sigma and mean, so the INL spread of the whole-DAC samples is the string's own. Over 200 seeds the array agrees with the model within one standard error. The four corners use the same twelve seeds (design review finding R12), so their rows above are one draw seen four times, not four confirmations.

## CPU time

The model's part takes about 10 s for all four corners: each corner's tap and buffer runs take under 2 s of analysis. The 48 linearity samples and 48 buffer samples took 34 min 33 s of CPU (18 min 56 s wall on two cores), and the 200 samples of the array alone 10 min 42 s (5 min 45 s wall).
