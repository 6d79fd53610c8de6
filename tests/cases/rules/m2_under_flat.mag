magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< metal2 >>
rect 0 0 1100 400
rect 0 639 1100 839
<< end >>
