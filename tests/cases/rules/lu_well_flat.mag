magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< nwell >>
rect 38000 -2000 44000 4000
<< psubdiff >>
rect 0 0 500 20000
rect 42000 0 43000 1000
<< ndiff >>
rect 5000 0 20490 500
rect 40000 0 41000 1000
<< end >>
