* opamp_case_broken, cut short before its .subckt line
XR1 DR DR SR B sg13_hv_nmos w=2.0u l=1.0u ng=1
.ends
