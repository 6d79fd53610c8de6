* npn_ptat_1to8, extracted by Magic
.subckt npn_ptat_1to8 C8 C1 B E8 E1 SUB
X0 C8 B E8 SUB npn13g2 nx=1
X1 C8 B E8 SUB npn13g2 nx=1
X2 C8 B E8 SUB npn13g2 nx=1
X3 C8 B E8 SUB npn13g2 nx=1
X4 C8 B E8 SUB npn13g2 nx=1
X5 C8 B E8 SUB npn13g2 nx=1
X6 C8 B E8 SUB npn13g2 nx=1
X7 C8 B E8 SUB npn13g2 nx=1
XQ1_1 C1 B E1 SUB npn13g2 nx=1
Cw0 B C1 2.8246e-16
Cw1 B C8 1.47018e-15
Cw2 B E1 2.5551e-16
Cw3 B E8 2.05327e-15
Cw4 B SUB 5.13303e-15
Cw5 C1 C8 1.78034e-15
Cw6 C1 E1 1.4817e-16
Cw7 C1 E8 1.234e-17
Cw8 C1 SUB 5.3948e-16
Cw9 C8 E1 1.4111e-16
Cw10 C8 E8 2.05908e-15
Cw11 C8 SUB 4.31698e-15
Cw12 E1 E8 2.4484e-15
Cw13 E1 SUB 4.9387e-16
Cw14 E8 SUB 4.78403e-15
.ends npn_ptat_1to8
