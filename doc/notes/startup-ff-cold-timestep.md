# Start-up bench stops at ff_cold

The first sign-off run lost the startup row at ff_cold: the 1 us ramp stopped at 0.50 us with "Timestep too small ... trouble with node vrefh", so the run gave no value. The 100 us ramp and the other corners ran.

Nothing in the circuit is abrupt there. While VDD passes 1.8 V, the gates of the selected path reach a threshold above the tap, and the path pulls the tree output from 1.34 V (lifted by the gate-to-well capacitance of the input pair as the well rises with VDD) down to the tap at 0.90 V within about 0.1 us. ngspice's step control, with the 20 ns step limit, could not follow this turn-on in the kit's PSP devices at -40 C.

A step limit of 10 ns on the fast ramp removes the stop (the 3 us start of the ramp ran in 6.8 s against 12 s before). The `rshunt` option also removed it, but it was not taken: a teraohm from every node to ground leaks picoamperes into the self-biased mirror and could start a bias whose start-up path is broken, which is the fault that this bench must catch. With the 10 ns limit the row holds at ff_cold (0.12 us) and ss_hot (0.70 us), schematic, `signoff sim signoff/leyladder.toml startup --corner CORNER`.
