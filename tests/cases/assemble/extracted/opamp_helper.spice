* opamp_helper, extracted by Magic
.subckt opamp_helper D G S B
X0 D G S B sg13_hv_nmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=9u l=1u pre_layout=0
X1 B B B B sg13_hv_nmos ad=3.06p pd=18.68u as=26.824p ps=0.1852m w=9u l=1u pre_layout=0
Cw0 D G 2.7151e-16
.ends opamp_helper
