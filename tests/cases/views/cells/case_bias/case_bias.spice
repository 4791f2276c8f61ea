.subckt case_bias VBIAS VDD VSS
.ends case_bias
