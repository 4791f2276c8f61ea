# MK in an outer strip of the upper island tier, which holds no inner strip.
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
fingers = [1, 2]

[[device]]
name = "MK"
model = "sg13_lv_pmos"
w = "500n"
l = "130n"
d = "GB"
g = "VDD"
s = "VBIAS"
b = "VBIAS"
place = "upper.outer"

[[device]]
name = "MKN"
model = "sg13_lv_nmos"
w = "500n"
l = "130n"
d = "GB"
g = "VDD"
s = "VSS"
b = "VSS"
place = "right.upper"
