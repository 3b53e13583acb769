magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797924038
<< metal1 >>
rect 0 0 200 100
<< labels >>
flabel metal1 10 10 30 30 0 FreeSans 160 0 0 0 in
port 1 nsew
<< end >>
