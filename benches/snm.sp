alsrep read static noise margin
* butterfly of one cell, word line and both bitlines at vdd. Each half is
* swept in its own copy of the cell with the opposite storage node forced.
.param vdd=1.8
vsup vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vsweep qbl 0 0
bright qr 0 v=v(qbl)
xleft bl blb wl ql qbl vdd 0 alsrep_bitcell
xright bl blb wl qr qbr vdd 0 alsrep_bitcell
.dc vsweep 0 {vdd} 0.002
.control
run
wrdata snm_curves.txt v(ql) v(qbr)
rusage totalcputime
.endc
.end
