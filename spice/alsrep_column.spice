* typed by spice/make_array.py; edit the script, not this file
* column tile: sixteen cells and two edge cells on one bitline pair, with its precharge
* the storage nodes are ports, so that benches reach them by the array's own net names
.subckt alsrep_column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 pch_b vdd vss
xr0 bl blb wl0 q0 qb0 vdd vss alsrep_bitcell
xr1 bl blb wl1 q1 qb1 vdd vss alsrep_bitcell
xr2 bl blb wl2 q2 qb2 vdd vss alsrep_bitcell
xr3 bl blb wl3 q3 qb3 vdd vss alsrep_bitcell
xr4 bl blb wl4 q4 qb4 vdd vss alsrep_bitcell
xr5 bl blb wl5 q5 qb5 vdd vss alsrep_bitcell
xr6 bl blb wl6 q6 qb6 vdd vss alsrep_bitcell
xr7 bl blb wl7 q7 qb7 vdd vss alsrep_bitcell
xr8 bl blb wl8 q8 qb8 vdd vss alsrep_bitcell
xr9 bl blb wl9 q9 qb9 vdd vss alsrep_bitcell
xr10 bl blb wl10 q10 qb10 vdd vss alsrep_bitcell
xr11 bl blb wl11 q11 qb11 vdd vss alsrep_bitcell
xr12 bl blb wl12 q12 qb12 vdd vss alsrep_bitcell
xr13 bl blb wl13 q13 qb13 vdd vss alsrep_bitcell
xr14 bl blb wl14 q14 qb14 vdd vss alsrep_bitcell
xr15 bl blb wl15 q15 qb15 vdd vss alsrep_bitcell
xd0 bl blb vss vss dqb0 vdd vss alsrep_bitcell
xd1 bl blb vss vss dqb1 vdd vss alsrep_bitcell
xpch bl blb pch_b vdd alsrep_precharge
.ends alsrep_column
