# Area against the chosen allocation

This page was written by `python3 -m model.area`. All figures come from the model (model/variance.py, equations 5 and 9 of "Optimal Area and Impedance Allocation for Dual-String DACs", derived again). Nothing was simulated and nothing was extracted.

The string is the 8-bit 4 + 4 string of this design. Its INL is taken after an endpoint fit through codes 32 and 255, and the worst INL sigma is the largest over those codes. The INL variance scales as 1/A_TOT, so the area that an allocation (x, z) needs for the worst INL sigma of another is the ratio of their worst variances at equal A_TOT. x is the coarse share of matching area and z the section resistance over the coarse resistance.

You repeat the run with `make area`, which rewrites this page.

Command: `make area` (that is, `python3 -m model.area`)

Date: Fri Dec 25 03:17:20 UTC 2026

## Area factors

The chosen design is model.allocation.CHOSEN (x = 0.0907, z = 0.0908). The factor against it splits into two parts that multiply: the factor of x = z at the case's own x (the fine string's share of area), and the factor against x = z at the same x (the impedance allocation alone). The last is the comparison that the reference document makes (section IV). Its own string is the 10-bit 4 + 6 one without a fit, and the model's factor on that string is given beside its printed one. The last column gives the worst INL sigma that each case would have at the chosen design's matching area (3914 um^2, the area that the sheet term alone would need).

| Case | x | z | Against chosen | x = z at this x, against chosen | Against x = z, same x | Against x = z, same x, 4 + 6 string, no fit | Printed | Worst INL sigma |
|---|---|---|---|---|---|---|---|---|
| chosen, x = z | 0.091 | 0.091 | 1.00 | 1.00 | 1.00 | 1.00 |  | 0.0287 LSB |
| small, low-value coarse | 0.127 | 0.975 | 7.42 | 1.00 | 7.40 | 7.44 | 7 | 0.0782 LSB |
| large, low-value coarse | 0.909 | 0.975 | 1.80 | 1.75 | 1.03 | 1.03 | 1.05 | 0.0385 LSB |
| equal areas, low-value coarse | 0.500 | 0.975 | 1.90 | 1.07 | 1.78 | 1.80 |  | 0.0395 LSB |
| equal areas, x = z | 0.500 | 0.500 | 1.07 | 1.07 | 1.00 | 1.00 |  | 0.0296 LSB |

| Case | Source of x and z |
|---|---|
| chosen, x = z | model.allocation.CHOSEN |
| small, low-value coarse | die photograph: fine area 6.87 times coarse, R_FS 38.4 R_C |
| large, low-value coarse | Van de Plassche read as A_C = 10 A_F, R_F = 38.4 R_C |
| equal areas, low-value coarse | x 0.5 with the z of both named cases |
| equal areas, x = z | x 0.5 at its own optimum |

The reference document reads its die photograph as x 0.13, z 0.97 and Van de Plassche as x 0.91, z 0.97, and prints 7 and 1.05 against x = z at the same x. The model gives 7.44 and 1.03 on the same string, for x 0.127 and 0.909 at z 0.975. Against the chosen design the small coarse array needs 7.42 times the area and the large one 1.80 times, of which 1.75 comes from the fine string's share of area alone. Without the endpoint fit (ends at codes 0 and 256) the same two factors are 7.46 and 1.66. At the reference document's rounded x 0.13, z 0.97 and x 0.91, z 0.97 the model gives 7.19 and 1.03 on its string. The design review (review of the first cut, finding N5) quotes about 7.4 and 1.7 times against the chosen design. The first agrees, and the second is the figure without the fit (1.66), while the fit over codes 32 to 255 gives 1.80.

Equal areas are taken at z 0.975, so that the row keeps the impedance of both named cases and changes the area split alone, and at x = z = 0.5 as the best that equal areas can do.

## Figure 6 of the reference document

The text of figure 6 gives area overheads at a coarse area of one tenth of the total (x = 0.1): 10 % at R_F = 0.04 R_C, 50 % at R_F = R_C and over 400 % at R_F = 10 R_C. Read as R_F the resistance of one fine string and R_C that of one coarse resistor, z = R_F / (R_F + R_C). The model's overheads on the 4 + 6 string against x = z = 0.1 are:

| R_F / R_C | z | Model factor | Printed factor | z for the printed factor | R_F / R_C for it | z, R_F one fine unit | Model factor there |
|---|---|---|---|---|---|---|---|
| 0.04 | 0.0385 | 1.04 | 1.1 | 0.0029 | 0.0029 | 0.7191 | 5.24 |
| 1 | 0.5000 | 2.77 | 1.5 | 0.3135 | 0.4568 | 0.9846 | 9.65 |
| 10 | 0.9091 | 8.24 | over 5 | 0.7017 | 2.3519 | 0.9984 | 9.92 |

The printed overheads cannot be mapped onto x and z. Under the first reading the model agrees with "more than 400 %" at R_F = 10 R_C (724 %), but gives 4 % where 10 % is printed and 177 % where 50 % is printed, and the resistance ratios that would give the printed overheads are not one scale away from 0.04, 1 and 10. Reading R_F as one fine unit (a fine string of 64 R_F) is worse, because R_F = 0.04 R_C then already costs 424 %. The figure itself is not in the text copy of the reference document, so its axes could not be read, and no row of the table above rests on it.
