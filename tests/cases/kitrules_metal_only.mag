magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 1000 0 1050 500
<< end >>
