magic
tech ihp-sg13g2
magscale 1 10
timestamp 1
<< metal2 >>
rect 0 0 2000 200
rect 0 409 2000 609
<< end >>
