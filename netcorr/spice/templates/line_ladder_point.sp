alterparam tr = {{tr}}
alterparam rtr = {{rtr}}
alterparam rs = {{rs}}
alterparam ls = {{ls}}
alterparam cs = {{cs}}
alterparam cl = {{cl}}
reset
tran {{tstep}} {{tstop}}
meas tran td when v(far)=0.5 cross=1
echo NETCORR id={{id}} td=$&td
