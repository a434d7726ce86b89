* netcorr Thevenin hand-check bench (template netcorr/spice/templates/thevenin_c.sp)
* The fitted driver ({{edge}} edge): a ramp of {{trise}} s starting {{t0}} s after time 0, behind {{rtr}} ohm, into {{cl}} F.{{shifted}}
vsrc src 0 pwl(0 {{v0}} {{t0}} {{v0}} {{t0e}} {{v1}})
rtr src out {{rtr}}
cload out 0 {{cl}}
.ic v(out)={{v0}}
.control
set num_threads=1
tran {{tstep}} {{tstop}}
meas tran t_mid when v(out)={{mid}} cross=1
meas tran t_lo when v(out)={{lo}} cross=1
meas tran t_hi when v(out)={{hi}} cross=1
echo NETCORR id=hand t_mid=$&t_mid t_lo=$&t_lo t_hi=$&t_hi
quit
.endc
.end
