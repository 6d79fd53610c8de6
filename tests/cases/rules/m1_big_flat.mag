magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< metal1 >>
rect 0 0 10100 10100
rect 10690 0 10990 10100
<< end >>
