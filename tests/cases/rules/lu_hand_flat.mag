magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< psubdiff >>
rect 0 0 500 500
rect 12000 0 12500 500
rect 0 16000 500 16500
<< ndiff >>
rect 500 500 12000 10000
<< end >>
