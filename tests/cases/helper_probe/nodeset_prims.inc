* starts of the toy's x2 nets
.nodeset v(x2.xfolded_cascode.ml)=0
.nodeset v(x2.xfolded_cascode.qb)=0
.nodeset v(x2.xfolded_cascode.hg)=0
.nodeset v(x2.xfolded_cascode.hn)=0
