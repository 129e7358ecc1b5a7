* row select NAND3 and word line driver
.subckt alsrep_wordline_driver pa pb wl_en wl vdd vss wp=3 wn=1.5
* wl_en is in series with the stack and has its own pfet, so sel is driven
* high and the line held low whenever wl_en is low. It sits at the bottom
* because it settles before the predecode lines arrive.
xn1 sel pa n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 pb n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n2 wl_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 sel pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xp2 sel pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xp3 sel wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* driver, 32 access gates and 60 um of metal 1 at the far end; the replica lines
* carry a lighter load and pass smaller widths
xdp wl sel vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xdn wl sel vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends alsrep_wordline_driver
