magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 -1000 100 -900
<< ndiff >>
rect 200 -1000 400 -900
<< metal2 >>
rect 1000 0 2200 1500
rect 2250 100 2270 900
<< end >>
