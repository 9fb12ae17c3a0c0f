* unity-gain buffer
.subckt buffer VDD VSS INP INN VOUT VBP VBPC ENB

* tail source, 6 uA
* three bias units: gm/ID 7.5 at L 2 um, 0.33 uA/um from the table
xmpt tail_s VBP VDD VDD sg13_hv_pmos w=18u l=2u ng=3
xmptc tail VBPC tail_s VDD sg13_hv_pmos w=18u l=1u ng=3

* input pair, n-well at VDD
* gm/ID 14 at L 5.6 um: 27 nA/um from the table, so gm near 43 uS, twice the load's; 627 um2 gives 0.18 mV of VT sigma
xmp1 mirror INN tail VDD sg13_hv_pmos w=112u l=5.6u ng=8
xmp2 out1 INP tail VDD sg13_hv_pmos w=112u l=5.6u ng=8

* mirror load, two 7 um devices in series a side
* The 14 um stack runs at 0.25 uA/um (gm/ID near 6.7), so its offset share falls with its gm, and 168 um2 a side keeps the
* mirror pole near 2.8 MHz for settling. A lower gm/ID lifts the gate above its 0.85 V and drops the output side out of
* saturation at ss_hot, where out1 sits at 0.57 V.
xmn1a mirror_low mirror VSS VSS sg13_hv_nmos w=12u l=7u ng=2
xmn1b mirror mirror mirror_low VSS sg13_hv_nmos w=12u l=7u ng=2
xmn2a out1_low mirror VSS VSS sg13_hv_nmos w=12u l=7u ng=2
xmn2b out1 mirror out1_low VSS sg13_hv_nmos w=12u l=7u ng=2

* second-stage source, 56 uA
* 28 fingers of the tail's 6 um unit, so the drawn array matches the tail finger for finger; the 27.5 units
* before it (165 um) could not be drawn from whole units
xmps out_s VBP VDD VDD sg13_hv_pmos w=168u l=2u ng=28
xmpsc VOUT VBPC out_s VDD sg13_hv_pmos w=168u l=1u ng=28

* second stage
* Weak inversion (gm/ID near 20 at L 1 um, 0.115 uA/um) so that the device stays saturated with VOUT at 0.15 V.
* Its VGS sits about 0.24 V under the load's, which the 59 dB first stage absorbs as 0.15 to 0.35 mV of offset.
xmn5 VOUT out1 VSS VSS sg13_hv_nmos w=480u l=1u ng=12

* miller compensation, 2.65 pF with 14.6 kohm
* The resistor, far above 1/gm5 (0.83 kohm), puts the zero in the left half plane near 4.4 MHz, whose lead makes up for
* the mirror pole's lag at crossover.
xrz out1 zc VSS rppd w=1u l=56u
xcc zc VOUT cap_cmim w=42u l=42u

* power-down: VOUT pulled to VSS
* The VOUT pull-down is weak, 0.31 us (ff_cold) to 0.86 us (ss_hot) into 10 pF, because a hard one
* drags out1 below VSS through the Miller capacitor.
xmoff2 VOUT ENB VSS VSS sg13_hv_nmos w=0.3u l=3.4u ng=1

* wake: out1 lifted while the start-up kick settles
* In power-down xmoff1 holds out1 at VSS through xmwake2. When EN rises, wake goes high at once and hold
* falls with a 0.2 us time constant, so xmoff1 lifts out1 to 1.4 to 1.9 V and lets it down with hold.
* Started from VSS instead, out1 let VOUT overshoot by up to 1.25 V. A shorter RC ends the lift before
* the bias settles, and a 1 um device let VOUT rise up to 62 mV over its level during the kick at code 1.
xmwake1 wake ENB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmwake2 wake ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xrhold ENB hold VSS rppd w=0.5u l=385u
xchold hold VSS cap_cmim w=26u l=26u
xmoff1 wake hold out1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends buffer
