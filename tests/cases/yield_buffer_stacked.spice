* input pair and a mirror load of two devices in series a side, for tests/test_yield.py
.subckt buffer VDD VSS INP INN VOUT VBP VBPC
xmp1 mirror INN tail VDD sg13_hv_pmos w=40u l=4u ng=4
xmp2 out1 INP tail VDD sg13_hv_pmos w=40u l=4u ng=4
xmn1b mirror mirror mirror_low VSS sg13_hv_nmos w=20u l=5u ng=2
xmn1a mirror_low mirror VSS VSS sg13_hv_nmos w=20u l=5u ng=2
xmn2a out1_low mirror VSS VSS sg13_hv_nmos w=20u l=5u ng=2
xmn2b out1 mirror out1_low VSS sg13_hv_nmos w=20u l=5u ng=2
.ends buffer
