# A 19-device driver whose MP fills the lower island strip, so MKP
# takes an outer strip above MNAP, MNEP, MTP and MPK.
cell = "ipso_case_outer"
ports = ["A", "TE_B", "Z", "VBIAS", "VDD", "VSS"]
inputs = ["A", "TE_B"]
outputs = ["Z"]
bus = ["Z"]

[[device]]
name = "MENP"
model = "sg13_lv_pmos"
w = "800n"
l = "130n"
d = "EN"
g = "TE_B"
s = "VDD"
b = "VDD"
place = "lower"

[[device]]
name = "MENN"
model = "sg13_lv_nmos"
w = "500n"
l = "130n"
d = "EN"
g = "TE_B"
s = "VSS"
b = "VSS"
place = "right.upper"

[[device]]
name = "MENK"
model = "sg13_lv_nmos"
w = "300n"
l = "1u"
d = "EN"
g = "K"
s = "VSS"
b = "VSS"
place = "left.upper"

[[device]]
name = "MNAP"
model = "sg13_lv_pmos"
w = "800n"
l = "130n"
d = "ND"
g = "A"
s = "VDD"
b = "VBIAS"
place = "upper"

[[device]]
name = "MNEP"
model = "sg13_lv_pmos"
w = "800n"
l = "130n"
d = "ND"
g = "EN"
s = "VDD"
b = "VBIAS"
place = "upper"

[[device]]
name = "MNAN"
model = "sg13_lv_nmos"
w = "1.1u"
l = "130n"
d = "ND"
g = "A"
s = "NS"
b = "VSS"
place = "right.upper"

[[device]]
name = "MNEN"
model = "sg13_lv_nmos"
w = "1.1u"
l = "130n"
d = "NS"
g = "EN"
s = "VSS"
b = "VSS"
place = "right.upper"

[[device]]
name = "MRTP"
model = "sg13_lv_pmos"
w = "1.2u"
l = "130n"
d = "RS"
g = "TE_B"
s = "VDD"
b = "VDD"
place = "lower"

[[device]]
name = "MRAP"
model = "sg13_lv_pmos"
w = "1.2u"
l = "130n"
d = "GN"
g = "A"
s = "RS"
b = "VDD"
place = "lower"

[[device]]
name = "MRAN"
model = "sg13_lv_nmos"
w = "500n"
l = "130n"
d = "GN"
g = "A"
s = "VSS"
b = "VSS"
place = "right.lower"

[[device]]
name = "MRTN"
model = "sg13_lv_nmos"
w = "500n"
l = "130n"
d = "GN"
g = "TE_B"
s = "VSS"
b = "VSS"
place = "right.lower"

[[device]]
name = "MTN"
model = "sg13_lv_nmos"
w = "1u"
l = "130n"
d = "GP"
g = "EN"
s = "ND"
b = "VSS"
place = "right.upper"

[[device]]
name = "MTP"
model = "sg13_lv_pmos"
w = "800n"
l = "130n"
d = "GP"
g = "K"
s = "ND"
b = "VBIAS"
place = "upper"

[[device]]
name = "MKN"
model = "sg13_lv_nmos"
w = "300n"
l = "130n"
d = "K"
g = "EN"
s = "VSS"
b = "VSS"
place = "right.lower"

[[device]]
name = "MKP"
model = "sg13_lv_pmos"
w = "300n"
l = "130n"
d = "K"
g = "VDD"
s = "Z"
b = "VBIAS"
place = "upper.outer"

[[device]]
name = "MPS"
model = "sg13_lv_pmos"
w = "4.8u"
l = "130n"
d = "PS"
g = "TE_B"
s = "VDD"
b = "VDD"
place = "upper"
fingers = [4]

[[device]]
name = "MP"
model = "sg13_lv_pmos"
w = "4.8u"
l = "180n"
d = "Z"
g = "GP"
s = "PS"
b = "VBIAS"
place = "lower"
fingers = [3, 4]

[[device]]
name = "MN"
model = "sg13_lv_nmos"
w = "1.6u"
l = "130n"
d = "Z"
g = "GN"
s = "VSS"
b = "VSS"
place = "left.lower"
fingers = [2]

[[device]]
name = "MPK"
model = "sg13_lv_pmos"
w = "800n"
l = "130n"
d = "GP"
g = "VDD"
s = "Z"
b = "VBIAS"
place = "upper"
