magic
tech sky130A
timestamp 0
<< metal4 >>
rect 0 0 10000 30
<< labels >>
rlabel metal4 0 0 0 30 7 a
port 1 w
rlabel metal4 10000 0 10000 30 3 b
port 2 e
<< properties >>
string generator netcorr.wires.draw
<< end >>
