* toy amplifier: a follower, and a helper loop of gain 1.5 + v(INP) with three poles at 1 MHz
.subckt opamp VDD VSS INP INN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
Xbias VDD VSS bias
Xinput_stage VSS INP INN OUT input_stage
Xfolded_cascode VSS INP folded_cascode
Xoutput_stage VDD VSS output_stage
.ends

.subckt bias VDD VSS
rb VDD VSS 1meg
.ends

.subckt input_stage VSS INP INN OUT
Xbuffer OUT VSS INP INN opamp_buffer
.ends

.subckt folded_cascode VSS INP
Xhelper VSS ML QB VSS opamp_helper
Xreturn ML QB INP VSS opamp_return
.ends

.subckt output_stage VDD VSS
ro VDD VSS 1meg
.ends

.subckt opamp_buffer O B P N
e1 O B P N 1e4
.ends

.subckt opamp_helper D G S B
rg G B 1meg
e1 n B G B 1
r1 n S 1k
c1 S B 159.155p
.ends

.subckt opamp_return O I CM B
b1 a B v = -(1.5 + v(CM))*v(I)
r1 a m 1k
c1 m B 159.155p
e2 p B m B 1
r2 p O 1k
c2 O B 159.155p
.ends
