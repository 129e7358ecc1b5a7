* typed by spice/make_array.py; edit the script, not this file
* edge column, bitlines at vdd, one cell for each row and for each dummy row
.subckt alsrep_dummy_column vdd vss
xd0 vdd vdd vss vss dqb0 vdd vss alsrep_bitcell
xd1 vdd vdd vss vss dqb1 vdd vss alsrep_bitcell
xd2 vdd vdd vss vss dqb2 vdd vss alsrep_bitcell
xd3 vdd vdd vss vss dqb3 vdd vss alsrep_bitcell
xd4 vdd vdd vss vss dqb4 vdd vss alsrep_bitcell
xd5 vdd vdd vss vss dqb5 vdd vss alsrep_bitcell
xd6 vdd vdd vss vss dqb6 vdd vss alsrep_bitcell
xd7 vdd vdd vss vss dqb7 vdd vss alsrep_bitcell
xd8 vdd vdd vss vss dqb8 vdd vss alsrep_bitcell
xd9 vdd vdd vss vss dqb9 vdd vss alsrep_bitcell
xd10 vdd vdd vss vss dqb10 vdd vss alsrep_bitcell
xd11 vdd vdd vss vss dqb11 vdd vss alsrep_bitcell
xd12 vdd vdd vss vss dqb12 vdd vss alsrep_bitcell
xd13 vdd vdd vss vss dqb13 vdd vss alsrep_bitcell
xd14 vdd vdd vss vss dqb14 vdd vss alsrep_bitcell
xd15 vdd vdd vss vss dqb15 vdd vss alsrep_bitcell
xd16 vdd vdd vss vss dqb16 vdd vss alsrep_bitcell
xd17 vdd vdd vss vss dqb17 vdd vss alsrep_bitcell
.ends alsrep_dummy_column

* sixteen column tiles and the replica column on the far side from the decoder.
* Storage nodes are named here (c3q5 is column 3, row 5; rq5 a replica cell), so a
* probe reaches the same net on the schematic and on the flat extraction.
.subckt alsrep_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 pch_b vdd vss
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c0q0 c0q1 c0q2 c0q3 c0q4 c0q5 c0q6 c0q7 c0q8 c0q9 c0q10 c0q11 c0q12 c0q13 c0q14 c0q15 c0qb0 c0qb1 c0qb2 c0qb3 c0qb4 c0qb5 c0qb6 c0qb7 c0qb8 c0qb9 c0qb10 c0qb11 c0qb12 c0qb13 c0qb14 c0qb15 pch_b vdd vss alsrep_column
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c1q0 c1q1 c1q2 c1q3 c1q4 c1q5 c1q6 c1q7 c1q8 c1q9 c1q10 c1q11 c1q12 c1q13 c1q14 c1q15 c1qb0 c1qb1 c1qb2 c1qb3 c1qb4 c1qb5 c1qb6 c1qb7 c1qb8 c1qb9 c1qb10 c1qb11 c1qb12 c1qb13 c1qb14 c1qb15 pch_b vdd vss alsrep_column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c2q0 c2q1 c2q2 c2q3 c2q4 c2q5 c2q6 c2q7 c2q8 c2q9 c2q10 c2q11 c2q12 c2q13 c2q14 c2q15 c2qb0 c2qb1 c2qb2 c2qb3 c2qb4 c2qb5 c2qb6 c2qb7 c2qb8 c2qb9 c2qb10 c2qb11 c2qb12 c2qb13 c2qb14 c2qb15 pch_b vdd vss alsrep_column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c3q0 c3q1 c3q2 c3q3 c3q4 c3q5 c3q6 c3q7 c3q8 c3q9 c3q10 c3q11 c3q12 c3q13 c3q14 c3q15 c3qb0 c3qb1 c3qb2 c3qb3 c3qb4 c3qb5 c3qb6 c3qb7 c3qb8 c3qb9 c3qb10 c3qb11 c3qb12 c3qb13 c3qb14 c3qb15 pch_b vdd vss alsrep_column
xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c4q0 c4q1 c4q2 c4q3 c4q4 c4q5 c4q6 c4q7 c4q8 c4q9 c4q10 c4q11 c4q12 c4q13 c4q14 c4q15 c4qb0 c4qb1 c4qb2 c4qb3 c4qb4 c4qb5 c4qb6 c4qb7 c4qb8 c4qb9 c4qb10 c4qb11 c4qb12 c4qb13 c4qb14 c4qb15 pch_b vdd vss alsrep_column
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c5q0 c5q1 c5q2 c5q3 c5q4 c5q5 c5q6 c5q7 c5q8 c5q9 c5q10 c5q11 c5q12 c5q13 c5q14 c5q15 c5qb0 c5qb1 c5qb2 c5qb3 c5qb4 c5qb5 c5qb6 c5qb7 c5qb8 c5qb9 c5qb10 c5qb11 c5qb12 c5qb13 c5qb14 c5qb15 pch_b vdd vss alsrep_column
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c6q0 c6q1 c6q2 c6q3 c6q4 c6q5 c6q6 c6q7 c6q8 c6q9 c6q10 c6q11 c6q12 c6q13 c6q14 c6q15 c6qb0 c6qb1 c6qb2 c6qb3 c6qb4 c6qb5 c6qb6 c6qb7 c6qb8 c6qb9 c6qb10 c6qb11 c6qb12 c6qb13 c6qb14 c6qb15 pch_b vdd vss alsrep_column
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c7q0 c7q1 c7q2 c7q3 c7q4 c7q5 c7q6 c7q7 c7q8 c7q9 c7q10 c7q11 c7q12 c7q13 c7q14 c7q15 c7qb0 c7qb1 c7qb2 c7qb3 c7qb4 c7qb5 c7qb6 c7qb7 c7qb8 c7qb9 c7qb10 c7qb11 c7qb12 c7qb13 c7qb14 c7qb15 pch_b vdd vss alsrep_column
xcol8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c8q0 c8q1 c8q2 c8q3 c8q4 c8q5 c8q6 c8q7 c8q8 c8q9 c8q10 c8q11 c8q12 c8q13 c8q14 c8q15 c8qb0 c8qb1 c8qb2 c8qb3 c8qb4 c8qb5 c8qb6 c8qb7 c8qb8 c8qb9 c8qb10 c8qb11 c8qb12 c8qb13 c8qb14 c8qb15 pch_b vdd vss alsrep_column
xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c9q0 c9q1 c9q2 c9q3 c9q4 c9q5 c9q6 c9q7 c9q8 c9q9 c9q10 c9q11 c9q12 c9q13 c9q14 c9q15 c9qb0 c9qb1 c9qb2 c9qb3 c9qb4 c9qb5 c9qb6 c9qb7 c9qb8 c9qb9 c9qb10 c9qb11 c9qb12 c9qb13 c9qb14 c9qb15 pch_b vdd vss alsrep_column
xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c10q0 c10q1 c10q2 c10q3 c10q4 c10q5 c10q6 c10q7 c10q8 c10q9 c10q10 c10q11 c10q12 c10q13 c10q14 c10q15 c10qb0 c10qb1 c10qb2 c10qb3 c10qb4 c10qb5 c10qb6 c10qb7 c10qb8 c10qb9 c10qb10 c10qb11 c10qb12 c10qb13 c10qb14 c10qb15 pch_b vdd vss alsrep_column
xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c11q0 c11q1 c11q2 c11q3 c11q4 c11q5 c11q6 c11q7 c11q8 c11q9 c11q10 c11q11 c11q12 c11q13 c11q14 c11q15 c11qb0 c11qb1 c11qb2 c11qb3 c11qb4 c11qb5 c11qb6 c11qb7 c11qb8 c11qb9 c11qb10 c11qb11 c11qb12 c11qb13 c11qb14 c11qb15 pch_b vdd vss alsrep_column
xcol12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c12q0 c12q1 c12q2 c12q3 c12q4 c12q5 c12q6 c12q7 c12q8 c12q9 c12q10 c12q11 c12q12 c12q13 c12q14 c12q15 c12qb0 c12qb1 c12qb2 c12qb3 c12qb4 c12qb5 c12qb6 c12qb7 c12qb8 c12qb9 c12qb10 c12qb11 c12qb12 c12qb13 c12qb14 c12qb15 pch_b vdd vss alsrep_column
xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c13q0 c13q1 c13q2 c13q3 c13q4 c13q5 c13q6 c13q7 c13q8 c13q9 c13q10 c13q11 c13q12 c13q13 c13q14 c13q15 c13qb0 c13qb1 c13qb2 c13qb3 c13qb4 c13qb5 c13qb6 c13qb7 c13qb8 c13qb9 c13qb10 c13qb11 c13qb12 c13qb13 c13qb14 c13qb15 pch_b vdd vss alsrep_column
xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c14q0 c14q1 c14q2 c14q3 c14q4 c14q5 c14q6 c14q7 c14q8 c14q9 c14q10 c14q11 c14q12 c14q13 c14q14 c14q15 c14qb0 c14qb1 c14qb2 c14qb3 c14qb4 c14qb5 c14qb6 c14qb7 c14qb8 c14qb9 c14qb10 c14qb11 c14qb12 c14qb13 c14qb14 c14qb15 pch_b vdd vss alsrep_column
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 c15q0 c15q1 c15q2 c15q3 c15q4 c15q5 c15q6 c15q7 c15q8 c15q9 c15q10 c15q11 c15q12 c15q13 c15q14 c15q15 c15qb0 c15qb1 c15qb2 c15qb3 c15qb4 c15qb5 c15qb6 c15qb7 c15qb8 c15qb9 c15qb10 c15qb11 c15qb12 c15qb13 c15qb14 c15qb15 pch_b vdd vss alsrep_column
xrep rbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rqb0 rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7 pch_b vdd vss alsrep_replica_column
xdummy_left vdd vss alsrep_dummy_column
xdummy_right vdd vss alsrep_dummy_column
* replica word lines, each with a scaled load
xload_on0 vss rwl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off0 vdd rwl0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_on1 vss rwl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off1 vdd rwl1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_on2 vss rwl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off2 vdd rwl2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_on3 vss rwl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off3 vdd rwl3 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_on4 vss rwl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off4 vdd rwl4 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_on5 vss rwl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off5 vdd rwl5 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_on6 vss rwl6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off6 vdd rwl6 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_on7 vss rwl7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off7 vdd rwl7 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends alsrep_array
