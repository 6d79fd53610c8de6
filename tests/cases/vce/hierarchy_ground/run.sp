* npn two levels down
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include cells.spice
X1 VDD 0 IN amp
vdd VDD 0 3.3
vin IN 0 0.9
.control
set filetype=ascii
tran 1n 1u
write vce_fast.raw v(x1.xcore.cl) v(x1.el) v(x1.xcore.cg)
.endc
.end
