magic
tech sky130A
timestamp 0
<< metal4 >>
rect 0 0 110000 60
<< labels >>
rlabel metal4 0 0 0 60 7 a
port 1 w
rlabel metal4 110000 0 110000 60 3 b
port 2 e
<< properties >>
string generator netcorr.wires.draw
<< end >>
