.subckt amp VDD VSS IN
XQ1 C1 IN E1 VSS npn13G2 Nx=1 selft=0
.ends amp
