* cmim_1to3, extracted by Magic
.subckt cmim_1to3 TA TB BOT
X0 TB BOT cap_cmim l=5u w=5u
X1 TB BOT cap_cmim l=5u w=5u
X2 BOT BOT cap_cmim l=5u w=5u
X3 BOT BOT cap_cmim l=5u w=5u
X4 BOT BOT cap_cmim l=5u w=5u
X5 TB BOT cap_cmim l=5u w=5u
X6 TB BOT cap_cmim l=5u w=5u
X7 BOT BOT cap_cmim l=5u w=5u
X8 BOT BOT cap_cmim l=5u w=5u
X9 BOT BOT cap_cmim l=5u w=5u
X10 BOT BOT cap_cmim l=5u w=5u
X11 BOT BOT cap_cmim l=5u w=5u
X12 TB BOT cap_cmim l=5u w=5u
X13 BOT BOT cap_cmim l=5u w=5u
X14 BOT BOT cap_cmim l=5u w=5u
X15 TB BOT cap_cmim l=5u w=5u
X16 BOT BOT cap_cmim l=5u w=5u
X17 BOT BOT cap_cmim l=5u w=5u
X18 BOT BOT cap_cmim l=5u w=5u
X19 BOT BOT cap_cmim l=5u w=5u
X20 TA BOT cap_cmim l=5u w=5u
X21 BOT BOT cap_cmim l=5u w=5u
X22 BOT BOT cap_cmim l=5u w=5u
X23 TA BOT cap_cmim l=5u w=5u
Cw0 BOT TA 5.36064e-15
Cw1 BOT TB 1.35414e-14
Cw2 BOT untied_substrate 2.42573e-14
Cw3 TA TB 2.80402e-15
Cw4 TA untied_substrate 2.56989e-15
Cw5 TB untied_substrate 6.49088e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cmim_1to3
