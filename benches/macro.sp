alsrep macro bench with the calibration controller in Icarus
.param period_ns=10 replica_start=1 cycles=88
.include ../spice/alsrep_core.spice

* the array starts at the inverse of the checkerboard that the plan writes first
.param pattern=0
.include preset.inc

* supplies, the bench's own io supply apart from the core's
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* run constants
vperiod period 0 {period_ns}
c_period period 0 1f

* clock through the bench buffers
vclk clk_source 0 pulse(0 {vdd} {period_ns*0.5e-9} 100p 100p {period_ns*0.5e-9-1e-10} {period_ns*1e-9})
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* macro
xcore clk addr0 addr1 addr2 addr3 we din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 wl_en code0 code1 code2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 flag
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 alsrep_core

* next stage on every output
xload_dout0 dout0 0 0 vio vio dout0_next sky130_fd_sc_hd__inv_1
c_dout0 dout0 0 10f
xload_dout1 dout1 0 0 vio vio dout1_next sky130_fd_sc_hd__inv_1
c_dout1 dout1 0 10f
xload_dout2 dout2 0 0 vio vio dout2_next sky130_fd_sc_hd__inv_1
c_dout2 dout2 0 10f
xload_dout3 dout3 0 0 vio vio dout3_next sky130_fd_sc_hd__inv_1
c_dout3 dout3 0 10f
xload_dout4 dout4 0 0 vio vio dout4_next sky130_fd_sc_hd__inv_1
c_dout4 dout4 0 10f
xload_dout5 dout5 0 0 vio vio dout5_next sky130_fd_sc_hd__inv_1
c_dout5 dout5 0 10f
xload_dout6 dout6 0 0 vio vio dout6_next sky130_fd_sc_hd__inv_1
c_dout6 dout6 0 10f
xload_dout7 dout7 0 0 vio vio dout7_next sky130_fd_sc_hd__inv_1
c_dout7 dout7 0 10f
xload_dout8 dout8 0 0 vio vio dout8_next sky130_fd_sc_hd__inv_1
c_dout8 dout8 0 10f
xload_dout9 dout9 0 0 vio vio dout9_next sky130_fd_sc_hd__inv_1
c_dout9 dout9 0 10f
xload_dout10 dout10 0 0 vio vio dout10_next sky130_fd_sc_hd__inv_1
c_dout10 dout10 0 10f
xload_dout11 dout11 0 0 vio vio dout11_next sky130_fd_sc_hd__inv_1
c_dout11 dout11 0 10f
xload_dout12 dout12 0 0 vio vio dout12_next sky130_fd_sc_hd__inv_1
c_dout12 dout12 0 10f
xload_dout13 dout13 0 0 vio vio dout13_next sky130_fd_sc_hd__inv_1
c_dout13 dout13 0 10f
xload_dout14 dout14 0 0 vio vio dout14_next sky130_fd_sc_hd__inv_1
c_dout14 dout14 0 10f
xload_dout15 dout15 0 0 vio vio dout15_next sky130_fd_sc_hd__inv_1
c_dout15 dout15 0 10f
xload_flag flag 0 0 vio vio flag_next sky130_fd_sc_hd__inv_1
c_flag flag 0 10f

* controller and stimulus in Icarus
asense [clk dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3
+ dout2 dout1 dout0 flag] [clk_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d
+ dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d flag_d] sense
acontrol [clk_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d
+ dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d flag_d] [rst_n_d ready_d fail_d
+ done_d code2_d code1_d code0_d addr3_d addr2_d addr1_d addr0_d we_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+ wl_en_d] controller
adrive [code2_d code1_d code0_d addr3_d addr2_d addr1_d addr0_d we_d din15_d din14_d din13_d din12_d
+ din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d wl_en_d]
+ [code2_drive code1_drive code0_drive addr3_drive addr2_drive addr1_drive addr0_drive we_drive
+ din15_drive din14_drive din13_drive din12_drive din11_drive din10_drive din9_drive din8_drive
+ din7_drive din6_drive din5_drive din4_drive din3_drive din2_drive din1_drive din0_drive
+ wl_en_drive] drive
astatus [rst_n_d ready_d fail_d done_d] [rst_n ready fail done] drive
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/macro_tb.vvp"] delay=200p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* request pins through the bench buffers
xbuf_code2 code2_drive 0 0 vio vio code2 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_drive 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuf_code0 code0_drive 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr3_drive 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr2_drive 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr1_drive 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr0 addr0_drive 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_we we_drive 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_din15 din15_drive 0 0 vio vio din15 sky130_fd_sc_hd__buf_2
xbuf_din14 din14_drive 0 0 vio vio din14 sky130_fd_sc_hd__buf_2
xbuf_din13 din13_drive 0 0 vio vio din13 sky130_fd_sc_hd__buf_2
xbuf_din12 din12_drive 0 0 vio vio din12 sky130_fd_sc_hd__buf_2
xbuf_din11 din11_drive 0 0 vio vio din11 sky130_fd_sc_hd__buf_2
xbuf_din10 din10_drive 0 0 vio vio din10 sky130_fd_sc_hd__buf_2
xbuf_din9 din9_drive 0 0 vio vio din9 sky130_fd_sc_hd__buf_2
xbuf_din8 din8_drive 0 0 vio vio din8 sky130_fd_sc_hd__buf_2
xbuf_din7 din7_drive 0 0 vio vio din7 sky130_fd_sc_hd__buf_2
xbuf_din6 din6_drive 0 0 vio vio din6 sky130_fd_sc_hd__buf_2
xbuf_din5 din5_drive 0 0 vio vio din5 sky130_fd_sc_hd__buf_2
xbuf_din4 din4_drive 0 0 vio vio din4 sky130_fd_sc_hd__buf_2
xbuf_din3 din3_drive 0 0 vio vio din3 sky130_fd_sc_hd__buf_2
xbuf_din2 din2_drive 0 0 vio vio din2 sky130_fd_sc_hd__buf_2
xbuf_din1 din1_drive 0 0 vio vio din1 sky130_fd_sc_hd__buf_2
xbuf_din0 din0_drive 0 0 vio vio din0 sky130_fd_sc_hd__buf_2
xbuf_wl_en wl_en_drive 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2

.save v(clk) v(vdd) i(vcore) v(period) v(rst_n) v(ready) v(fail) v(done)
.save v(addr0) v(addr1) v(addr2) v(addr3) v(we) v(wl_en) v(code0) v(code1) v(code2)
.save v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10)
+ v(din11) v(din12) v(din13) v(din14) v(din15)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(flag)
.save v(xcore.sae) v(xcore.rbl) v(xcore.rwl0)
.save v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6)
+ v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13)
+ v(xcore.wl14) v(xcore.wl15)
.save v(xcore.bl0) v(xcore.bl1) v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6)
+ v(xcore.bl7) v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13)
+ v(xcore.bl14) v(xcore.bl15)
.save v(xcore.blb0) v(xcore.blb1) v(xcore.blb2) v(xcore.blb3) v(xcore.blb4) v(xcore.blb5)
+ v(xcore.blb6) v(xcore.blb7) v(xcore.blb8) v(xcore.blb9) v(xcore.blb10) v(xcore.blb11)
+ v(xcore.blb12) v(xcore.blb13) v(xcore.blb14) v(xcore.blb15)
.save v(xcore.xarray.rq0) v(xcore.xarray.rq1) v(xcore.xarray.rq2)
+ v(xcore.xarray.rq3) v(xcore.xarray.rq4) v(xcore.xarray.rq5) v(xcore.xarray.rq6)
+ v(xcore.xarray.rq7)

* largest step 1 ns: trtol 1 under the bridges sets the steps at every edge, and the quiet
* parts of a cycle no longer run at 100 ps. reltol 1.25e-3 loosens the truncation test a
* quarter, since xtrtol takes whole numbers only and 2 moved SAE by 8 ps at ss_cold.
.options reltol=1.25e-3

* The stop time allows ready on the 20th edge after release. The run ends earlier, at the
* first point after done rises, which lies between every corner's half supply and the
* lowest supply. The raw file then ends just past the edge that closes the last read.
.tran 1n {cycles*period_ns*1e-9} uic

.control
stop when v(done) > 1.2
run
set filetype=binary
write macro.raw
rusage all
.endc
.end
