magic
tech sky130A
timestamp 0
<< locali >>
rect 0 0 110000 34
<< labels >>
rlabel locali 0 0 0 34 7 a
port 1 w
rlabel locali 110000 0 110000 34 3 b
port 2 e
<< properties >>
string generator netcorr.wires.draw
<< end >>
