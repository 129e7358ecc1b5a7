alsrep column bench, calibration search and bitline split of the critical column
.param period_ns=10 code=7 stored=1
.param t_start=1n t_request={t_start+0.45n}

* supplies, the bench's own io supply apart from the core's
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* clock through the bench buffers. The first edge comes after 1 ns, because the operating
* point already holds a finished precharge.
vclk clk_source 0 pulse(0 {vdd} {t_start} 100p 100p {period_ns*0.5n-100p} {period_ns*1n})
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* requests, row 0 then row 15 in the search. The final runs set other rows by alter.
* the address passes one buffer less than the clock. It leaves 0.45 ns after the clock
* source, so it reaches the pins at least 0.3 ns after the clock at every corner.
vaddr0 addr0_source 0 pwl(0 0 {t_request} 0 {t_request+100p} {vdd})
vaddr1 addr1_source 0 pwl(0 0 {t_request} 0 {t_request+100p} {vdd})
vaddr2 addr2_source 0 pwl(0 0 {t_request} 0 {t_request+100p} {vdd})
vaddr3 addr3_source 0 pwl(0 0 {t_request} 0 {t_request+100p} {vdd})
vwe we_source 0 0
vwl_en wl_en_source 0 {vdd}
vdin din_source 0 0
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_source 0 {vdd*floor(code/4)}
xbuf_addr0 addr0_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr1_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr2_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr3_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_wl_en wl_en_source 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2
xbuf_din15 din_source 0 0 vio vio din15 sky130_fd_sc_hd__buf_2
xbuf_code0 code0_source 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_source 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_source 0 0 vio vio code2 sky130_fd_sc_hd__buf_2

* request latches
xlat_addr0 addr0 lat_open a_l0 vdd 0 alsrep_input_latch
xlat_addr1 addr1 lat_open a_l1 vdd 0 alsrep_input_latch
xlat_addr2 addr2 lat_open a_l2 vdd 0 alsrep_input_latch
xlat_addr3 addr3 lat_open a_l3 vdd 0 alsrep_input_latch
xlat_we we lat_open we_l vdd 0 alsrep_input_latch
xlat_wl_en wl_en lat_open wlen_l vdd 0 alsrep_input_latch
xlat_code0 code0 lat_open code_l0 vdd 0 alsrep_input_latch
xlat_code1 code1 lat_open code_l1 vdd 0 alsrep_input_latch
xlat_code2 code2 lat_open code_l2 vdd 0 alsrep_input_latch
xlat_din15 din15 lat_open din_l15 vdd 0 alsrep_input_latch
c_lat_open lat_open 0 15f

* timing and enables
xclock clk rwl0 we_l wlen_l wl_en sae lat_open pch_b pd_clk wl_en_eff wen oen arm vdd 0 alsrep_clock_gen
* wires between blocks, as alsrep_core estimates them
c_pd_clk pd_clk 0 15f
c_wl_en_eff wl_en_eff 0 15f
c_wen wen 0 20f
c_oen oen 0 15f
c_pa0 pa0 0 10f
c_pa1 pa1 0 10f
c_pa2 pa2 0 10f
c_pa3 pa3 0 10f
c_pb0 pb0 0 10f
c_pb1 pb1 0 10f
c_pb2 pb2 0 10f
c_pb3 pb3 0 10f
c_sae sae 0 20f
* pch_b: the array's extracted wire (27.3 fF) less the 1.6 fF inside each of the two
* extracted tiles, and the stretch to the clock generator
c_pch_b pch_b 0 29.1f

* write data latches of the 15 columns left out, on lat_open as in the core
xlat_din0 0 lat_open din_l0 vdd 0 alsrep_input_latch
xlat_din1 0 lat_open din_l1 vdd 0 alsrep_input_latch
xlat_din2 0 lat_open din_l2 vdd 0 alsrep_input_latch
xlat_din3 0 lat_open din_l3 vdd 0 alsrep_input_latch
xlat_din4 0 lat_open din_l4 vdd 0 alsrep_input_latch
xlat_din5 0 lat_open din_l5 vdd 0 alsrep_input_latch
xlat_din6 0 lat_open din_l6 vdd 0 alsrep_input_latch
xlat_din7 0 lat_open din_l7 vdd 0 alsrep_input_latch
xlat_din8 0 lat_open din_l8 vdd 0 alsrep_input_latch
xlat_din9 0 lat_open din_l9 vdd 0 alsrep_input_latch
xlat_din10 0 lat_open din_l10 vdd 0 alsrep_input_latch
xlat_din11 0 lat_open din_l11 vdd 0 alsrep_input_latch
xlat_din12 0 lat_open din_l12 vdd 0 alsrep_input_latch
xlat_din13 0 lat_open din_l13 vdd 0 alsrep_input_latch
xlat_din14 0 lat_open din_l14 vdd 0 alsrep_input_latch

* enable inputs of the 15 columns left out, at 1.4 fF per um of gate width (hd inv_1 pin)
c_wen_columns wen 0 22f
c_oen_columns oen 0 26f

* the 15 columns left out keep their precharge, the cells of rows 0, 8 and 15 and their
* sense amplifier on a bitline pair of their own, so pch_b, the word lines of the search
* and of row 8, and sae carry their real loads. 15 fF stands for the wire and the other
* 13 cells and write driver.
xpch0 bl0 blb0 pch_b vdd alsrep_precharge
c_bl0 bl0 0 15f
c_blb0 blb0 0 15f
xpch1 bl1 blb1 pch_b vdd alsrep_precharge
c_bl1 bl1 0 15f
c_blb1 blb1 0 15f
xpch2 bl2 blb2 pch_b vdd alsrep_precharge
c_bl2 bl2 0 15f
c_blb2 blb2 0 15f
xpch3 bl3 blb3 pch_b vdd alsrep_precharge
c_bl3 bl3 0 15f
c_blb3 blb3 0 15f
xpch4 bl4 blb4 pch_b vdd alsrep_precharge
c_bl4 bl4 0 15f
c_blb4 blb4 0 15f
xpch5 bl5 blb5 pch_b vdd alsrep_precharge
c_bl5 bl5 0 15f
c_blb5 blb5 0 15f
xpch6 bl6 blb6 pch_b vdd alsrep_precharge
c_bl6 bl6 0 15f
c_blb6 blb6 0 15f
xpch7 bl7 blb7 pch_b vdd alsrep_precharge
c_bl7 bl7 0 15f
c_blb7 blb7 0 15f
xpch8 bl8 blb8 pch_b vdd alsrep_precharge
c_bl8 bl8 0 15f
c_blb8 blb8 0 15f
xpch9 bl9 blb9 pch_b vdd alsrep_precharge
c_bl9 bl9 0 15f
c_blb9 blb9 0 15f
xpch10 bl10 blb10 pch_b vdd alsrep_precharge
c_bl10 bl10 0 15f
c_blb10 blb10 0 15f
xpch11 bl11 blb11 pch_b vdd alsrep_precharge
c_bl11 bl11 0 15f
c_blb11 blb11 0 15f
xpch12 bl12 blb12 pch_b vdd alsrep_precharge
c_bl12 bl12 0 15f
c_blb12 blb12 0 15f
xpch13 bl13 blb13 pch_b vdd alsrep_precharge
c_bl13 bl13 0 15f
c_blb13 blb13 0 15f
xpch14 bl14 blb14 pch_b vdd alsrep_precharge
c_bl14 bl14 0 15f
c_blb14 blb14 0 15f
xcell0_0 bl0 blb0 wl0 q0_0 qb0_0 vdd 0 alsrep_bitcell
xcell0_8 bl0 blb0 wl8 q0_8 qb0_8 vdd 0 alsrep_bitcell
xcell0_15 bl0 blb0 wl15 q0_15 qb0_15 vdd 0 alsrep_bitcell
xcell1_0 bl1 blb1 wl0 q1_0 qb1_0 vdd 0 alsrep_bitcell
xcell1_8 bl1 blb1 wl8 q1_8 qb1_8 vdd 0 alsrep_bitcell
xcell1_15 bl1 blb1 wl15 q1_15 qb1_15 vdd 0 alsrep_bitcell
xcell2_0 bl2 blb2 wl0 q2_0 qb2_0 vdd 0 alsrep_bitcell
xcell2_8 bl2 blb2 wl8 q2_8 qb2_8 vdd 0 alsrep_bitcell
xcell2_15 bl2 blb2 wl15 q2_15 qb2_15 vdd 0 alsrep_bitcell
xcell3_0 bl3 blb3 wl0 q3_0 qb3_0 vdd 0 alsrep_bitcell
xcell3_8 bl3 blb3 wl8 q3_8 qb3_8 vdd 0 alsrep_bitcell
xcell3_15 bl3 blb3 wl15 q3_15 qb3_15 vdd 0 alsrep_bitcell
xcell4_0 bl4 blb4 wl0 q4_0 qb4_0 vdd 0 alsrep_bitcell
xcell4_8 bl4 blb4 wl8 q4_8 qb4_8 vdd 0 alsrep_bitcell
xcell4_15 bl4 blb4 wl15 q4_15 qb4_15 vdd 0 alsrep_bitcell
xcell5_0 bl5 blb5 wl0 q5_0 qb5_0 vdd 0 alsrep_bitcell
xcell5_8 bl5 blb5 wl8 q5_8 qb5_8 vdd 0 alsrep_bitcell
xcell5_15 bl5 blb5 wl15 q5_15 qb5_15 vdd 0 alsrep_bitcell
xcell6_0 bl6 blb6 wl0 q6_0 qb6_0 vdd 0 alsrep_bitcell
xcell6_8 bl6 blb6 wl8 q6_8 qb6_8 vdd 0 alsrep_bitcell
xcell6_15 bl6 blb6 wl15 q6_15 qb6_15 vdd 0 alsrep_bitcell
xcell7_0 bl7 blb7 wl0 q7_0 qb7_0 vdd 0 alsrep_bitcell
xcell7_8 bl7 blb7 wl8 q7_8 qb7_8 vdd 0 alsrep_bitcell
xcell7_15 bl7 blb7 wl15 q7_15 qb7_15 vdd 0 alsrep_bitcell
xcell8_0 bl8 blb8 wl0 q8_0 qb8_0 vdd 0 alsrep_bitcell
xcell8_8 bl8 blb8 wl8 q8_8 qb8_8 vdd 0 alsrep_bitcell
xcell8_15 bl8 blb8 wl15 q8_15 qb8_15 vdd 0 alsrep_bitcell
xcell9_0 bl9 blb9 wl0 q9_0 qb9_0 vdd 0 alsrep_bitcell
xcell9_8 bl9 blb9 wl8 q9_8 qb9_8 vdd 0 alsrep_bitcell
xcell9_15 bl9 blb9 wl15 q9_15 qb9_15 vdd 0 alsrep_bitcell
xcell10_0 bl10 blb10 wl0 q10_0 qb10_0 vdd 0 alsrep_bitcell
xcell10_8 bl10 blb10 wl8 q10_8 qb10_8 vdd 0 alsrep_bitcell
xcell10_15 bl10 blb10 wl15 q10_15 qb10_15 vdd 0 alsrep_bitcell
xcell11_0 bl11 blb11 wl0 q11_0 qb11_0 vdd 0 alsrep_bitcell
xcell11_8 bl11 blb11 wl8 q11_8 qb11_8 vdd 0 alsrep_bitcell
xcell11_15 bl11 blb11 wl15 q11_15 qb11_15 vdd 0 alsrep_bitcell
xcell12_0 bl12 blb12 wl0 q12_0 qb12_0 vdd 0 alsrep_bitcell
xcell12_8 bl12 blb12 wl8 q12_8 qb12_8 vdd 0 alsrep_bitcell
xcell12_15 bl12 blb12 wl15 q12_15 qb12_15 vdd 0 alsrep_bitcell
xcell13_0 bl13 blb13 wl0 q13_0 qb13_0 vdd 0 alsrep_bitcell
xcell13_8 bl13 blb13 wl8 q13_8 qb13_8 vdd 0 alsrep_bitcell
xcell13_15 bl13 blb13 wl15 q13_15 qb13_15 vdd 0 alsrep_bitcell
xcell14_0 bl14 blb14 wl0 q14_0 qb14_0 vdd 0 alsrep_bitcell
xcell14_8 bl14 blb14 wl8 q14_8 qb14_8 vdd 0 alsrep_bitcell
xcell14_15 bl14 blb14 wl15 q14_15 qb14_15 vdd 0 alsrep_bitcell

* row decoder
xpredecode pd_clk a_l0 a_l1 a_l2 a_l3 pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd 0 alsrep_predecode
xrow0 pa0 pb0 wl_en_eff wl0 vdd 0 alsrep_wordline_driver
xrow1 pa1 pb0 wl_en_eff wl1 vdd 0 alsrep_wordline_driver
xrow2 pa2 pb0 wl_en_eff wl2 vdd 0 alsrep_wordline_driver
xrow3 pa3 pb0 wl_en_eff wl3 vdd 0 alsrep_wordline_driver
xrow4 pa0 pb1 wl_en_eff wl4 vdd 0 alsrep_wordline_driver
xrow5 pa1 pb1 wl_en_eff wl5 vdd 0 alsrep_wordline_driver
xrow6 pa2 pb1 wl_en_eff wl6 vdd 0 alsrep_wordline_driver
xrow7 pa3 pb1 wl_en_eff wl7 vdd 0 alsrep_wordline_driver
xrow8 pa0 pb2 wl_en_eff wl8 vdd 0 alsrep_wordline_driver
xrow9 pa1 pb2 wl_en_eff wl9 vdd 0 alsrep_wordline_driver
xrow10 pa2 pb2 wl_en_eff wl10 vdd 0 alsrep_wordline_driver
xrow11 pa3 pb2 wl_en_eff wl11 vdd 0 alsrep_wordline_driver
xrow12 pa0 pb3 wl_en_eff wl12 vdd 0 alsrep_wordline_driver
xrow13 pa1 pb3 wl_en_eff wl13 vdd 0 alsrep_wordline_driver
xrow14 pa2 pb3 wl_en_eff wl14 vdd 0 alsrep_wordline_driver
xrow15 pa3 pb3 wl_en_eff wl15 vdd 0 alsrep_wordline_driver

* replica timing
xreplica_select pd_clk code_l0 code_l1 code_l2 wl_en_eff rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 vdd 0 alsrep_replica_select
xdummy wen rbl vdd 0 alsrep_dummy_driver
xbuffer rbl sae vdd 0 alsrep_replica_buffer

* critical column 15, at the far end of the word lines, so its cells open last. Its tile
* and the replica column are simulated from their own extractions.
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ c15q0 c15q1 c15q2 c15q3 c15q4 c15q5 c15q6 c15q7 c15q8 c15q9 c15q10 c15q11 c15q12 c15q13 c15q14 c15q15 c15qb0 c15qb1 c15qb2 c15qb3 c15qb4 c15qb5 c15qb6 c15qb7 c15qb8 c15qb9 c15qb10 c15qb11 c15qb12 c15qb13 c15qb14 c15qb15
+ pch_b vdd 0 alsrep_column
xwrite15 din_l15 wen bl15 blb15 vdd 0 alsrep_write_driver
xsense15 bl15 blb15 sae sa15 sab15 vdd 0 alsrep_sense_amp
xout15 sa15 sab15 oen dout15 vdd 0 alsrep_output_latch
xload_dout15 dout15 0 0 vio vio dout15_next sky130_fd_sc_hd__inv_1
c_dout15 dout15 0 10f

* row word line wires: the array's extracted 27.1 fF less the 1.66 fF inside the column tile
c_wl0 wl0 0 25.5f
c_wl1 wl1 0 25.5f
c_wl2 wl2 0 25.5f
c_wl3 wl3 0 25.5f
c_wl4 wl4 0 25.5f
c_wl5 wl5 0 25.5f
c_wl6 wl6 0 25.5f
c_wl7 wl7 0 25.5f
c_wl8 wl8 0 25.5f
c_wl9 wl9 0 25.5f
c_wl10 wl10 0 25.5f
c_wl11 wl11 0 25.5f
c_wl12 wl12 0 25.5f
c_wl13 wl13 0 25.5f
c_wl14 wl14 0 25.5f
c_wl15 wl15 0 25.5f

* replica column and its word line loads. A replica word line carries 3.6 fF of wire in
* the array's extraction, 1.6 fF of it inside the replica column tile. The couplings
* between the replica word lines outside the tile are named capacitors, because the
* lines rise together and a capacitor to ground in their place slows rwl0 by 5 ps.
xrep rbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rqb0 rqb1 rqb2 rqb3 rqb4 rqb5 rqb6 rqb7
+ pch_b vdd 0 alsrep_replica_column
c_rwl0 rwl0 0 1.5f
xload_on0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off0 vdd rwl0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
c_rwl1 rwl1 0 1.4f
xload_on1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off1 vdd rwl1 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
c_rwl2 rwl2 0 1.4f
xload_on2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off2 vdd rwl2 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
c_rwl3 rwl3 0 1.4f
xload_on3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off3 vdd rwl3 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
c_rwl4 rwl4 0 1.4f
xload_on4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off4 vdd rwl4 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
c_rwl5 rwl5 0 1.4f
xload_on5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off5 vdd rwl5 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
c_rwl6 rwl6 0 1.4f
xload_on6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off6 vdd rwl6 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
c_rwl7 rwl7 0 1.5f
xload_on7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_off7 vdd rwl7 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
c_rwl0_rwl1 rwl0 rwl1 0.45f
c_rwl1_rwl2 rwl1 rwl2 0.1f
c_rwl2_rwl3 rwl2 rwl3 0.45f
c_rwl3_rwl4 rwl3 rwl4 0.1f
c_rwl4_rwl5 rwl4 rwl5 0.45f
c_rwl5_rwl6 rwl5 rwl6 0.1f
c_rwl6_rwl7 rwl6 rwl7 0.45f

* the other 15 amplifiers on sae
xsense0 bl0 blb0 sae sa0 sab0 vdd 0 alsrep_sense_amp
xsense1 bl1 blb1 sae sa1 sab1 vdd 0 alsrep_sense_amp
xsense2 bl2 blb2 sae sa2 sab2 vdd 0 alsrep_sense_amp
xsense3 bl3 blb3 sae sa3 sab3 vdd 0 alsrep_sense_amp
xsense4 bl4 blb4 sae sa4 sab4 vdd 0 alsrep_sense_amp
xsense5 bl5 blb5 sae sa5 sab5 vdd 0 alsrep_sense_amp
xsense6 bl6 blb6 sae sa6 sab6 vdd 0 alsrep_sense_amp
xsense7 bl7 blb7 sae sa7 sab7 vdd 0 alsrep_sense_amp
xsense8 bl8 blb8 sae sa8 sab8 vdd 0 alsrep_sense_amp
xsense9 bl9 blb9 sae sa9 sab9 vdd 0 alsrep_sense_amp
xsense10 bl10 blb10 sae sa10 sab10 vdd 0 alsrep_sense_amp
xsense11 bl11 blb11 sae sa11 sab11 vdd 0 alsrep_sense_amp
xsense12 bl12 blb12 sae sa12 sab12 vdd 0 alsrep_sense_amp
xsense13 bl13 blb13 sae sa13 sab13 vdd 0 alsrep_sense_amp
xsense14 bl14 blb14 sae sa14 sab14 vdd 0 alsrep_sense_amp

* couplings between tiles, from the array's extraction. Each tile alone puts this
* fringe on vss instead, so the bitlines carry it twice (0.25 fF on about 14 fF).
c_bl15_blb14 bl15 blb14 0.253f
c_blb15_rbl blb15 rbl 0.253f

* error flag
xerror sae clk arm flag vdd 0 alsrep_error_gate
xload_flag flag 0 0 vio vio flag_next sky130_fd_sc_hd__inv_1
c_flag flag 0 10f

* storage as the search leaves it in rows 0 and 15 (0x5555 and 0xAAAA), row 8 holding
* stored and row 12 its inverse in column 15. The other rows of column 15 hold the macro's
* pattern, 0xAAAA in even rows for stored 1, and every replica cell holds 0. Presets stand
* in for the writes, which would double the cycles of each run.
.ic v(c15q0)=0 v(c15qb0)={vdd}
.ic v(c15q1)={vdd*(1-stored)} v(c15qb1)={vdd*stored}
.ic v(c15q2)={vdd*stored} v(c15qb2)={vdd*(1-stored)}
.ic v(c15q3)={vdd*(1-stored)} v(c15qb3)={vdd*stored}
.ic v(c15q4)={vdd*stored} v(c15qb4)={vdd*(1-stored)}
.ic v(c15q5)={vdd*(1-stored)} v(c15qb5)={vdd*stored}
.ic v(c15q6)={vdd*stored} v(c15qb6)={vdd*(1-stored)}
.ic v(c15q7)={vdd*(1-stored)} v(c15qb7)={vdd*stored}
.ic v(c15q8)={vdd*stored} v(c15qb8)={vdd*(1-stored)}
.ic v(c15q9)={vdd*(1-stored)} v(c15qb9)={vdd*stored}
.ic v(c15q10)={vdd*stored} v(c15qb10)={vdd*(1-stored)}
.ic v(c15q11)={vdd*(1-stored)} v(c15qb11)={vdd*stored}
.ic v(c15q12)={vdd*(1-stored)} v(c15qb12)={vdd*stored}
.ic v(c15q13)={vdd*(1-stored)} v(c15qb13)={vdd*stored}
.ic v(c15q14)={vdd*stored} v(c15qb14)={vdd*(1-stored)}
.ic v(c15q15)={vdd} v(c15qb15)=0
.ic v(rq0)=0 v(rqb0)={vdd} v(rq1)=0 v(rqb1)={vdd} v(rq2)=0 v(rqb2)={vdd}
.ic v(rq3)=0 v(rqb3)={vdd} v(rq4)=0 v(rqb4)={vdd} v(rq5)=0 v(rqb5)={vdd}
.ic v(rq6)=0 v(rqb6)={vdd} v(rq7)=0 v(rqb7)={vdd}
* the other columns hold the same words, so column 14 holds the inverse of column 15
.ic v(q0_0)={vdd} v(qb0_0)={0} v(q0_8)={vdd*(1-stored)} v(qb0_8)={vdd*stored} v(q0_15)={0} v(qb0_15)={vdd}
.ic v(q1_0)={0} v(qb1_0)={vdd} v(q1_8)={vdd*stored} v(qb1_8)={vdd*(1-stored)} v(q1_15)={vdd} v(qb1_15)={0}
.ic v(q2_0)={vdd} v(qb2_0)={0} v(q2_8)={vdd*(1-stored)} v(qb2_8)={vdd*stored} v(q2_15)={0} v(qb2_15)={vdd}
.ic v(q3_0)={0} v(qb3_0)={vdd} v(q3_8)={vdd*stored} v(qb3_8)={vdd*(1-stored)} v(q3_15)={vdd} v(qb3_15)={0}
.ic v(q4_0)={vdd} v(qb4_0)={0} v(q4_8)={vdd*(1-stored)} v(qb4_8)={vdd*stored} v(q4_15)={0} v(qb4_15)={vdd}
.ic v(q5_0)={0} v(qb5_0)={vdd} v(q5_8)={vdd*stored} v(qb5_8)={vdd*(1-stored)} v(q5_15)={vdd} v(qb5_15)={0}
.ic v(q6_0)={vdd} v(qb6_0)={0} v(q6_8)={vdd*(1-stored)} v(qb6_8)={vdd*stored} v(q6_15)={0} v(qb6_15)={vdd}
.ic v(q7_0)={0} v(qb7_0)={vdd} v(q7_8)={vdd*stored} v(qb7_8)={vdd*(1-stored)} v(q7_15)={vdd} v(qb7_15)={0}
.ic v(q8_0)={vdd} v(qb8_0)={0} v(q8_8)={vdd*(1-stored)} v(qb8_8)={vdd*stored} v(q8_15)={0} v(qb8_15)={vdd}
.ic v(q9_0)={0} v(qb9_0)={vdd} v(q9_8)={vdd*stored} v(qb9_8)={vdd*(1-stored)} v(q9_15)={vdd} v(qb9_15)={0}
.ic v(q10_0)={vdd} v(qb10_0)={0} v(q10_8)={vdd*(1-stored)} v(qb10_8)={vdd*stored} v(q10_15)={0} v(qb10_15)={vdd}
.ic v(q11_0)={0} v(qb11_0)={vdd} v(q11_8)={vdd*stored} v(qb11_8)={vdd*(1-stored)} v(q11_15)={vdd} v(qb11_15)={0}
.ic v(q12_0)={vdd} v(qb12_0)={0} v(q12_8)={vdd*(1-stored)} v(qb12_8)={vdd*stored} v(q12_15)={0} v(qb12_15)={vdd}
.ic v(q13_0)={0} v(qb13_0)={vdd} v(q13_8)={vdd*stored} v(qb13_8)={vdd*(1-stored)} v(q13_15)={vdd} v(qb13_15)={0}
.ic v(q14_0)={vdd} v(qb14_0)={0} v(q14_8)={vdd*(1-stored)} v(qb14_8)={vdd*stored} v(q14_15)={0} v(qb14_15)={vdd}
* dout starts opposite to the first read, so each read must move it
.ic v(dout15)={vdd*stored}

.save v(clk) v(vdd) v(sae) v(bl15) v(blb15) v(dout15)

* trtol 1 and a 100 ps step, as the macro bench runs under its bridges. The quiet parts of a
* cycle then take few points, where a 20 ps step at the default trtol took 887 points a run.
.options trtol=1
.tran 100p {t_start+1.5*period_ns*1n+1n}

.control
let code_now = 7
let stored_now = 1
let searching = 1
let calibrated = 0
let failed = 0
let finals = 0
let split_worst = 1e9
let sae_worst = -1
let trials = 0
let final_stop = 0
let t_request = 1.45e-9
let t_moved = t_request + 100e-12

* search down from eight cells, then read row 8 in both polarities at the calibrated code
while finals lt 2
  * the first trial runs the deck as parsed. A new code is set by alter, and only the second
  * polarity, whose storage is in .ic, needs a reset, because a reset parses the deck again.
  if trials gt 0
    if stored_now eq 1
      let bit0 = supply*(code_now - 2*floor(code_now/2))
      let bit1 = supply*(floor(code_now/2) - 2*floor(code_now/4))
      let bit2 = supply*floor(code_now/4)
      alter vcode0 dc = $&bit0
      alter vcode1 dc = $&bit1
      alter vcode2 dc = $&bit2
    else
      alterparam code=$&code_now
      alterparam stored=$&stored_now
      reset
    end
  end

  * A final run reads row 0 before row 8 holding 1, or row 12 before row 8 holding 0, so
  * the first read leaves low the bitline that stays high in the second. Both first rows
  * share pa0 with row 8, which charges the stack node of row 8's NAND as the macro's
  * reads of rows 0 and 4 do; left floating from the operating point, it let wl8 rise 5 ps
  * early.
  if searching eq 0
    let before = supply*(1 - stored_now)
    alter @vaddr0[pwl] = [ 0 0 1 0 ]
    alter @vaddr1[pwl] = [ 0 0 1 0 ]
    alter @vaddr2[pwl] = [ 0 $&before $&t_request $&before $&t_moved 0 ]
    alter @vaddr3[pwl] = [ 0 $&before $&t_request $&before $&t_moved $&supply ]
  end

  * the final runs stop 3 ns after the second rising edge, before the falling edge
  if searching
    run
  else
    tran 100p $&final_stop
  end
  let trials = trials + 1

  let half = 0.5*v(vdd)[0]
  let supply = v(vdd)[0]
  let stop = time[length(time)-1]
  meas tran rise2 when v(clk)=$&half rise=2
  meas tran sae_start2 find v(sae) at=$&rise2
  meas tran sae_after2 max v(sae) from=$&rise2 to=$&stop

  if searching
    meas tran rise1 when v(clk)=$&half rise=1
    meas tran fall1 when v(clk)=$&half fall=1
    meas tran fall2 when v(clk)=$&half fall=2
    meas tran sae_start1 find v(sae) at=$&rise1
    meas tran sae_peak1 max v(sae) from=$&rise1 to=$&fall1
    meas tran sae_peak2 max v(sae) from=$&rise2 to=$&fall2
    let sample1 = fall1 + 0.3e-9
    let sample2 = fall2 + 0.3e-9
    meas tran dout1 find v(dout15) at=$&sample1
    meas tran dout2 find v(dout15) at=$&sample2

    let fired1 = (sae_start1 lt half) and (sae_peak1 gt half)
    let fired2 = (sae_start2 lt half) and (sae_peak2 gt half)
    let right = (dout1 lt half) and (dout2 gt half)
    let final_stop = rise2 + 3e-9
    if final_stop gt fall2
      let final_stop = fall2
    end

    if fired1 and fired2 and right
      let searching = 0
      if code_now gt 0
        let code_now = code_now - 1
      end
      let calibrated = code_now
    else
      if code_now gt 0
        let code_now = code_now - 1
      else
        let searching = 0
        let failed = 1
      end
    end
  else
    * a final run ends before the falling edge, so sae must have fired by its end
    let fired2 = (sae_start2 lt half) and (sae_after2 gt half)
    if fired2
      meas tran sense when v(sae)=$&half rise=1 td=$&rise2
      meas tran bl_sense find v(bl15) at=$&sense
      meas tran blb_sense find v(blb15) at=$&sense
      let split_now = 1e3*abs(bl_sense - blb_sense)
      let sae_now = 1e9*(sense - rise2)
      if split_now lt split_worst
        let split_worst = split_now
      end
      if sae_now gt sae_worst
        let sae_worst = sae_now
      end
      if stored_now eq 1
        echo "split_one_mv = $&split_now"
        echo "sae_one_ns = $&sae_now"
      else
        echo "split_zero_mv = $&split_now"
        echo "sae_zero_ns = $&sae_now"
      end
    else
      let failed = 1
    end
    let finals = finals + 1
    let stored_now = 0
  end
end

* no passing code, or a late sae at the calibrated code, reads as no split
if failed
  let split_worst = 0
end
echo "split_mv = $&split_worst"
if sae_worst lt 0
  echo "sae_ns = nan"
else
  echo "sae_ns = $&sae_worst"
end
echo "code = $&calibrated"
echo "fail = $&failed"
rusage totalcputime
.endc
.end
