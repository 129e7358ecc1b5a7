* bitline precharge and equaliser, active-low pch_b
.subckt alsrep_precharge bl blb pch_b vdd
* restores a fully discharged 30 fF bitline within 2 ns at ss_cold
xpbl bl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb blb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeq bl pch_b blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends alsrep_precharge
