* netcorr line-load bench (template netcorr/spice/templates/line_load.sp): {{cell}} at {{corner}}, {{vdd}} V, {{temp}} C
* Straight-ramp input on {{inpin}}; {{outpin}} drives a {{sections}}-section pi ladder of drawn wire, far end on node far.
.include {{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} tr=100p t1={{t1}} t2=5n rs=1 ls=1p cs=1f cl=0
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vin in 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
{{instance}}
{{ladder}}
.control
set num_threads=1
{{first}}
{{points}}
quit
.endc
.end
