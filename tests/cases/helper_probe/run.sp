* toy loop bench run at tt, 3.3 V, 27 C
.option seed=1
.temp 27
.param vdd=3.3
.include cells.spice
X1 VDD 0 INP FB OUT 0 0 0 0 0 TRIM5 opamp
.control
foreach cm 0.3 1.65 3.0
end
.endc
.end
