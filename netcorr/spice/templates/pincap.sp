* netcorr pin-capacitance bench (template netcorr/spice/templates/pincap.sp): {{cell}} pin {{inpin}} at {{corner}}, {{vdd}} V, {{temp}} C
* Charge over swing: the charge the ideal ramp source delivers into the pin over each edge, divided by Vdd.
.include {{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vin in 0 pwl(0 0 {{t1}} 0 {{t1e}} {vdd} {{t2}} {vdd} {{t2e}} 0)
{{instance}}
cload out 0 {{cl}}
.control
set num_threads=1
tran {{tstep}} {{tstop}}
meas tran q_rise integ i(vin) from={{t1}} to={{t2}}
meas tran q_fall integ i(vin) from={{t2}} to={{tstop}}
meas tran v_high find v(out) at={{t2}}
meas tran v_low find v(out) at={{tlow}}
echo NETCORR id=pin q_rise=$&q_rise q_fall=$&q_fall v_high=$&v_high v_low=$&v_low
quit
.endc
.end
