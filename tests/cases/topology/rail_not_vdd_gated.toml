# MDH gated by PB under the VDD rail, where its gate contact would join the rail.
cell = "ipso_wellbias_1"
ports = ["VDD", "VSS", "VBIAS"]

[[device]]
name = "MB"
model = "sg13_lv_pmos"
w = "2u"
l = "130n"
d = "VBIAS"
g = "GB"
s = "VDD"
b = "VBIAS"
place = "lower"

[[device]]
name = "MK"
model = "sg13_lv_pmos"
w = "500n"
l = "130n"
d = "GB"
g = "PG"
s = "VBIAS"
b = "VBIAS"
place = "upper"

[[device]]
name = "MKN"
model = "sg13_hv_nmos"
w = "300n"
l = "450n"
d = "GB"
g = "PG"
s = "VSS"
b = "VSS"
place = "right.lower"

[[device]]
name = "MDH"
model = "sg13_hv_nmos"
w = "300n"
l = "1u"
d = "PB"
g = "PB"
s = "VSS"
b = "VSS"
place = "right.rail"

[[device]]
name = "MGN"
model = "sg13_hv_nmos"
w = "300n"
l = "450n"
d = "PG"
g = "PB"
s = "VSS"
b = "VSS"
place = "right.upper"
