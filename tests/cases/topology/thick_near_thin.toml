# A thin-oxide NMOS under the VDD rail with thick-oxide NMOS stacked against it in the
# same column, Act.b below it, well inside TGO.b of their ThickGateOx region.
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
name = "MDL"
model = "sg13_lv_nmos"
w = "300n"
l = "1u"
d = "PG"
g = "VDD"
s = "VSS"
b = "VSS"
place = "right.rail"
