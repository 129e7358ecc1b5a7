* inverting replica buffer, rbl to sae
.subckt alsrep_replica_buffer rbl sae vdd vss
* rbl load: one sense amplifier input as every bitline carries it, held as before sae
* rises (input drain precharged, tail off). The dummy driver's pull-down drain stands
* for the write driver's, and the drawn array gives rbl its own wire.
xload_in load_drain rbl load_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pre load_drain vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_tail load_tail vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* first stage small to keep its load off rbl; its trip point sets the split
xs1p s1 rbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n s1 rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xs2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* sae drives 16 sense amplifiers, the output latch enable, the error gate
* and 120 um of wire, about 90 fF
xs3p sae s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs3n sae s2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
.ends alsrep_replica_buffer
