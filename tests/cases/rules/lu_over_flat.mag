magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< psubdiff >>
rect 0 0 500 20000
<< ndiff >>
rect 5000 0 20510 500
<< end >>
