.subckt alsrep_error_gate sae clk arm flag vdd vss
.ends alsrep_error_gate
