.subckt case_logic A B C Y VDD VSS
.ends case_logic
