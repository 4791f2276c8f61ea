// ipso_wellbias_1: the bias source of the VBIAS islands, with no logic
module ipso_wellbias_1 (VBIAS, VDD, VSS);
  inout VBIAS;
  inout VDD;
  inout VSS;
endmodule
