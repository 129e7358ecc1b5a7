alsrep wordline enable bench, blocked writes and wl_en edges around the falling clock edge
.param pattern=0 replica_start=1
.include ../spice/alsrep_core.spice
.include preset.inc

* supplies, the bench's own io supply apart from the core's
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* clock, requests and wl_en, typed by benches/make_wlen.py from its plan. Requests change
* 0.3 ns after each rising edge, and wl_en while clk is low, except in the cut write.
.include wlen_plan.inc
xclk clk_source 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* request pins through the bench buffers, as the clock
xbuf_addr0 addr0_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr1_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr2_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr3_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_wl_en wl_en_source 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2
xbuf_din0 din_even_source 0 0 vio vio din0 sky130_fd_sc_hd__buf_2
xbuf_din1 din_odd_source 0 0 vio vio din1 sky130_fd_sc_hd__buf_2
xbuf_din2 din_even_source 0 0 vio vio din2 sky130_fd_sc_hd__buf_2
xbuf_din3 din_odd_source 0 0 vio vio din3 sky130_fd_sc_hd__buf_2
xbuf_din4 din_even_source 0 0 vio vio din4 sky130_fd_sc_hd__buf_2
xbuf_din5 din_odd_source 0 0 vio vio din5 sky130_fd_sc_hd__buf_2
xbuf_din6 din_even_source 0 0 vio vio din6 sky130_fd_sc_hd__buf_2
xbuf_din7 din_odd_source 0 0 vio vio din7 sky130_fd_sc_hd__buf_2
xbuf_din8 din_even_source 0 0 vio vio din8 sky130_fd_sc_hd__buf_2
xbuf_din9 din_odd_source 0 0 vio vio din9 sky130_fd_sc_hd__buf_2
xbuf_din10 din_even_source 0 0 vio vio din10 sky130_fd_sc_hd__buf_2
xbuf_din11 din_odd_source 0 0 vio vio din11 sky130_fd_sc_hd__buf_2
xbuf_din12 din_even_source 0 0 vio vio din12 sky130_fd_sc_hd__buf_2
xbuf_din13 din_odd_source 0 0 vio vio din13 sky130_fd_sc_hd__buf_2
xbuf_din14 din_even_source 0 0 vio vio din14 sky130_fd_sc_hd__buf_2
xbuf_din15 din_odd_source 0 0 vio vio din15 sky130_fd_sc_hd__buf_2
* code tied at 7, so every access raises rwl0 to rwl7 unless wl_en blocks it
xbuf_code0 vio 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuf_code1 vio 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuf_code2 vio 0 0 vio vio code2 sky130_fd_sc_hd__buf_2

* core
xcore clk addr0 addr1 addr2 addr3 we din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 wl_en code0 code1 code2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 flag
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 alsrep_core

* next stage on every output
xload_dout0 dout0 0 0 vio vio dout0_next sky130_fd_sc_hd__inv_1
xload_dout1 dout1 0 0 vio vio dout1_next sky130_fd_sc_hd__inv_1
xload_dout2 dout2 0 0 vio vio dout2_next sky130_fd_sc_hd__inv_1
xload_dout3 dout3 0 0 vio vio dout3_next sky130_fd_sc_hd__inv_1
xload_dout4 dout4 0 0 vio vio dout4_next sky130_fd_sc_hd__inv_1
xload_dout5 dout5 0 0 vio vio dout5_next sky130_fd_sc_hd__inv_1
xload_dout6 dout6 0 0 vio vio dout6_next sky130_fd_sc_hd__inv_1
xload_dout7 dout7 0 0 vio vio dout7_next sky130_fd_sc_hd__inv_1
xload_dout8 dout8 0 0 vio vio dout8_next sky130_fd_sc_hd__inv_1
xload_dout9 dout9 0 0 vio vio dout9_next sky130_fd_sc_hd__inv_1
xload_dout10 dout10 0 0 vio vio dout10_next sky130_fd_sc_hd__inv_1
xload_dout11 dout11 0 0 vio vio dout11_next sky130_fd_sc_hd__inv_1
xload_dout12 dout12 0 0 vio vio dout12_next sky130_fd_sc_hd__inv_1
xload_dout13 dout13 0 0 vio vio dout13_next sky130_fd_sc_hd__inv_1
xload_dout14 dout14 0 0 vio vio dout14_next sky130_fd_sc_hd__inv_1
xload_dout15 dout15 0 0 vio vio dout15_next sky130_fd_sc_hd__inv_1
xload_flag flag 0 0 vio vio flag_next sky130_fd_sc_hd__inv_1
c_dout0 dout0 0 10f
c_dout1 dout1 0 10f
c_dout2 dout2 0 10f
c_dout3 dout3 0 10f
c_dout4 dout4 0 10f
c_dout5 dout5 0 10f
c_dout6 dout6 0 10f
c_dout7 dout7 0 10f
c_dout8 dout8 0 10f
c_dout9 dout9 0 10f
c_dout10 dout10 0 10f
c_dout11 dout11 0 10f
c_dout12 dout12 0 10f
c_dout13 dout13 0 10f
c_dout14 dout14 0 10f
c_dout15 dout15 0 10f
c_flag flag 0 10f

.include wlen_save.inc
.save v(xcore.rwl0) v(xcore.rwl1) v(xcore.rwl2) v(xcore.rwl3) v(xcore.rwl4) v(xcore.rwl5)
+ v(xcore.rwl6) v(xcore.rwl7)
* largest step 500 ps: half of the points at 100 ps were quiet steps at that limit, and
* the highest wordline in a blocked access moves by under 0.01% of the supply
.tran 500p {stop_ns*1n} uic

.control
run
set filetype=binary
write wlen.raw
rusage totalcputime
.endc
.end
