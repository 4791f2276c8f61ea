.subckt case_ebufn A TE_B Z VBIAS VDD VSS
.ends case_ebufn
