alterparam tr = {{tr}}
alterparam t2 = {{t2}}
alterparam rs = {{rs}}
alterparam ls = {{ls}}
alterparam cs = {{cs}}
alterparam cl = {{cl}}
reset
tran $stepmax {{tstop}} 0 $stepmax
meas tran d_rise trig v(in) val={{in_mid_r}} rise=1 targ v(far) val={{out_mid_r}} rise=1
meas tran d_fall trig v(in) val={{in_mid_f}} fall=1 targ v(far) val={{out_mid_f}} fall=1
meas tran s_rise trig v(far) val={{lo_r}} rise=1 targ v(far) val={{hi_r}} rise=1
meas tran s_fall trig v(far) val={{hi_f}} fall=1 targ v(far) val={{lo_f}} fall=1
meas tran near_rise trig v(in) val={{in_mid_r}} rise=1 targ v(out) val={{out_mid_r}} rise=1
meas tran near_fall trig v(in) val={{in_mid_f}} fall=1 targ v(out) val={{out_mid_f}} fall=1
meas tran v_high find v(far) at={{t2}}
meas tran v_low find v(far) at={{tlow}}
echo NETCORR id={{id}} d_rise=$&d_rise d_fall=$&d_fall s_rise=$&s_rise s_fall=$&s_fall near_rise=$&near_rise near_fall=$&near_fall v_high=$&v_high v_low=$&v_low tmax=$stepmax
{{update}}
