* netcorr sequential bench (template netcorr/spice/templates/seq.sp): {{cell}} at {{corner}}, {{vdd}} V, {{temp}} C
* {{about}}; every pin a straight-ramp source, the output on node out.
.include {{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}}
.param {{params}}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
{{sources}}
{{instance}}
{{load}}
.control
set num_threads=1
{{first}}
{{points}}
quit
.endc
.end
