* Switch tree gate drivers

.subckt drivers VDD VSS D7 D6 D5 D4 D3 D2 D1 D0 B7 B6 B5 B4 B3 B2 B1 B0 B7N B6N B5N B4N B3N B2N B1N B0N

* Each bit is an inverter to BkN and a second one to Bk, both sized for the same line load:
* 2^(7-k) switch gates of 1.45 fF (cgg at L 0.45 um, ss_cold, from the table) plus the 80 fF line.
* Sizes carry a 1.5 V swing in about 1.5 ns at ss_cold and 3.0 V, from the table currents at
* |VGS| 2.5 V and |VDS| 1 V (hv NMOS L 0.45 um 303 uA/um, hv PMOS L 0.4 um 97 uA/um).

* bit 0, 128 gates, 266 fF
* PMOS 3 um gives 290 uA, NMOS 1 um gives 300 uA
xp0n B0N D0 VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
xn0n B0N D0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xp0 B0 B0N VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
xn0 B0 B0N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 1, 64 gates, 173 fF
* PMOS 2 um gives 190 uA, NMOS 0.7 um gives 210 uA
xp1n B1N D1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xn1n B1N D1 VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1
xp1 B1 B1N VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xn1 B1 B1N VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1

* bits 2 to 7, 32 gates or fewer, 126 fF at most
* PMOS 1.5 um gives 145 uA, NMOS 0.5 um gives 150 uA
xp2n B2N D2 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn2n B2N D2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xp2 B2 B2N VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn2 B2 B2N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

xp3n B3N D3 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn3n B3N D3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xp3 B3 B3N VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn3 B3 B3N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

xp4n B4N D4 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn4n B4N D4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xp4 B4 B4N VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn4 B4 B4N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

xp5n B5N D5 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn5n B5N D5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xp5 B5 B5N VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn5 B5 B5N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

xp6n B6N D6 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn6n B6N D6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xp6 B6 B6N VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn6 B6 B6N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

xp7n B7N D7 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn7n B7N D7 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xp7 B7 B7N VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xn7 B7 B7N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends drivers
