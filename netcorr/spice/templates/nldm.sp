* netcorr NLDM bench (template netcorr/spice/templates/nldm.sp): {{cell}} at {{corner}}, {{vdd}} V, {{temp}} C
* Straight-ramp input on {{inpin}}, lumped load on {{outpin}}; both edges in one transient per point.
.include {{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} tr=100p cl=10f t1={{t1}} t2=5n
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vin in 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
{{instance}}
cload out 0 {cl}
.control
set num_threads=1
{{first}}
{{points}}
quit
.endc
.end
