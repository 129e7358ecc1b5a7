* typed by spice/make_array.py; edit the script, not this file
* replica column: eight cells switched by rwl0 to rwl7 and eight tied cells holding 0,
* so rbl carries a bitline's load with the worst leakage. blb is held at vdd, so the
* dummy driver can write 0 into every switched cell.
.subckt alsrep_replica_column rbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 pch_b vdd vss
xr0 rbl vdd rwl0 q0 qb0 vdd vss alsrep_bitcell
xr1 rbl vdd rwl1 q1 qb1 vdd vss alsrep_bitcell
xr2 rbl vdd rwl2 q2 qb2 vdd vss alsrep_bitcell
xr3 rbl vdd rwl3 q3 qb3 vdd vss alsrep_bitcell
xr4 rbl vdd rwl4 q4 qb4 vdd vss alsrep_bitcell
xr5 rbl vdd rwl5 q5 qb5 vdd vss alsrep_bitcell
xr6 rbl vdd rwl6 q6 qb6 vdd vss alsrep_bitcell
xr7 rbl vdd rwl7 q7 qb7 vdd vss alsrep_bitcell
xd0 rbl vdd vss vss dqb0 vdd vss alsrep_bitcell
xd1 rbl vdd vss vss dqb1 vdd vss alsrep_bitcell
xd2 rbl vdd vss vss dqb2 vdd vss alsrep_bitcell
xd3 rbl vdd vss vss dqb3 vdd vss alsrep_bitcell
xd4 rbl vdd vss vss dqb4 vdd vss alsrep_bitcell
xd5 rbl vdd vss vss dqb5 vdd vss alsrep_bitcell
xd6 rbl vdd vss vss dqb6 vdd vss alsrep_bitcell
xd7 rbl vdd vss vss dqb7 vdd vss alsrep_bitcell
xd8 rbl vdd vss vss dqb8 vdd vss alsrep_bitcell
xd9 rbl vdd vss vss dqb9 vdd vss alsrep_bitcell
xpch rbl vdd pch_b vdd alsrep_precharge
.ends alsrep_replica_column
