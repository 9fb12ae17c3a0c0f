# Linearity

The linearity bench (benches/linearity.sp) sweeps codes 31 to 255 in one `.dc` sweep and measure/linearity.py takes the endpoint INL, the DNL and the smallest step over codes 32 to 255 at VOUT. The bench splits the DAC at the switch gates and at the buffer input, for the reason and with the check given in doc/notes/linearity-dc-convergence.md. All figures are schematic figures with the kit's mismatch models, 12 samples a corner (seeds 1 to 12).

Command: `signoff run signoff/leyladder.toml` (the spec check), started Thu Dec 24 22:28 UTC 2026, verdict SIGNOFF OPEN

| Corner | Worst INL | Worst DNL | Smallest step |
|---|---|---|---|
| tt | 0.1008 LSB | 0.0140 LSB | 0.9868 LSB |
| ss_hot | 0.1025 LSB | 0.0141 LSB | 0.9866 LSB |
| ss_cold | 0.1009 LSB | 0.0140 LSB | 0.9868 LSB |
| ff_cold | 0.0993 LSB | 0.0138 LSB | 0.9869 LSB |

The limits of the specification are 0.5 LSB of INL (0.25 LSB stretch), 0.25 LSB of DNL and a smallest step of at least 0 LSB. The INL is set by the string's mismatch: the string alone gave a worst INL of 0.1012 LSB over 200 samples (runs/string_mc.md), and the buffer and tree add little to it. The model predicts an INL sigma of 0.029 LSB for the string.

## CPU time

One sample of 225 codes, one ngspice thread, including the measurement:

| Corner | Wall time of `signoff sim signoff/leyladder.toml linearity --corner CORNER --samples 0` |
|---|---|
| tt | 8.3 s |
| ss_hot | 7.5 s |
| ss_cold | 8.9 s |
| ff_cold | 7.5 s |

The 48 samples of the sign-off run take about 6.5 CPU minutes. No code falls back to gmin stepping at any corner. The sweep of the whole top level that the plan first used took 1.6 to 2.2 s a code at tt, and a first split that kept the drivers in the sweep took about 12 minutes a sample at ff_cold.
