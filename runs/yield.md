# Yield on the model

## Release 0.6: every leaf block extracted

Command: `taskset -c 6,7 make yield YIELD_OPTIONS="--compare tt ss_hot ss_cold ff_cold --jobs 2"`, started Sat Dec 26 02:06:45 UTC 2026 in the project's working tree with the circuits of commit d487140, beside `make test JOBS=2` on cores 0 and 1 and other runs on cores 2 to 5; 13 min 20 s wall, 19.8 CPU minutes. `make yield` now extracts every leaf block first (`signoff extract` of the array, the tree and drivers, and the buffer and bias), and the block runs simulate those extractions. The buffer's operating point is read from node voltages and copies of the pair and load devices at them (section "Operating point from node voltages"). Seed 2000, 30,000 parts a corner, the same draws at every corner. These are model figures, fed by block simulations of the extracted blocks; the transistor columns are the 12 seeds of the sign-off benches on the same extractions.

| Corner | Offset mean, sigma (model) | Gaussian tail at 2.3 mV | Parts within every bar | Offset sigma, transistors (12 seeds) | Worst \|INL\| mean, model and transistors |
|---|---|---|---|---|---|
| tt | -0.225, 0.467 mV | 99.9996 % (4.4 ppm) | 30,000 of 30,000 | 0.484 ± 0.103 mV | 0.0592, 0.0620 ± 0.0040 LSB |
| ss_hot | -0.340, 0.470 mV | 99.9985 % (15.1 ppm) | 30,000 of 30,000 | 0.485 ± 0.103 mV | 0.0576, 0.0611 ± 0.0040 LSB |
| ss_cold | -0.156, 0.450 mV | 99.9999 % (1.0 ppm) | 30,000 of 30,000 | 0.472 ± 0.101 mV | 0.0579, 0.0610 ± 0.0040 LSB |
| ff_cold | -0.187, 0.457 mV | 99.9998 % (1.9 ppm) | 30,000 of 30,000 | 0.478 ± 0.102 mV | 0.0610, 0.0631 ± 0.0040 LSB |

Every bar (INL 0.5 and 0.25 LSB, DNL 0.25 LSB, monotonic, offset 4.7 and 2.3 mV) held for all 30,000 parts at every corner, so at most 0.010 % can miss at 95 % confidence; the offset's tail gives 99.9985 % at ss_hot at the 2.3 mV stretch bar and more elsewhere. The model's offset sigma at tt, 0.467 mV, lies 2.4 % above the 0.456 ± 0.013 mV of the 600 transistor samples on the extracted buffer (runs/buffer_offset.md), within one standard error. The figures match the schematic run below to the third digit: the systematic offset at ss_hot is -0.340 against -0.344 mV, and the pair's gm at tt 42.5 against 42.9 uS, the second stage now drawing 56 uA in place of 55. doc/plots/yield.png is this run's.

# Yield on the model, release 0.5 (earlier)

The yield estimate (model/yield_estimate.py) builds 30,000 parts at each corner from block simulations and the kit's mismatch figures. At each corner, the extracted array's taps (benches/taps.sp) and the buffer's DC transfer curve in unity gain (benches/model_buffer.sp) are simulated with no mismatch, which gives the systematic INL of the array and the buffer's systematic offset and gain. Each sample adds the string's random tap error, drawn unit by unit as the kit draws rppd but with mean 0 as on silicon, then a random input offset of the buffer, and reads the sum through the buffer's curve. The figures are the endpoint INL, DNL and smallest step over codes 32 to 255, and |offset| at 0.6 V in. All figures below are from the model, fed by block simulations of the extracted array and the buffer schematic, unless a row says that it comes from the transistors.

Command: `python3 -m model.yield_estimate --compare tt ss_hot ss_cold ff_cold`, started Fri Dec 25 20:01 UTC 2026, after `signoff extract signoff/ladder.toml ladder` at 19:48 UTC. These are the two steps of `make yield YIELD_OPTIONS="--compare tt ss_hot ss_cold ff_cold"` without its layout step, on build/gds/ladder.gds of 16:26 UTC (MD5 323ce5073f65d44ab3df6685d26efb82). Seed 2000 for the string and the stream [2000, 1] for the buffer offsets, with the same draws at every corner. The buffer has the sizes of release 0.5 (input pair 112/5.6 um, mirror load of two 12/7 um devices in series a side, doc/notes/buffer-offset-margin.md). The part with `--array-samples 200` was not run again, and the section "The string alone" below is from the earlier run.

## Buffer offset

The offset is drawn from the kit's per-device figures (sg13g2_moshv_mismatch.lib): VT 4.5 mV·um for sg13_hv_pmos and 7 mV·um for sg13_hv_nmos over the square root of the area, current factor 0.4 %·um and 0.5 %·um, and 3 nm of width and of length. Only the input pair (xmp1, xmp2) and the mirror load count, because the tail and the second stage reach the input divided by the first stage's gain. Each load side is a stack of two segments (xmn1a under xmn1b, xmn2a under xmn2b), and each segment has its own draw. A segment's error is a current, gm times its VT step or ID times its current-factor step, scaled by its share of the stack's current, which follows from the gm, gds and gmb of both segments; it reaches the input divided by the pair's gm. The bottom segment runs in triode with a share of 0.49, the top one 0.51. The gm, gds, gmb and ID come from an operating point of the buffer in unity gain at 0.6 V in.

| Corner | gm pair | gm load segments, bottom and top | ID | Pair VT, each | Load VT referred, bottom and top, each side | Current factor, pair and load segments | Offset sigma |
|---|---|---|---|---|---|---|---|
| tt | 42.9 uS | 14.5, 26.6 uS | 3.05 uA | 0.180 mV | 0.127, 0.240 mV | 0.040 and 0.026, 0.027 mV | 0.466 mV |
| ss_hot | 36.9 uS | 12.0, 23.0 uS | 3.36 uA | 0.180 mV | 0.123, 0.241 mV | 0.051 and 0.033, 0.034 mV | 0.470 mV |
| ss_cold | 41.4 uS | 13.7, 24.3 uS | 2.34 uA | 0.180 mV | 0.124, 0.227 mV | 0.032 and 0.021, 0.021 mV | 0.450 mV |
| ff_cold | 50.2 uS | 16.9, 30.1 uS | 3.03 uA | 0.180 mV | 0.127, 0.233 mV | 0.034 and 0.022, 0.023 mV | 0.457 mV |

The 600 samples of the run record "Buffer offset" (seeds 1 to 600, tt, schematic, Fri Dec 25 19:37 UTC 2026) gave 0.491 ± 0.014 mV, so the model lies 5 % under them, 1.8 standard errors. With the release 0.4 sizes the model lay 1.5 % under the transistors.

## Operating point from node voltages

An extracted buffer is flat and its devices carry the extractor's names (X0, X1 and so on), so the yield script no longer reads gm, ID, gds and gmb from device probes. It runs the buffer in unity gain at 0.6 V in and reads the voltage of every net of the pair and the load (tail, mirror, mirror_low, out1, out1_low, INP, INN and VDD), which an extraction keeps by name. A second deck holds a copy of each device, with its model and sizes from circuits/buffer.spice, at those voltages, and reads the four figures from the copy. The currents of each pair device and of its load stack must agree within 0.1 %, or the run fails, since a net read wrongly breaks that agreement.

The project's gm/ID tables (tools/gmid.py) were not used for this, because they hold VSB = 0 and |VDS| = 1 V at six lengths, none of them the pair's 5.6 um or the load's 7 um. The pair's source sits 1.42 V below its n-well at tt, and the bottom load segments run in triode with 67 mV across them, where gds (35.8 uS) sets their share of the stack's error.

Command: `python3 -m model.yield_estimate --corners tt --samples 2000 --jobs 2`, on the extracted array of `signoff extract signoff/ladder.toml ladder` (00:34 UTC, build/gds/ladder.gds with MD5 323ce5073f65d44ab3df6685d26efb82), before the change (started Sat Dec 26 00:34:30 UTC 2026) and after it (00:36:05 UTC). Both runs printed the same figures to the last digit: gm 42.89 and 42.82 uS for the pair, offset sigma 0.466 mV, systematic offset -0.2278 mV, a tail yield of 99.9996 % (4.5 ppm missed) at the 2.3 mV stretch bar, and 2,000 of 2,000 parts within every bar. A script outside the project then compared both ways at all four corners: the 24 figures of each corner agree within 1e-9 of their value, and the offset sigma is 0.466, 0.470, 0.450 and 0.457 mV (tt, ss_hot, ss_cold, ff_cold) either way. These are figures of the model, fed by the extracted array and the buffer schematic; the extracted buffer did not exist yet.

## Yield

The offset rows are judged from the Gaussian tail of the offset at each corner, Q((bar - mean)/sigma) + Q((bar + mean)/sigma), with the model's systematic offset as the mean and its sigma, because a miss rate of 1e-4 is too rare to count: zero misses in 30,000 samples bound it only to 0.010 % at 95 % confidence (Clopper-Pearson). The count of the 30,000 samples stands beside it as the confirmation. A bar is met with the value on it.

| Row | Bar | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| INL | 0.5 LSB | 100 % | 100 % | 100 % | 100 % |
| INL, stretch | 0.25 LSB | 100 % | 100 % | 100 % | 100 % |
| DNL | 0.25 LSB | 100 % | 100 % | 100 % | 100 % |
| monotonic | step at least 0 | 100 % | 100 % | 100 % | 100 % |
| offset | 4.7 mV | 100 % | 100 % | 100 % | 100 % |
| offset, stretch | 2.3 mV | 100 % (0 miss); tail 100.000 % (4.5 ppm) | 100 % (0 miss); tail 99.998 % (16 ppm) | 100 % (0 miss); tail 100.000 % (1.0 ppm) | 100 % (0 miss); tail 100.000 % (2.0 ppm) |
| offset, stretch, tail with the sigma raised by the transistors' 5 % | 2.3 mV | 99.999 % (12 ppm) | 99.996 % (38 ppm) | 100.000 % (3.1 ppm) | 99.999 % (5.9 ppm) |

The tail's mean and sigma are -0.228 and 0.466 mV (tt), -0.344 and 0.470 mV (ss_hot), -0.158 and 0.450 mV (ss_cold), -0.190 and 0.457 mV (ff_cold). Every row with 100 % of the samples has at most 0.010 % of parts missing at 95 % confidence. The last row scales each corner's sigma by 0.491/0.4665, the 600 transistor samples over the model at tt; the 600 samples themselves give 99.9988 % at tt (runs/buffer_offset.md). With the release 0.4 buffer the stretch row gave 99.55 to 99.75 % of 2,000 samples (run of Fri Dec 25 03:54 UTC 2026).

## Figures of the samples

| Corner | Nominal INL, DNL | Worst \|INL\| mean, sigma, 99th percentile | Worst \|DNL\| mean, sigma, 99th percentile | Smallest step mean, 1st percentile, least | \|offset\| mean, sigma, 99th percentile | Systematic offset, gain |
|---|---|---|---|---|---|---|
| tt | 0.0191, 0.0176 LSB | 0.0592, 0.0148, 0.1019 LSB | 0.0257, 0.0020, 0.0311 LSB | 0.9861, 0.9815, 0.9759 LSB | 0.417, 0.312, 1.323 mV | -0.228 mV, 1.000021 |
| ss_hot | 0.0172, 0.0159 LSB | 0.0576, 0.0148, 0.1003 LSB | 0.0240, 0.0020, 0.0294 LSB | 0.9864, 0.9818, 0.9762 LSB | 0.472, 0.343, 1.442 mV | -0.344 mV, 1.000039 |
| ss_cold | 0.0176, 0.0162 LSB | 0.0579, 0.0148, 0.1006 LSB | 0.0243, 0.0020, 0.0297 LSB | 0.9863, 0.9818, 0.9761 LSB | 0.383, 0.287, 1.224 mV | -0.158 mV, 1.000015 |
| ff_cold | 0.0211, 0.0195 LSB | 0.0610, 0.0148, 0.1037 LSB | 0.0276, 0.0020, 0.0330 LSB | 0.9857, 0.9812, 0.9755 LSB | 0.397, 0.298, 1.270 mV | -0.190 mV, 1.000014 |

The DNL is set by the extracted array's systematic step (0.016 to 0.020 LSB), which the string's random part moves little. The random part of the INL does not change between corners, because the kit's rppd mismatch is relative and the same draws serve every corner.

![Worst INL and offset at tt](../doc/plots/yield.png)

The plot shows the worst |INL| and the |offset| of the 30,000 samples at tt, from the model, with the bars of the specification.

## Against the transistors

The linearity and buffer benches were run again at every corner with the kit's mismatch, 12 samples each (seeds 1 to 12), by the command above (`signoff sim signoff/leyladder.toml linearity --corner CORNER --samples 12 -j 2` and the same for buffer). The kit draws rppd with mean 1, which shifts each unit size as a whole and leaves the expected INL at zero. The standard error is sigma/sqrt(12) for a mean and sigma/sqrt(22) for a sigma, taken from the 12 samples. The model's INL at each code was compared with the INL that the bench's own two sweeps give at each code, which reproduces the printed inl_lsb within 2e-5 LSB.

| Corner | Worst \|INL\| mean, model and transistors | Worst \|INL\| sigma, model and transistors | INL sigma at code 139, model and transistors | Pooled sigma ratio, codes 33 to 254 | Offset sigma, model and transistors | Offset mean, model and transistors |
|---|---|---|---|---|---|---|
| tt | 0.0592, 0.0620 ± 0.0040 LSB (-0.69) | 0.0148, 0.0139 ± 0.0030 LSB (+0.31) | 0.0287, 0.0311 ± 0.0066 LSB (-0.36) | 1.107 | 0.466, 0.507 ± 0.108 mV (-0.38) | -0.228, -0.303 mV |
| ss_hot | 0.0576, 0.0610 ± 0.0040 LSB (-0.84) | 0.0148, 0.0138 ± 0.0029 LSB (+0.33) | 0.0287, 0.0314 ± 0.0067 LSB (-0.40) | 1.118 | 0.470, 0.520 ± 0.111 mV (-0.45) | -0.344, -0.430 mV |
| ss_cold | 0.0579, 0.0609 ± 0.0040 LSB (-0.75) | 0.0148, 0.0139 ± 0.0030 LSB (+0.30) | 0.0287, 0.0311 ± 0.0066 LSB (-0.36) | 1.109 | 0.450, 0.482 ± 0.103 mV (-0.31) | -0.158, -0.223 mV |
| ff_cold | 0.0610, 0.0631 ± 0.0040 LSB (-0.53) | 0.0148, 0.0139 ± 0.0030 LSB (+0.30) | 0.0287, 0.0307 ± 0.0066 LSB (-0.31) | 1.096 | 0.457, 0.492 ± 0.105 mV (-0.33) | -0.190, -0.258 mV |

The figures in parentheses are the model's distance from the transistors in their standard errors. Every figure agrees within one standard error at every corner. The twelve transistor samples' mean offset lies 0.06 to 0.09 mV beyond the model's, within the standard error of 12 samples (0.14 to 0.15 mV); over 600 samples at tt the mean is -0.221 ± 0.020 mV. The four corners use the same twelve seeds (design review finding R12), so their rows above are one draw seen four times, not four confirmations.

The model's 30,000 parts put the worst INL sigma at code 139, where the earlier 2,000 parts put it at code 163 (0.0286 LSB, with the transistors then 1.2 to 1.3 standard errors above).

## The string alone

From the run of Fri Dec 25 03:54 UTC 2026 (`--array-samples 200`, with the release 0.4 buffer, which the array alone does not hold), against the model's 2,000 parts of that run. The extracted array alone under the kit's mismatch (`signoff sim signoff/ladder.toml taps --corner tt --samples 200 -j 2`) gave the following at tt.

| Samples of the array alone | INL sigma at code 163 | Pooled sigma ratio, array over model | Worst \|INL\| mean |
|---|---|---|---|
| seeds 1 to 12 | 0.0391 ± 0.0083 LSB | 1.115 | 0.0621 LSB |
| seeds 1 to 200 | 0.0298 ± 0.0015 LSB | 1.012 | 0.0590 LSB |
| model, 2,000 samples | 0.0286 LSB | 1 | 0.0595 LSB |

Seeds 1 to 12 of the array alone reproduced the linearity bench's sigma and mean, so the INL spread of the whole-DAC samples is the string's own. Over 200 seeds the array agreed with the model within one standard error.

## CPU time

The run above took 8 min 44 s wall and 16 min 15 s of CPU on two cores. The model's part, with its block runs, had printed every figure of tt 30 s after a first start of the same command at 19:54 UTC (which then stopped at the transistor comparison, doc/notes/yield-command-bench-figures.md); each corner's tap and buffer runs take under 2 s of analysis. The 48 linearity samples and 48 buffer samples took the rest. In the earlier run the same transistor samples took 34 min 33 s of CPU.
