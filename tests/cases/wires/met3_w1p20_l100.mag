magic
tech sky130A
timestamp 0
<< metal3 >>
rect 0 0 10000 120
<< labels >>
rlabel metal3 0 0 0 120 7 a
port 1 w
rlabel metal3 10000 0 10000 120 3 b
port 2 e
<< properties >>
string generator netcorr.wires.draw
<< end >>
