* wrong node count
.include cells.spice
X1 VDD IN amp
vdd VDD 0 3.3
.end
