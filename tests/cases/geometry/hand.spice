* hand-worked centroid cell
.subckt hand DA DB GA GB S B
X0 DA GA S B sg13_hv_pmos w=2u l=1u
X1 DA GA S B sg13_hv_pmos
+ w=2u l=1u
X2 DB GB S B sg13_hv_pmos w=1u l=1u
.ends hand
