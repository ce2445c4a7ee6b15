magic
tech ihp-sg13g2
timestamp 0
<< psubdiff >>
rect 0 0 50 10
<< labels >>
rlabel metal1 0 0 5 5 4 vss
flabel comment s 3 462 3 462 0 FreeSans 700 0 0 0 unit.C
<< end >>
