* opamp_helper_cap, extracted by Magic
.subckt opamp_helper_cap TA BOT
X0 TA BOT cap_cmim l=10u w=10u
X1 BOT BOT cap_cmim l=10u w=10u
Cw0 BOT TA 1.82124e-14
.ends opamp_helper_cap
