# Crossover metal in one step of each fine string

Each fine string is drawn as two halves of 8 units placed by point reflection, and a crossover joins the two inner heads through the central channel and a turn above the array. Every fine string has the same crossover length, so the series metal is equal in every string and the section totals stay matched. Once signoff extracted wire resistance (parasitics "rc"), the tap bench showed a nominal DNL of 0.148 LSB at tt and 0.164 LSB at ff_cold, against a DNL limit of 0.25 LSB at the buffer output.

## Cause

The crossover was a 0.5 um Metal1 stub, two Via1 cuts and a single 0.5 um Metal2 leg on each side, about 40 ohm in all. Tap T(16k+8) was labelled on the left inner head, so all of that metal sat in the one step from T(16k+8) to T(16k+9), or T(16k+7) to T(16k+8) where the string starts on the right. A fine unit is about 258 ohm, so that step was 0.15 LSB long. Equal metal in every string keeps the INL low but does nothing for a single step. The old series-metal report printed a spread of 0 ohm and so gave no warning.

## Fix

The crossover now carries about 11 ohm (typical) and splits it over two steps:

- The Metal1 stubs are 1.85 um wide and join the head bar directly.
- Via1 at each foot is an array of 4 rows by 2 columns, and Via2 to Via4 arrays of the same size join the legs at both feet.
- The fine legs are 0.7 um wide and drawn alike on Metal2 to Metal5. The coarse legs went from 0.5 to 0.3 um, so the channel and the area are unchanged.
- T(16k+8) is labelled on Metal2 at the electrical middle of the crossover. The script finds that point from the kit's typical figures, solving the stacked legs as a network with their via arrays.

The nominal DNL of the extracted array is now 0.018 LSB at tt and 0.020 LSB at ff_cold.

## How to check

Run `python3 -m layout.ladder`. The line for each fine string under "crossover metal either side of the middle tap" must show two equal typical values. Then run `signoff sim signoff/ladder.toml taps --corner tt --samples 0` and `python3 -m measure.taps` on taps.txt in build/signoff/ladder.sim.taps/spec/taps/tt/. The DNL must stay at or below 0.05 LSB, and the steps into T(16k+8) and T(16k+9) must be equal. tests/test_layout_straps.py checks the split, the place of each middle-tap label and the via arrays.
