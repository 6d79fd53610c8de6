* Subcircuits of the rule-margin test cells, which hold no device
* N+ 20.01 um from a tie bar
.subckt lu_over
.ends lu_over
* N+ 19.99 um from a tie bar
.subckt lu_under
.ends lu_under
* lu_under with N+ and a tie inside an n-well 40 um out
.subckt lu_well
.ends lu_well
* N+ whose only tie is inside an n-well
.subckt lu_untied
.ends lu_untied
* N+ between three tie squares
.subckt lu_hand
.ends lu_hand
* Metal1 0.219 um beside a 0.31 um line, 1.1 um run
.subckt m1_under
.ends m1_under
* Metal1 0.221 um beside a 0.31 um line, 1.1 um run
.subckt m1_over
.ends m1_over
* Metal2 0.239 um beside a 0.40 um line, 1.1 um run
.subckt m2_under
.ends m2_under
* Metal2 0.241 um beside a 0.40 um line, 1.1 um run
.subckt m2_over
.ends m2_over
* Metal1 0.219 um beside a 0.31 um line, 0.9 um run
.subckt m1_short
.ends m1_short
* Metal1 0.59 um beside a 10.1 um square, 10.1 um run
.subckt m1_big
.ends m1_big
* Metal1 0.59 um beside a 9.9 um wide block, 10.1 um run
.subckt m1_big_narrow
.ends m1_big_narrow
* Metal1 bar with a line above over 1.2 um and one below over 0.8 um
.subckt m1_hand
.ends m1_hand
* Metal1 U whose wide arms face each other 0.2 um apart
.subckt m1_notch
.ends m1_notch
* Metal1 line half of it under a via, 0.219 um from a neighbour
.subckt m1_via
.ends m1_via
* Two 0.2 um Metal2 lines 0.21 um apart, 2 um run
.subckt m2_narrow
.ends m2_narrow
* Two 0.2 um Metal2 lines 0.209 um apart, 2 um run
.subckt m2_narrow_under
.ends m2_narrow_under
