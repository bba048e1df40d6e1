magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 2000 0 2100 100
<< ndiff >>
rect 800 0 1800 200
rect 2300 0 3600 200
<< end >>
