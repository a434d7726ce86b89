* netcorr Ceff pi bench (template netcorr/spice/templates/ceff_pi.sp)
* The stage's Thevenin ({{edge}} edge) behind {{rd}} ohm into the line's pi model; charge counted through vsense.{{shifted}}
vsrc src 0 pwl(0 {{v0}} {{t0}} {{v0}} {{t0e}} {{v1}})
vsense src drv 0
rd drv near {{rd}}
cnear near 0 {{c_near}} ic={{v0}}
rpi near far {{r}}
cfar far 0 {{c_far}} ic={{v0}}
.control
set num_threads=1
tran {{tstep}} {{tstop}} uic
meas tran t_mid when v(near)={{mid}} cross=1
meas tran charge integ i(vsense) from=0 to=$&t_mid
echo NETCORR id=pi t_mid=$&t_mid charge=$&charge
quit
.endc
.end
