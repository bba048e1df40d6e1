magic
tech nokit
timestamp 0
<< metal1 >>
rect 0 0 100 100
<< end >>
