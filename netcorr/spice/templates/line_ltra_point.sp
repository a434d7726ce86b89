alterparam tr = {{tr}}
alterparam rtr = {{rtr}}
alterparam rl = {{rl}}
alterparam ll = {{ll}}
alterparam cc = {{cc}}
alterparam cl = {{cl}}
reset
tran {{tstep}} {{tstop}} 0 {{tstep}}
meas tran td when v(far)=0.5 cross=1
echo NETCORR id={{id}} td=$&td
