* replica bitline write driver: pulls rbl low while wen is high
.subckt alsrep_dummy_driver wen rbl vdd vss
xb1p wenb wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xb1n wenb wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p g wenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n g wenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down the size of a write driver's, so rbl carries a bitline's drain load.
* It flips all eight switched cells that power up holding 1 within 0.29 ns of wen
* at every corner (make replica_flip); the 4 um that it replaced was sized for
* eight full pull-up currents, which the cells give only until they flip
xpd rbl g vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends alsrep_dummy_driver
