magic
tech ihp-sg13g2
timestamp 0
<< ptapc >>
rect 0 0 100 100
<< ndiff >>
rect 500 0 1800 200
<< psd >>
rect 1900 0 2000 100
<< nwell >>
rect 2800 -100 3200 300
<< nsd >>
rect 2900 0 3100 100
<< end >>
