{{alters}}
reset
tran {{tstep}} {{tstop}} 0 {{tstep}}
{{measures}}
echo NETCORR id={{id}} {{values}}
{{update}}
