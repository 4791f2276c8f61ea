// ipso_ebufn_fs_4: fail-safe three-state buffer, Z = A while TE_B is low
module ipso_ebufn_fs_4 (A, TE_B, Z, VBIAS, VDD, VSS);
  input A;
  input TE_B;
  output Z;
  inout VBIAS;
  inout VDD;
  inout VSS;

  bufif0 (Z, A, TE_B);
endmodule
