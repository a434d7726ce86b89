* netcorr line bench, ladder (template netcorr/spice/templates/line_ladder.sp): {{sections}} pi sections
* Ideal ramp source 0 to 1 V over tr from t = 0, series rtr, the line, cl at the far end.
.param tr=1f rtr=1 rs=1 ls=1p cs=1f cl=0
vsrc src 0 pwl(0 0 {tr} 1)
rtr src out {rtr}
{{ladder}}
.control
set num_threads=1
save v(src) v(far)
{{points}}
quit
.endc
.end
