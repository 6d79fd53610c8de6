* one npn
.include cells.spice
X1 VDD 0 IN amp
vdd VDD 0 3.3
vin IN 0 1.65
.end
