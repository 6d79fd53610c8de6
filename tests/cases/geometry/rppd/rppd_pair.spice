* rppd_pair, extracted by Magic
.subckt rppd_pair R1A R1B R2A R2B SUB
X0 net_0_98_2 net_5_42_n2_43 SUB rppd l=4u w=1u
X1 net_6_9_2 net_5_42_n2_43 SUB rppd l=4u w=1u
X2 SUB SUB SUB rppd l=4u w=1u
X3 net_8_38_2 net_3_94_n2_43 SUB rppd l=4u w=1u
X4 net_0_98_2 R1A SUB rppd l=4u w=1u
X5 SUB SUB SUB rppd l=4u w=1u
X6 net_8_38_2 R2B SUB rppd l=4u w=1u
X7 net_2_46_2 R2A SUB rppd l=4u w=1u
X8 net_2_46_2 net_3_94_n2_43 SUB rppd l=4u w=1u
X9 net_6_9_2 R1B SUB rppd l=4u w=1u
Cw0 R1A R2A 6.995e-17
Cw1 R1A SUB 2.9606e-16
Cw2 R1A net_0_98_2 6.75e-18
Cw3 R1A net_0_98_n2 3.367e-17
Cw4 R1B R2B 6.995e-17
Cw5 R1B SUB 2.9606e-16
Cw6 R1B net_11_34_n2 3.367e-17
Cw7 R1B net_6_9_2 6.75e-18
Cw8 R2A R2B 2.85e-18
Cw9 R2A SUB 2.4745e-16
Cw10 R2A net_2_46_2 6.75e-18
Cw11 R2A net_2_46_n2 3.367e-17
Cw12 R2A net_3_94_n2_43 5.112e-17
Cw13 R2B SUB 2.4745e-16
Cw14 R2B net_3_94_n2_43 5.112e-17
Cw15 R2B net_8_38_2 6.75e-18
Cw16 R2B net_9_86_n2 3.367e-17
Cw17 SUB net_0_98_2 7.4439e-16
Cw18 SUB net_0_98_n2 5.1851e-16
Cw19 SUB net_11_34_n2 5.1851e-16
Cw20 SUB net_12_82_n2 7.2737e-16
Cw21 SUB net_2_46_2 2.9969e-16
Cw22 SUB net_2_46_n2 5.1265e-16
Cw23 SUB net_3_94_n2 5.1061e-16
Cw24 SUB net_3_94_n2_43 6.4789e-16
Cw25 SUB net_5_42_n2 5.0975e-16
Cw26 SUB net_5_42_n2_43 2.9908e-16
Cw27 SUB net_6_9_2 7.4439e-16
Cw28 SUB net_6_9_n2 5.0975e-16
Cw29 SUB net_8_38_2 2.9969e-16
Cw30 SUB net_8_38_n2 5.1061e-16
Cw31 SUB net_9_86_n2 5.1265e-16
Cw32 SUB net_n0_5_n2 7.2737e-16
Cw33 net_0_98_2 net_0_98_n2 3.389e-17
Cw34 net_0_98_2 net_2_46_2 2.9753e-16
Cw35 net_0_98_2 net_3_94_n2_43 2.32e-18
Cw36 net_0_98_2 net_5_42_n2 3.389e-17
Cw37 net_0_98_2 net_5_42_n2_43 6.76e-18
Cw38 net_0_98_2 net_6_9_2 5.015e-17
Cw39 net_0_98_n2 net_2_46_n2 1.0193e-16
Cw40 net_0_98_n2 net_n0_5_n2 1.0193e-16
Cw41 net_11_34_n2 net_12_82_n2 1.0193e-16
Cw42 net_11_34_n2 net_6_9_2 3.389e-17
Cw43 net_11_34_n2 net_9_86_n2 1.0193e-16
Cw44 net_2_46_2 net_2_46_n2 3.407e-17
Cw45 net_2_46_2 net_3_94_n2 3.407e-17
Cw46 net_2_46_2 net_3_94_n2_43 6.76e-18
Cw47 net_2_46_n2 net_3_94_n2 1.0193e-16
Cw48 net_3_94_n2 net_3_94_n2_43 3.389e-17
Cw49 net_3_94_n2 net_5_42_n2 1.0193e-16
Cw50 net_3_94_n2_43 net_5_42_n2_43 2.9753e-16
Cw51 net_3_94_n2_43 net_6_9_2 2.32e-18
Cw52 net_3_94_n2_43 net_8_38_2 6.76e-18
Cw53 net_3_94_n2_43 net_8_38_n2 3.389e-17
Cw54 net_5_42_n2 net_5_42_n2_43 3.407e-17
Cw55 net_5_42_n2 net_6_9_n2 1.0193e-16
Cw56 net_5_42_n2_43 net_6_9_2 6.76e-18
Cw57 net_5_42_n2_43 net_6_9_n2 3.407e-17
Cw58 net_6_9_2 net_6_9_n2 3.389e-17
Cw59 net_6_9_2 net_8_38_2 2.9753e-16
Cw60 net_6_9_n2 net_8_38_n2 1.0193e-16
Cw61 net_8_38_2 net_8_38_n2 3.407e-17
Cw62 net_8_38_2 net_9_86_n2 3.407e-17
Cw63 net_8_38_n2 net_9_86_n2 1.0193e-16
Rfloat0 net_0_98_n2 0 1e15
Rfloat1 net_11_34_n2 0 1e15
Rfloat2 net_12_82_n2 0 1e15
Rfloat3 net_2_46_n2 0 1e15
Rfloat4 net_3_94_n2 0 1e15
Rfloat5 net_5_42_n2 0 1e15
Rfloat6 net_6_9_n2 0 1e15
Rfloat7 net_8_38_n2 0 1e15
Rfloat8 net_9_86_n2 0 1e15
Rfloat9 net_n0_5_n2 0 1e15
.ends rppd_pair
