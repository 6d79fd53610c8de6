* opamp_case_mirror, written by the Ondril layout generator
.subckt opamp_case_mirror DR DO SR SO B
XR1 DR DR SR B sg13_hv_nmos w=2.0u l=1.0u ng=1
XO1 DO DR SO B sg13_hv_nmos w=2.0u l=1.0u ng=1
XO2 DO DR SO B sg13_hv_nmos w=2.0u l=1.0u ng=1
XD1 B B B B sg13_hv_nmos w=2.0u l=1.0u ng=1
.ends
