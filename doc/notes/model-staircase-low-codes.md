# Low codes settle slowly in the model bench's staircase

The model bench compares the model with the whole DAC on transistors at every code. Its transient staircase first held each code for 1.5 us, codes 0 to 255 upwards. Above code 31 the model and the transistors agreed within 0.07 uV, but at the low codes the transistors missed by up to 14.2 mV (code 4), and VOUT still moved by 5.0 mV over the last third of a window.

## Cause

Near ground the buffer's output device leaves saturation, the loop gain falls, and the output settles slowly. Stepping up out of code 0 was the worst case: VOUT rose from 1.19 mV to only 1.29 mV in the 1.5 us of code 1, and the lag carried on up to code 6. Running the staircase downwards removed most of it, but codes 0 to 5 still lagged (3.75 mV at code 0). With codes 7 to 0 held 20 us each, codes 3 to 7 settled within 3 uV, while code 1 still moved with a time constant of about 4 us and code 0 with one of about 14 us, so that code 0 ended 0.50 mV above its DC value (drift 278 uV over the last third of its window). Each figure is from `signoff sim` of the model bench at tt, extracted array, tree, drivers, buffer and bias schematic, on Dec 25 2026.

The slow tail is the circuit's own. A user who steps the code near zero sees it too, and the datasheet says so.

## Fix

Code 0 is taken from the staircase's initial operating point, which is its DC solution, before the staircase jumps to code 255 and runs down. Codes 7 to 2 are held 20 us and code 1 40 us. The bench prints the largest change of VOUT over the last third of any window (drift_uv), so a window that is too short shows.

## How to check

Run `signoff sim signoff/leyladder.toml model --corner tt` and read error_mv, error_code and drift_uv. model_dac.txt in the run folder holds VOUT through the whole staircase.
