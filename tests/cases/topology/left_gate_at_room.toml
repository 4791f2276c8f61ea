# A single left NMOS whose vertical-gate finger is exactly the 1.18 um of Activ room of a
# minimal gap (0.68 um of contacts and a 0.50 um gate).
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
model = "sg13_lv_nmos"
w = "300n"
l = "500n"
d = "GB"
g = "PG"
s = "VSS"
b = "VSS"
place = "left.lower"

[[device]]
name = "MGN"
model = "sg13_lv_nmos"
w = "300n"
l = "130n"
d = "PG"
g = "GB"
s = "VSS"
b = "VSS"
place = "right.upper"
