* buffer bias
.subckt bias VDD VSS EN VBP VBPC ENB

* pmos mirror, 2 uA a branch
* gm/ID 7.5 at L 2 um: 0.33 uA/um from the table, VSG near 0.88 V
xmp1 pa VBP VDD VDD sg13_hv_pmos w=6u l=2u ng=1
xmp2 pb VBP VDD VDD sg13_hv_pmos w=6u l=2u ng=1
* gm/ID 11 at L 1 um keeps the cascode's VSG low
xmpc1 na VBPC pa VDD sg13_hv_pmos w=6u l=1u ng=1
xmpc2 VBP VBPC pb VDD sg13_hv_pmos w=6u l=1u ng=1

* nmos side, 1 to 4 with the resistor
* gm/ID 12.5 at L 4 um: 0.2 uA/um from the table
xmnc1 na vnc nx1 VSS sg13_hv_nmos w=10u l=1u ng=1
xmn1 nx1 na VSS VSS sg13_hv_nmos w=10u l=4u ng=1
xmnc2 VBP vnc nx2 VSS sg13_hv_nmos w=10u l=1u ng=1
xmn2a nx2 na nr VSS sg13_hv_nmos w=10u l=4u ng=1
xmn2b nx2 na nr VSS sg13_hv_nmos w=10u l=4u ng=1
xmn2c nx2 na nr VSS sg13_hv_nmos w=10u l=4u ng=1
xmn2d nx2 na nr VSS sg13_hv_nmos w=10u l=4u ng=1
xr1 nr VSS VSS rppd w=1u l=138u

* nmos cascode gate leg
xmp3 pc VBP VDD VDD sg13_hv_pmos w=6u l=2u ng=1
xmpc3 vnc VBPC pc VDD sg13_hv_pmos w=6u l=1u ng=1
xmn3 vnc vnc VSS VSS sg13_hv_nmos w=1.5u l=8u ng=1

* pmos cascode gate leg
xmn4 nx4 na VSS VSS sg13_hv_nmos w=10u l=4u ng=1
xmnc4 VBPC vnc nx4 VSS sg13_hv_nmos w=10u l=1u ng=1
xmp4 VBPC VBPC VDD VDD sg13_hv_pmos w=3u l=8u ng=1

* start-up
* Ten 0.5 um by 10 um PMOS in series pull s up with 0.47 uA at tt, under the 1 uA allowed once running.
* With the loop dead, s pulls VBP and VBPC down through xms2 and xms3. Once na rises, xms4 holds s
* near 26 mV (tt), and the two pull-downs leak about 20 fA.
xms1a s1 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1b s2 VSS s1 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1c s3 VSS s2 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1d s4 VSS s3 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1e s5 VSS s4 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1f s6 VSS s5 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1g s7 VSS s6 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1h s8 VSS s7 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1i s9 VSS s8 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms1j s10 VSS s9 VDD sg13_hv_pmos w=0.5u l=10u ng=1
xms2 VBP s VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xms3 VBPC s VSS VSS sg13_hv_nmos w=1u l=1u ng=1
xms4 s na VSS VSS sg13_hv_nmos w=2u l=1u ng=1

* enable: EN to ENB to ENI
* Minimum hv devices, since the switch gates draw no DC current and power-down may take microseconds.
* The first PMOS is 2 um long because an EN high of 3.0 V on a 3.6 V supply leaves it at 0.6 V of VSG.
xmi1p ENB EN VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
xmi1n ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmi2p ENI ENB VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xmi2n ENI ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* power-down: loop held at zero current
* The PMOS pair takes VBP and VBPC to within 50 mV of VDD in 13 ns at ss_hot, against microseconds for VOUT.
xmoff1 VBP ENI VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmoff2 VBPC ENI VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmoff3 na ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* The cascode gate vnc would otherwise hang on the diode xmn3 alone and drift for hundreds of microseconds.
xmoff4 vnc ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* power-down: start-up path cut, sense node held low
* With the loop held off and the path alive, its pull-downs fight xmoff1 and xmoff2 (about 620 uA at tt).
* The cut sits at the sense end, so the chain rests at VDD. Cut at VDD, the chain sagged to about 1.4 V
* and its step back up at wake stopped ngspice at ss_hot (doc/notes/powerdown-chain-cut.md).
xmoff5 s ENB s10 VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xmoff6 s ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends bias
