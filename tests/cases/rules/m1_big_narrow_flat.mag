magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< metal1 >>
rect 0 0 9900 10100
rect 10490 0 10790 10100
<< end >>
