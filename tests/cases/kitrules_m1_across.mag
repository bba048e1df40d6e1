magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 -1000 100 -900
<< ndiff >>
rect 200 -1000 400 -900
<< metal1 >>
rect 1000 1000 1500 1050
rect 1000 1070 1500 1086
<< end >>
