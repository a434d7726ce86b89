magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 10000 14
<< labels >>
rlabel metal1 0 0 0 14 7 a
port 1 w
rlabel metal1 10000 0 10000 14 3 b
port 2 e
<< properties >>
string generator netcorr.wires.draw
<< end >>
