magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 -1000 100 -900
<< ndiff >>
rect 200 -1000 400 -900
<< metal3 >>
rect 1000 0 1040 500
rect 1062 0 1082 500
<< end >>
