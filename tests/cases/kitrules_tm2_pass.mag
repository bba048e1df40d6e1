magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 -1000 100 -900
<< ndiff >>
rect 200 -1000 400 -900
<< metal7 >>
rect 1000 0 1600 6000
rect 2150 200 2350 5800
<< end >>
