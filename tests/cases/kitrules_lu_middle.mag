magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 0 100 100
rect 2900 0 3000 100
<< ndiff >>
rect 200 0 2800 200
<< end >>
