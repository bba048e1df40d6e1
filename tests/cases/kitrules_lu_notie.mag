magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 200 0 400 100
<< psd >>
rect 0 0 100 100
<< metal1 >>
rect 1000 0 1100 100
<< end >>
