* netcorr Thevenin line bench (template netcorr/spice/templates/thevenin_line.sp)
* The fitted driver ({{edge}} edge): a ramp of {{trise}} s starting {{t0}} s after time 0, behind {{rtr}} ohm, into a {{sections}}-section pi ladder of {{line}}.{{shifted}}
vsrc src 0 pwl(0 {{v0}} {{t0}} {{v0}} {{t0e}} {{v1}})
rtr src out {{rtr}}
.param rs={{rs}} ls={{ls}} cs={{cs}} cl={{cl}}
{{ladder}}
.control
set num_threads=1
tran {{tstep}} {{tstop}}
meas tran t_mid when v(far)={{mid}} cross=1
meas tran t_lo when v(far)={{lo}} cross=1
meas tran t_hi when v(far)={{hi}} cross=1
echo NETCORR id=line t_mid=$&t_mid t_lo=$&t_lo t_hi=$&t_hi
quit
.endc
.end
