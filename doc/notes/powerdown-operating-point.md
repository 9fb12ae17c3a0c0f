# Operating point with EN low

The first wake bench held EN low from the start and let ngspice find the power-down state as its operating point. At tt the whole DAC's operating point did not converge: the first iteration met a singular matrix at xdut.xbias.na, then dynamic gmin stepping, true gmin stepping and source stepping all failed, and the run stopped (schematic bias and buffer, extracted array, tree and drivers, `signoff sim signoff/leyladder.toml wake --corner tt`). With the bias and buffer alone the same state converged only through source stepping, after both kinds of gmin stepping had failed.

In power-down most nodes of the bias and buffer hang between two devices that are both off (the PMOS mirror's drains pa, pb and pc, the tail node, the start-up chain above its sense node), so the matrix is set by leakage conductances of femtosiemens. The clamp on the cascode gate vnc (below) moved the singular node from na to vnc and did not make the operating point converge.

The `rshunt` option was not used to help it, for the reason given in doc/notes/startup-ff-cold-timestep.md: a resistor from every node to ground leaks current into the self-biased mirror and could start a bias whose start-up path is broken, which is the fault that the wake bench must catch.

The wake and power-down benches therefore start enabled, from the live operating point that every other bench uses, and take EN low in the transient. The wake then starts from the state that power-down leaves after 10 us, which is the sequence a converter's standby runs.

The same probe showed the cascode gate vnc held only by the diode xmn3 in power-down, drifting from 0.36 V to 0.29 V between 30 us and 200 us after EN fell (tt), so the VDD current in power-down depended on how long the DAC had been off. An NMOS switch (gate ENB, xmoff4) now holds vnc at VSS. The buffer's mirror node still sits on its own diode (0.05 to 0.34 V), and the VDD current in power-down stays history-dependent at a fraction of a nanoampere at tt, far below the 100 nA row.
