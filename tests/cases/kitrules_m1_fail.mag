magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 -1000 100 -900
<< ndiff >>
rect 200 -1000 400 -900
<< metal1 >>
rect 1000 0 1050 500
rect 1070 0 1086 500
<< end >>
