.subckt amp VDD VSS IN
XQ1 C1 IN E1 VSS npn13G2 Nx=1 selft=0
R1 VDD C1 10k
R2 E1 VSS 1k
.ends amp
