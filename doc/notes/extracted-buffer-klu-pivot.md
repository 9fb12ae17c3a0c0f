# Extracted buffer: no operating point under KLU

## Failure
With the drawn buffer extracted (capacitance only), every operating point of the buffer's loop bench failed at tt and ff_cold, and so did the whole DAC's stability bench at ff_cold: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the run ended with "The operating point could not be simulated successfully". The extracted bias alone, with the buffer's schematic, ran. The buffer bench and the settling bench of the whole DAC ran with the extracted buffer, so the failure depended on the deck.

## Cause
The solver, not the circuit. The loop bench's deck, run by hand at ff_cold (Dec 26 2026, about 01:00 UTC):

| Netlist of the buffer | Solver | Operating point |
|---|---|---|
| schematic | KLU | found, VOUT 0.5998 V |
| extracted, every wiring capacitor | KLU | failed |
| extracted, wiring capacitors removed | KLU | found, the same node voltages to 9 digits |
| extracted, every wiring capacitor | Sparse | found, the same node voltages |
| extracted, every wiring capacitor | KLU with `.option pivrel=1e-2` | found |
| extracted, every wiring capacitor | KLU with `.option rshunt=1e12` | found |

The capacitors are open at DC, so they change only the matrix's structure, and no single capacitor was to blame: removing either half of them left the failure in place. Removing the twelve floating resistor bodies (each an rppd unit's body, held by Magic's 1e15 ohm Rfloat) did not help, nor did gmin 1e-11, abstol 1e-11, 500 iterations or a lower pivot tolerance. KLU's relative pivot threshold of 1e-3 let it pick pivots that a factorisation with the extra structure could not use.

## Fix
The whole DAC's configuration runs KLU with `pivrel=1e-2`, which changes how the solver pivots and nothing of the circuit. rshunt was not taken, because a resistor from every node to ground adds picoamperes a node to the power-down current. The buffer's own configuration, which holds no resistor array, runs on Sparse, where the deck converged unchanged. With `pivrel=1e-2` the loop bench (61.61 degrees at ff_cold, 67.82 degrees at tt), the whole DAC's stability bench (65.07 degrees at ff_cold) and the linearity bench at tt ran.

In the `.ci/run` of Dec 26 2026 01:10 UTC one of the 48 buffer runs under the planted mirror fault (ss_cold sample 6) again found no operating point, so signoff did not count the fault as caught. That deck ran with `pivrel=1e-1` (offset 35.28 mV), with Sparse and with `rshunt=1e12`, and failed with the default threshold and with 1e-2. A threshold of 1e-1 for the whole configuration was tried and dropped: in `make sim` at tt (about 01:33 UTC, stopped before its end) the stability bench took 2 min 17 s and the start-up bench 5 min 05 s, several times their time at 1e-2. The buffer bench, which holds the buffer and bias alone, now selects Sparse in its own deck (`.option sparse`). With it all 48 runs under the fault gave a figure (34.59 to 58.68 mV, Dec 26 2026 about 01:42 UTC, fault patched into a clone) and so did all 48 runs of the design as it is (worst 1.047 mV at ss_hot sample 6).
