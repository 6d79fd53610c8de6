* opamp_case_pair, written by the Ondril layout generator
.subckt opamp_case_pair DA DB GA GB S B
XA1 DA GA S B sg13_hv_pmos w=2.0u l=1.0u ng=1 m=1
XB1 DB GB S B sg13_hv_pmos w=2.0u l=1.0u ng=1 m=1
XB2 DB GB S B sg13_hv_pmos w=2.0u l=1.0u ng=1 m=1
XA2 DA GA S B sg13_hv_pmos w=2.0u l=1.0u ng=1 m=1
XD1 B B B B sg13_hv_pmos w=2.0u l=1.0u ng=1 m=1
XD2 B B B B sg13_hv_pmos w=2.0u l=1.0u ng=1 m=1
.ends
