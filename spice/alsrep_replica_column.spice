* typed by spice/make_array.py; edit the script, not this file
* replica column: eight cells switched by rwl0 to rwl7 and eight with the word
* line tied low, so rbl carries a bitline's load. blb is held at vdd, so the
* dummy driver can write 0 into every switched cell.
.subckt alsrep_replica_column rbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 pch_b vdd vss
xr0 rbl vdd rwl0 q0 qb0 vdd vss alsrep_bitcell
xr1 rbl vdd rwl1 q1 qb1 vdd vss alsrep_bitcell
xr2 rbl vdd rwl2 q2 qb2 vdd vss alsrep_bitcell
xr3 rbl vdd rwl3 q3 qb3 vdd vss alsrep_bitcell
xr4 rbl vdd rwl4 q4 qb4 vdd vss alsrep_bitcell
xr5 rbl vdd rwl5 q5 qb5 vdd vss alsrep_bitcell
xr6 rbl vdd rwl6 q6 qb6 vdd vss alsrep_bitcell
xr7 rbl vdd rwl7 q7 qb7 vdd vss alsrep_bitcell
xr8 rbl vdd vss q8 qb8 vdd vss alsrep_bitcell
xr9 rbl vdd vss q9 qb9 vdd vss alsrep_bitcell
xr10 rbl vdd vss q10 qb10 vdd vss alsrep_bitcell
xr11 rbl vdd vss q11 qb11 vdd vss alsrep_bitcell
xr12 rbl vdd vss q12 qb12 vdd vss alsrep_bitcell
xr13 rbl vdd vss q13 qb13 vdd vss alsrep_bitcell
xr14 rbl vdd vss q14 qb14 vdd vss alsrep_bitcell
xr15 rbl vdd vss q15 qb15 vdd vss alsrep_bitcell
xpch rbl vdd pch_b vdd alsrep_precharge
c_rbl rbl vss 10f
.ends alsrep_replica_column
