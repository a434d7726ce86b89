* netcorr line bench, LTRA (template netcorr/spice/templates/line_ltra.sp): the cross-check of the ladder
* Ideal ramp source 0 to 1 V over tr from t = 0, series rtr, the line as ngspice's lossy line, cl at the far end.
.param tr=1f rtr=1 rl=1 ll=1p cc=1f cl=0
vsrc src 0 pwl(0 0 {tr} 1)
rtr src out {rtr}
o1 out 0 far 0 line
.model line ltra r={rl} l={ll} g=0 c={cc} len=1 rel={{rel}} abs={{abs}}
cload far 0 {cl}
.control
set num_threads=1
save v(src) v(far)
{{points}}
quit
.endc
.end
