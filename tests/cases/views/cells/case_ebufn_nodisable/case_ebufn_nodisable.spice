* ports in another order than the Liberty pins
.subckt case_ebufn_nodisable Z A
+ TE_B VDD VSS
.ends case_ebufn_nodisable
