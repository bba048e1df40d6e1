magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 0 100 100
<< ndiff >>
rect 500 0 2500 200
<< end >>
