* opamp_npn_mirror, extracted by Magic
.subckt opamp_npn_mirror CA B EA SUB
X0 CA B EA SUB npn13g2 nx=1
X1 CA B EA SUB npn13g2 nx=1 selft=1
Cw0 CA B 1.5e-15
.ends opamp_npn_mirror
