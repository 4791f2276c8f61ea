# A thick-oxide NMOS 5 nm shorter than Gat.a3.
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
l = "445n"
d = "GB"
g = "PG"
s = "VSS"
b = "VSS"
place = "right.lower"

[[device]]
name = "MGN"
model = "sg13_hv_nmos"
w = "300n"
l = "450n"
d = "PG"
g = "GB"
s = "VSS"
b = "VSS"
place = "right.upper"
