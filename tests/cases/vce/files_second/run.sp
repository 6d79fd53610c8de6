* two npn
.include cells.spice
X1 VDD 0 IN amp
vdd VDD 0 3.3
.end
