* typed by spice/make_array.py; edit the script, not this file
* sixteen column tiles and the replica column on the far side from the decoder
.subckt alsrep_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 pch_b vdd vss
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b vdd vss alsrep_column
xrep rbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 pch_b vdd vss alsrep_replica_column
* row word line wires
c_wl0 wl0 vss 9f
c_wl1 wl1 vss 9f
c_wl2 wl2 vss 9f
c_wl3 wl3 vss 9f
c_wl4 wl4 vss 9f
c_wl5 wl5 vss 9f
c_wl6 wl6 vss 9f
c_wl7 wl7 vss 9f
c_wl8 wl8 vss 9f
c_wl9 wl9 vss 9f
c_wl10 wl10 vss 9f
c_wl11 wl11 vss 9f
c_wl12 wl12 vss 9f
c_wl13 wl13 vss 9f
c_wl14 wl14 vss 9f
c_wl15 wl15 vss 9f
* replica word lines, each loaded as a row
c_rwl0 rwl0 vss 9f
xload_on0 vss rwl0 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xload_off0 vdd rwl0 vdd vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
c_rwl1 rwl1 vss 9f
xload_on1 vss rwl1 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xload_off1 vdd rwl1 vdd vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
c_rwl2 rwl2 vss 9f
xload_on2 vss rwl2 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xload_off2 vdd rwl2 vdd vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
c_rwl3 rwl3 vss 9f
xload_on3 vss rwl3 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xload_off3 vdd rwl3 vdd vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
c_rwl4 rwl4 vss 9f
xload_on4 vss rwl4 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xload_off4 vdd rwl4 vdd vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
c_rwl5 rwl5 vss 9f
xload_on5 vss rwl5 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xload_off5 vdd rwl5 vdd vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
c_rwl6 rwl6 vss 9f
xload_on6 vss rwl6 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xload_off6 vdd rwl6 vdd vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
c_rwl7 rwl7 vss 9f
xload_on7 vss rwl7 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xload_off7 vdd rwl7 vdd vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
.ends alsrep_array
