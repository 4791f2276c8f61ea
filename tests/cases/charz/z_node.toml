# Net voltages of ipso_ebufn_fs_4 with the driver off and A low at tt (TE_B = 1, A = 0,
# VDD = VBIAS = 1.2 V), the state of least Z capacitance, where ND and GP sit at VDD.
# The devices and wiring capacitors on Z are read from the extraction itself, so a net
# that reaches Z and is missing here stops the test.
cell = "ipso_ebufn_fs_4"
pin = "Z"
netlist = "build/extracted/ipso_ebufn_fs_4.spice"

[volts]
VDD = 1.2
VBIAS = 1.2
VSS = 0.0
TE_B = 1.2
gp = 1.2
gn = 0.0
k = 0.0
# MPS and MP both off; PS leaks up to VDD through MPS
ps = 1.2
