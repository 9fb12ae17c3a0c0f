# Kit mismatch draws of rppd

The kit's rppd mismatch model draws its three multipliers (sheet, width edge, length edge) as gauss(1, 1, 1) in resistors_mod_mismatch.lib. That is a normal variable of mean 1 and sigma 1, so every unit sits on average one sigma of each term away from its nominal value, and a Monte Carlo mean does not equal the nominal value.

`make string-mc` checks this on 1000 instances of each unit size in one deck (tt, seed 1, schematic):

| Unit | Mean shift (ngspice) | Mean shift (model) | Sigma (ngspice) | Sigma (model) | Sigma, sheet term only |
|---|---|---|---|---|---|
| fine, 4 x 3.71 um | +0.368 % | +0.368 % | 0.403 % | 0.402 % | 0.363 % |
| coarse, 0.5 x 20.06 um | +0.082 % | +0.104 % | 0.634 % | 0.637 % | 0.464 % |

The sample sigma has a standard error of 2.2 % of itself, and the sample mean one of 3.2 % of a sigma, so both units agree with the model. The width edge term lowers the resistance while the sheet and length terms raise it, which is why the narrow coarse unit shifts less.

The shift is the same for every unit of one size, so the expected INL stays at zero. It does lower the string current in every mismatch run by about 0.35 % (19.92 uA against 19.99 uA nominal), and a bench that compares a mismatch run with a nominal one must allow for it. The model carries the shift as `Unit.kit_mean_shift()` and draws with mean 0 unless asked for the kit's mean of 1.
