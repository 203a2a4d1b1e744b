magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 2000 2000
<< metal4 >>
rect 0 0 1000 1000
<< labels >>
rlabel metal4 0 0 1000 1000 0 VDD
port 1 nsew
<< end >>
