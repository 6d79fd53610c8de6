magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< metal2 >>
rect 0 0 1100 400
rect 0 641 1100 841
<< end >>
