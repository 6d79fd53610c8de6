* two npn13G2 sharing an emitter
.subckt amp VDD VSS IN
XQ1 C1 IN E VSS npn13G2 Nx=1 selft=0
XQ2 C2 IN E VSS npn13G2
+ Nx=1 selft=0
R1 VDD C1 10k ; load
R2 VDD C2 10k $ load
.ends amp
