magic
tech sky130A
timestamp 0
<< locali >>
rect 0 0 10000 17
<< labels >>
rlabel locali 0 0 0 17 7 a
port 1 w
rlabel locali 10000 0 10000 17 3 b
port 2 e
<< properties >>
string generator netcorr.wires.draw
<< end >>
