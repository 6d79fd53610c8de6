magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< nwell >>
rect -2000 -2000 3000 22000
<< psubdiff >>
rect 0 0 500 20000
<< ndiff >>
rect 5000 0 20490 500
<< end >>
