magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 -1000 100 -900
<< ndiff >>
rect 200 -1000 400 -900
<< metal1 >>
rect 1000 0 1030 500
rect 1050 0 1066 500
rect 2000 0 2050 500
rect 2070 200 2086 300
<< end >>
