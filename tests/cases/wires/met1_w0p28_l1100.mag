magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 110000 28
<< labels >>
rlabel metal1 0 0 0 28 7 a
port 1 w
rlabel metal1 110000 0 110000 28 3 b
port 2 e
<< properties >>
string generator netcorr.wires.draw
<< end >>
