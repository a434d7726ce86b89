# Points of the constraint tables as STA reads them, between the first index points (10, 400 and
# 1500 ps on both pins), between refined ones, and where a second history of the latch or the
# clock gate moves the value. Each row stays, whatever the tables' index points become; the check
# adds the centre of each named table's last interval in both axes.

[[tt.row]]
cell = "dfrtp_4"
kind = "recovery"
pin = "RESET_B"
edge = "rise"
at_ps = [205, 205]

[[tt.row]]
cell = "dfrtp_4"
kind = "recovery"
pin = "RESET_B"
edge = "rise"
at_ps = [950, 950]

[[tt.row]]
cell = "dlxtp_1"
kind = "hold"
pin = "D"
edge = "rise"
at_ps = [950, 950]

[[tt.row]]
cell = "dlclkp_2"
kind = "setup"
pin = "GATE"
edge = "rise"
at_ps = [205, 205]

[[tt.row]]
cell = "dlclkp_2"
kind = "setup"
pin = "GATE"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "sdfxtp_1"
kind = "hold"
pin = "SCE"
edge = "rise"
at_ps = [205, 205]

[[tt.row]]
cell = "dlclkp_2"
kind = "hold"
pin = "GATE"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "edfxtp_1"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "dlxtp_1"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [950, 950]

[[tt.row]]
cell = "sdfxtp_1"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "sdfxtp_1"
kind = "setup"
pin = "SCE"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "dfrtp_4"
kind = "hold"
pin = "D"
edge = "rise"
at_ps = [205, 205]

[[tt.row]]
cell = "dlxtp_1"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "dfrtp_4"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "dlxtp_1"
kind = "hold"
pin = "D"
edge = "fall"
at_ps = [950, 950]

[[tt.row]]
cell = "sdfxtp_1"
kind = "setup"
pin = "SCD"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "sdfxtp_1"
kind = "hold"
pin = "D"
edge = "rise"
at_ps = [205, 205]

[[tt.row]]
cell = "sdfxtp_1"
kind = "hold"
pin = "D"
edge = "fall"
at_ps = [205, 205]

[[tt.row]]
cell = "dlclkp_2"
kind = "hold"
pin = "GATE"
edge = "fall"
at_ps = [302.5, 10]

[[tt.row]]
cell = "dlclkp_2"
kind = "hold"
pin = "GATE"
edge = "fall"
at_ps = [351.25, 10]

[[tt.row]]
cell = "dlclkp_2"
kind = "hold"
pin = "GATE"
edge = "fall"
at_ps = [253.75, 10]

[[tt.row]]
cell = "dlclkp_2"
kind = "hold"
pin = "GATE"
edge = "fall"
at_ps = [400, 10]

[[tt.row]]
cell = "dlxtp_1"
kind = "hold"
pin = "D"
edge = "fall"
at_ps = [131.875, 10]

[[tt.row]]
cell = "dlxtp_1"
kind = "setup"
pin = "D"
edge = "rise"
at_ps = [1293.75, 1225]

[[tt.row]]
cell = "dlxtp_1"
kind = "setup"
pin = "D"
edge = "rise"
at_ps = [1293.75, 1362.5]

[[tt.row]]
cell = "dlxtp_1"
kind = "setup"
pin = "D"
edge = "rise"
at_ps = [1293.75, 1087.5]

[[tt.row]]
cell = "dfrtp_4"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [950, 750]

[[tt.row]]
cell = "dfrtp_4"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [950, 675]

[[tt.row]]
cell = "dfrtp_4"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [950, 850]

[[tt.row]]
cell = "dfrtp_4"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [675, 675]

[[tt.row]]
cell = "dfrtp_4"
kind = "setup"
pin = "D"
edge = "fall"
at_ps = [1500, 675]

[[tt.row]]
cell = "edfxtp_1"
kind = "setup"
pin = "DE"
edge = "rise"
at_ps = [400, 80]

[[tt.row]]
cell = "sdfxtp_1"
kind = "setup"
pin = "SCE"
edge = "fall"
at_ps = [468.75, 10]

[[tt.row]]
cell = "sdfxtp_1"
kind = "hold"
pin = "SCE"
edge = "rise"
at_ps = [675, 131.875]
