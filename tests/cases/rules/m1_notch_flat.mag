magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< metal1 >>
rect 0 0 1200 500
rect 0 500 500 3000
rect 700 500 1200 3000
<< end >>
