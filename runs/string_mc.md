# String Monte Carlo

The chosen allocation (4 coarse units of 0.5 x 20.06 um a coarse resistor, fine units of 4 x 3.71 um, x = 0.091, z = 0.091) was run as circuits/ladder.spice alone in ngspice at tt with the kit's mismatch models, 200 samples with seeds 1 to 200, one run a sample. INL is the endpoint fit over codes 32 to 255, in LSB of 1.2 V/256. All figures are schematic figures unless marked as model figures.

Command: `python3 -m tools.string_mc --samples 200 --jobs 2`

Date: Thu Dec 24 19:58:57 UTC 2026

## INL sigma against the model

| Figure | Model | ngspice |
|---|---|---|
| INL sigma at the model's worst code (139) | 0.0287 LSB | 0.0276 LSB |
| largest sample sigma over codes 33 to 254 | | 0.0292 LSB at code 147 |
| pooled sigma ratio, ngspice over model, codes 33 to 254 | 1 | 0.974 |
| per-code sigma ratio, lowest and highest | | 0.905 and 1.078 |
| codes whose ratio lies within the tolerance | | 100 % |
| largest mean INL, in standard errors of the mean | | 2.13 |
| worst INL a sample, median and 90th percentile | 0.0457 and 0.0688 LSB (numpy, 10,000 trials) | 0.0456 and 0.0683 LSB |
| worst INL of all samples | | 0.1012 LSB |

The sample sigma of 200 samples has a relative standard error of 1/sqrt(2 (n - 1)) = 5.0 %. The tolerance is three standard errors, 15 %, applied to the sigma at the model's worst code and to the pooled ratio. The per-code ratios are not independent, because neighbouring codes share most of their resistors, so they are listed and not judged. The ngspice Monte Carlo and the model agree within this tolerance.

![INL sigma against code](../doc/plots/string_mc.png)

## String current

| Figure | Value |
|---|---|
| nominal .op, ngspice | 19.9893 uA |
| nominal, model | 19.9893 uA |
| mismatch samples, mean and sigma | 19.9202 and 0.0047 uA |
| model with the kit's one-sigma mean shift | 19.9207 uA |

The nominal .op puts every tap within 1.1e-04 LSB of n x 1.2/256 (largest at T128).

## Single rppd draws

One deck holds 1000 instances of each size, each fed with 1 uA, at tt with the mismatch models and seed 1. The sheet-only figure is 1.5 %·um over the square root of the area (drawn width plus 6 nm, as the kit takes it), scaled by the body's share of the resistance.

| Size | Nominal (ngspice) | Nominal (model) | Mean shift | Expected shift (model) | Sigma | Sigma (model) | Sigma, sheet term only |
|---|---|---|---|---|---|---|---|
| 4 x 3.71 um | 257.93 ohm | 257.93 ohm | +0.368 % | +0.368 % | 0.403 % | 0.402 % | 0.363 % |
| 0.5 x 20.06 um | 10326.70 ohm | 10326.72 ohm | +0.082 % | +0.104 % | 0.634 % | 0.637 % | 0.464 % |

With 1000 draws the sample sigma carries a standard error of about 2.2 % of itself and the sample mean one of about 3.2 % of a sigma. The kit draws each mismatch multiplier as gauss(1, 1, 1), a normal variable of mean 1, so every unit sits one sigma of each term above its nominal value on average. The width edge term lowers the resistance and the sheet and length terms raise it, so the narrow coarse unit shifts far less than the fine unit. The shift is the same for every unit of one size and leaves the expected INL at zero, but it moves the string current.
