magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798062253
<< hvpmos >>
rect 0 0 200 400
rect 400 0 600 400
rect 800 0 1000 100
rect 800 100 1000 200
<< labels >>
rlabel hvpmos 100 200 100 200 0 A1
rlabel hvpmos 500 200 500 200 0 A2
rlabel hvpmos 900 100 900 100 0 B1
<< end >>
