magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 100 20
rect 0 20 twenty 80
<< end >>
