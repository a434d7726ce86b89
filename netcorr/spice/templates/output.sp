* netcorr output characteristic bench (template netcorr/spice/templates/output.sp): {{cell}} pin {{outpin}} at {{corner}}, {{vdd}} V, {{temp}} C
* Per edge (rise: output held high by its pull-up; fall: held low by its pull-down), each copy on its own supply sources:
*   the swept copy: its state set, then its output switched onto a force source that ramps it slowly from the rail;
*   the loaded copy: the same edge into {{cl}} F, for the discharge check of the swept curve;
*   the bare copy: the loaded copy's stimulus with no load, for the cell's own delay.
.include {{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}}
.model swforce sw vt=0.5 vh=0 ron={{ron}} roff={{roff}}
vctl ctl 0 pwl(0 0 {{tclose}} 0 {{tclosed}} 1)
{{copies}}
.control
set num_threads=1
* the whole transient: states set, switches closed, the slow sweep; its steps at most half the sample spacing
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{sweep}}
* again up to the switches, the steps a fraction of the shorter tail just measured, for the tails and delays
{{rule}}
tran {{tstep}} {{tailstop}} 0 $tailstep
{{tails}}
quit
.endc
.end
