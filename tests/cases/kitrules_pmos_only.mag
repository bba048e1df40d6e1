magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect 0 0 1000 400
<< pdiff >>
rect 200 100 600 200
<< nsd >>
rect 700 100 800 200
<< metal1 >>
rect 1000 0 1050 500
<< end >>
