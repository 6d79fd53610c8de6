* The cells of bench geometry
* pair_p_4, extracted by Magic
.subckt pair_p_4 DA DB GA GB S B
X0 B B B B sg13_hv_pmos ad=0.68p pd=4.68u as=23.9384p ps=0.17112m w=2u l=1u pre_layout=0
X1 DB GB S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X2 DB GB S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X3 DB GB S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X4 DA GA S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X5 DB GB S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X6 DA GA S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X7 DA GA S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X8 B B B B sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X9 DA GA S B sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Cw0 B DA 1.02672e-15
Cw1 B DB 2.29703e-15
Cw2 B GA 2.31464e-15
Cw3 B GB 3.71392e-15
Cw4 B S 9.7418e-16
Cw5 B untied_substrate 2.2826e-15
Cw6 DA DB 1.75657e-15
Cw7 DA GA 2.9596e-16
Cw8 DA GB 5.97e-18
Cw9 DA S 3.07525e-15
Cw10 DA untied_substrate 5.43e-18
Cw11 DB GA 2.696e-17
Cw12 DB GB 2.5678e-16
Cw13 DB S 1.27016e-15
Cw14 DB untied_substrate 5.51e-18
Cw15 GA GB 1.91319e-15
Cw16 GA S 5.3104e-16
Cw17 GA untied_substrate 3.912e-17
Cw18 GB S 3.366e-16
Cw19 GB untied_substrate 4.125e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair_p_4

* pair_p_1, extracted by Magic
.subckt pair_p_1 DA DB GA GB S B
X0 DA GA S B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 DA GA S B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X2 B B B B sg13_hv_pmos ad=0.34p pd=2.68u as=17.3064p ps=0.12584m w=1u l=1u pre_layout=0
X3 DB GB S B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X4 DB GB S B sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X5 B B B B sg13_hv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=1u pre_layout=0
Cw0 B DA 6.6684e-16
Cw1 B DB 6.5051e-16
Cw2 B GA 1.10955e-15
Cw3 B GB 1.20313e-15
Cw4 B S 5.1351e-16
Cw5 B untied_substrate 1.56091e-15
Cw6 DA DB 4.2009e-16
Cw7 DA GA 9.412e-17
Cw8 DA GB 3.21e-18
Cw9 DA S 1.03936e-15
Cw10 DA untied_substrate 6.45e-18
Cw11 DB GA 1.037e-17
Cw12 DB GB 6.909e-17
Cw13 DB S 4.2416e-16
Cw14 DB untied_substrate 5.51e-18
Cw15 GA GB 4.8641e-16
Cw16 GA S 2.0092e-16
Cw17 GA untied_substrate 2.385e-17
Cw18 GB S 1.0101e-16
Cw19 GB untied_substrate 2.336e-17
Cw20 S untied_substrate 1.26e-18
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair_p_1
