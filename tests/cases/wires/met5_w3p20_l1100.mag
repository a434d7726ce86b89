magic
tech sky130A
timestamp 0
<< metal5 >>
rect 0 0 110000 320
<< labels >>
rlabel metal5 0 0 0 320 7 a
port 1 w
rlabel metal5 110000 0 110000 320 3 b
port 2 e
<< properties >>
string generator netcorr.wires.draw
<< end >>
