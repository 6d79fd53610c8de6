magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< metal1 >>
rect 0 0 1100 310
rect 0 529 1100 729
<< end >>
