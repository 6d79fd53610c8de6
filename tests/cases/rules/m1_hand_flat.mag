magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< metal1 >>
rect 0 0 3000 500
rect 1800 750 5000 950
rect 2200 -400 6000 -200
<< end >>
