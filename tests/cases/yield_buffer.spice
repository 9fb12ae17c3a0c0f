* input pair and mirror load of a unity-gain buffer, for tests/test_yield.py
.subckt buffer VDD VSS INP INN VOUT VBP VBPC
xmp1 mirror INN tail VDD sg13_hv_pmos w=40u l=4u ng=4
xmp2 out1 INP tail VDD sg13_hv_pmos w=40u l=4u ng=4
xmn1 mirror mirror VSS VSS sg13_hv_nmos w=20u l=10u ng=2
xmn2 out1 mirror VSS VSS sg13_hv_nmos w=20u l=10u ng=2
.ends buffer
