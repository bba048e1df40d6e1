magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 -1000 100 -900
<< ndiff >>
rect 200 -1000 400 -900
<< metal3 >>
rect 1000 0 1040 500
rect 1066 0 1086 500
rect 2000 0 2039 500
rect 2061 0 2081 500
<< end >>
