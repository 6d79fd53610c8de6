.subckt amp VDD VSS IN
Xcore VDD EL IN VSS core
R1 EL VSS 1k
.ends amp

.subckt core VDD VE B VSS
XQL CL B VE VSS npn13G2 Nx=1 selft=0
XQG CG B 0 VSS npn13G2 Nx=1 selft=0
R1 VDD CL 10k
R2 VDD CG 10k
.ends core
