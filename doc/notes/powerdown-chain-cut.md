# Start-up chain cut at VDD stops the wake bench at ss_hot

The start-up chain (ten 0.5 um by 10 um PMOS in series from VDD to the sense node s) must carry no current in power-down. The first cut was a PMOS switch (gate ENB) between VDD and the top of the chain, with s held at VSS by an NMOS switch. In power-down the chain's inner nodes then sagged from VDD to about 1.4 V, where the subthreshold current of the chain balances the leakage of the open switch.

At ss_hot every wake run stopped when EN rose: "Timestep too small; time = 1.20006e-05" with trouble at vrefh, xdut.xbias.pa or xdut.xbias.s1 (whole DAC, `signoff sim signoff/leyladder.toml wake --corner ss_hot`, 50 ns step limit). A 20 ns limit stopped at 12.0126 us, and a 10 ns edge on EN in place of 2 ns stopped at 12.0175 us. A 10 ns limit ran the code-32 case through (wake 1.01 us, peak 757 mV). The bias and buffer alone stopped the same way at 50 ns and 20 ns. In the run that went through, the chain node s1 read -6.3 V for one time point as the switch closed, and in a stopped run s3 swung from 1.34 V to 0.14 V and back within a few steps, which no circuit does. The step of the whole chain from 1.4 V back to VDD through the open-channel devices at 125 C is what the solver could not follow. A 2 um switch in place of the 0.4 um one went through at 50 ns and still stopped at 20 ns.

Fix: the cut moved to the sense end of the chain (xmoff5, between the chain's last device and s, gate ENB). In power-down the chain now rests at VDD, so nothing in it moves when EN rises. The chain still carries no current and s is still held at VSS. The bias and buffer alone then ran at 50 ns and 20 ns at tt, ss_hot, ss_cold and ff_cold.

The change speeds the wake and raises the peak that the start-up kick gives, because the charge held at the chain's lower end reaches s at once. Bias and buffer alone, code 32 (0.15 V in behind 40 kohm), 10 pF: wake 0.46 us and peak 1.32 V at tt, 0.63 us and 1.10 V at ss_hot, against 0.75 us and 0.93 V at tt and 1.05 us and 0.78 V at ss_hot with the cut at VDD. The VDD current in power-down did not move (0.16 against 0.20 nA at tt, 2.3 against 2.4 nA at ss_hot).
