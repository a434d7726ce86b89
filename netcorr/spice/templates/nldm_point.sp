alterparam tr = {{tr}}
alterparam cl = {{cl}}
alterparam t2 = {{t2}}
reset
tran $stepmax {{tstop}} 0 $stepmax
meas tran d_rise trig v(in) val={{in_mid_r}} rise=1 targ v(out) val={{out_mid_r}} rise=1
meas tran d_fall trig v(in) val={{in_mid_f}} fall=1 targ v(out) val={{out_mid_f}} fall=1
meas tran s_rise trig v(out) val={{lo_r}} rise=1 targ v(out) val={{hi_r}} rise=1
meas tran s_fall trig v(out) val={{hi_f}} fall=1 targ v(out) val={{lo_f}} fall=1
meas tran v_high find v(out) at={{t2}}
meas tran v_low find v(out) at={{tlow}}
echo NETCORR id={{id}} d_rise=$&d_rise d_fall=$&d_fall s_rise=$&s_rise s_fall=$&s_fall v_high=$&v_high v_low=$&v_low tmax=$stepmax
{{update}}
