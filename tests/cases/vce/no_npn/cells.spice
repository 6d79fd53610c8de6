.subckt amp VDD VSS IN
XM1 C1 IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
R1 VDD C1 10k
.ends amp
