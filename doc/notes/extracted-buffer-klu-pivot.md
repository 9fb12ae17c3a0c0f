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
The whole DAC's configuration now runs KLU with `pivrel=1e-2`, which changes how the solver pivots and nothing of the circuit. rshunt was not taken, because a resistor from every node to ground adds picoamperes a node to the power-down current. The buffer's own configuration, which holds no resistor array, runs on Sparse, where the deck converged unchanged. Both benches that had failed then ran: loop_pm 61.61 degrees at ff_cold and 67.82 degrees at tt, phase_margin 65.07 degrees at ff_cold (extracted buffer and bias), and the linearity bench at tt gave the same rows as before.
