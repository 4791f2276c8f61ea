# Read from the Magic extraction of the current layout (build/extracted/ipso_ebufn_fs_4.spice); update every value here whenever the layout changes.

# Units are SI: metres, square metres, farads, volts. Voltages are those with the
# driver off at tt (TE_B = 1, VDD = VBIAS = 1.2 V).
#
# ad and pd are the area and perimeter of the diffusion on Z. Magic put Z on the
# source terminal of X2, X4, X9 and X14, so for those they are its as and ps.
# X12 and X14 report the same Z diffusion, which reads as one shared diffusion split
# between them (not checked in the GDS).

cell = "ipso_ebufn_fs_4"
pin = "Z"

# output pull-down
[[device]]
instance = "X4"
schematic = "MN"
kind = "nmos"
w = 1.6e-6
l = 0.13e-6
ng = 1
ad = 0.544e-12
pd = 3.88e-6
pre_layout = 0
gate = "gn"
gate_volts = 0.0
bulk = "VSS"
bulk_volts = 0.0

# output pull-up, two fingers
[[device]]
instance = "X9"
schematic = "MP"
kind = "pmos"
w = 1.2e-6
l = 0.13e-6
ng = 1
ad = 0.408e-12
pd = 3.08e-6
pre_layout = 0
gate = "gp"
gate_volts = 1.2
bulk = "VBIAS"
bulk_volts = 1.2

[[device]]
instance = "X12"
schematic = "MP"
kind = "pmos"
w = 1.2e-6
l = 0.13e-6
ng = 1
ad = 0.2145e-12
pd = 1.61e-6
pre_layout = 0
gate = "gp"
gate_volts = 1.2
bulk = "VBIAS"
bulk_volts = 1.2

# fail-safe keepers
[[device]]
instance = "X2"
schematic = "MPK"
kind = "pmos"
w = 0.8e-6
l = 0.13e-6
ng = 1
ad = 0.272e-12
pd = 2.28e-6
pre_layout = 0
gate = "VDD"
gate_volts = 1.2
bulk = "VBIAS"
bulk_volts = 1.2

[[device]]
instance = "X14"
schematic = "MKP"
kind = "pmos"
w = 0.3e-6
l = 0.13e-6
ng = 1
ad = 0.2145e-12
pd = 1.61e-6
pre_layout = 0
gate = "VDD"
gate_volts = 1.2
bulk = "VBIAS"
bulk_volts = 1.2

# wiring
[[wire]]
name = "Cw14"
net = "TE_B"
c = 4.12e-18

[[wire]]
name = "Cw20"
net = "VBIAS"
c = 1.4429e-16

[[wire]]
name = "Cw28"
net = "VDD"
c = 8.3423e-16

[[wire]]
name = "Cw36"
net = "VSS"
c = 5.1732e-16

[[wire]]
name = "Cw45"
net = "gn"
c = 2.3042e-16

[[wire]]
name = "Cw46"
net = "gp"
c = 1.178e-16

[[wire]]
name = "Cw47"
net = "k"
c = 1.05007e-15

# This well floats in the extraction, so the cap really sits in series with the
# well's own 61 aF to other nets; we count it whole, which adds under 1 aF.
[[wire]]
name = "Cw48"
net = "well_n0_24_1_75"
c = 7.04e-18
