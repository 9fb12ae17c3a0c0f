# Ladder allocation with edge terms

The starting point of the string (fine units 3.0 x 3.0 um, coarse resistors of four 0.6 x 12 um units) sets x = z by drawn area, with x near 0.17 and z near 0.18. The kit's rppd has edge terms of 0.01 um^1.5 on width and length besides its sheet term, and a narrow coarse unit loses much of its matching to the width edge. Counted by matching area (the area that the sheet term alone would need for the same sigma), the coarse share of that allocation is 0.116 while z is 0.178, so it sits off the optimum (model figures from model/variance.py).

The fix is to solve x = z with x taken over matching area and with the contact heads (35 ohm·um over W at each end, no mismatch) in the resistance. `python3 -m model.allocation` does this for a 60 kohm string with 0.5 um coarse units and rounds the lengths to 0.01 um:

| Fine width | z = x | Drawn area | INL sigma (model) |
|---|---|---|---|
| 2 um | 0.173 | 1315 um² | 0.055 LSB |
| 3 um | 0.119 | 2644 um² | 0.038 LSB |
| 4 um | 0.091 | 4441 um² | 0.029 LSB |
| 5 um | 0.073 | 6687 um² | 0.023 LSB |
| 6 um | 0.061 | 9404 um² | 0.019 LSB |

The INL sigma is the worst code of an endpoint fit over codes 32 to 255. At x = z the product of variance and area hardly depends on the coarse width, so the coarse units stay at the 0.5 um minimum, which gives the smallest z. A 4 um fine unit keeps 3 sigma at 0.086 LSB, well inside the 0.13 LSB budget, while a 3 um unit would leave only 13 % of margin.

| Element | Size | Value (tt) |
|---|---|---|
| fine unit | rppd 4 x 3.71 um | 257.9 ohm |
| coarse unit | rppd 0.5 x 20.06 um, four a coarse resistor | 10.33 kohm, 41.3 kohm a resistor |
| section | RC across RFS of 4.13 kohm | z 0.0908, x 0.0907 |
| string | 60.03 kohm | 19.99 uA from 1.2 V, mid-scale tap 15.0 kohm |

The first version of the model applied r3_cmc's factor 1 - df·sqrt(dp) (0.32 %) to the body resistance. The kit's nominal values in ngspice (257.93 ohm and 10326.7 ohm) match the model without that factor to 0.01 %, so it was removed.
