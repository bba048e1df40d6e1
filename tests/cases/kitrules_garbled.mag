magic
tech ihp-sg13g2
<< metal1 >>
rect 0 0 100
recta 1 2 3 4 5
<< end >>
