alsrep read bench, two reads at a code set by the run
.param pattern=0 period_ns=10 replica_start=0 code=6
.include ../spice/alsrep_core.spice
.include preset.inc

* supplies, the bench's own io supply apart from the core's
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* clock rises at 5.05 ns + k periods
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {period_ns*0.5e-9-1e-10} {period_ns*1e-9})
xclk clk_source 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* reads of rows 0, 15 and 0; the array holds the inverse of the pattern, so every dout bit
* changes in the second and third reads. The address moves 0.3 ns after each rising edge.
.param t1=5.35n t2={t1+period_ns*1n} edge=100p
vaddr addr_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
xbuf_addr0 addr_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_we 0 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_wl_en vio 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2

* code, one source a bit
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_source 0 {vdd*floor(code/4)}
xbuf_code0 code0_source 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_source 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_source 0 0 vio vio code2 sky130_fd_sc_hd__buf_2

* core, write data held low
xcore clk addr0 addr1 addr2 addr3 we 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 wl_en code0 code1 code2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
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

.save v(clk) v(vdd) v(addr0) v(addr1) v(addr2) v(addr3) v(we) v(wl_en) v(code0) v(code1) v(code2)
.save v(xcore.sae) v(xcore.rbl) v(xcore.rwl0) v(xcore.wl0) v(xcore.wl15)
.save v(xcore.bl0) v(xcore.bl1) v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6)
+ v(xcore.bl7) v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13)
+ v(xcore.bl14) v(xcore.bl15)
.save v(xcore.blb0) v(xcore.blb1) v(xcore.blb2) v(xcore.blb3) v(xcore.blb4) v(xcore.blb5)
+ v(xcore.blb6) v(xcore.blb7) v(xcore.blb8) v(xcore.blb9) v(xcore.blb10) v(xcore.blb11)
+ v(xcore.blb12) v(xcore.blb13) v(xcore.blb14) v(xcore.blb15)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.save v(xcore.pch_b) v(xcore.oen)
.save v(xcore.sa0) v(xcore.sab0) v(xcore.sa1) v(xcore.sab1) v(xcore.sa2) v(xcore.sab2) v(xcore.sa3) v(xcore.sab3) v(xcore.sa4) v(xcore.sab4) v(xcore.sa5) v(xcore.sab5) v(xcore.sa6) v(xcore.sab6) v(xcore.sa7) v(xcore.sab7)
.save v(xcore.sa8) v(xcore.sab8) v(xcore.sa9) v(xcore.sab9) v(xcore.sa10) v(xcore.sab10) v(xcore.sa11) v(xcore.sab11) v(xcore.sa12) v(xcore.sab12) v(xcore.sa13) v(xcore.sab13) v(xcore.sa14) v(xcore.sab14) v(xcore.sa15) v(xcore.sab15)
.save v(xcore.xout0.setb) v(xcore.xout0.reset) v(xcore.xout1.setb) v(xcore.xout1.reset) v(xcore.xout2.setb) v(xcore.xout2.reset) v(xcore.xout3.setb) v(xcore.xout3.reset) v(xcore.xout4.setb) v(xcore.xout4.reset) v(xcore.xout5.setb) v(xcore.xout5.reset) v(xcore.xout6.setb) v(xcore.xout6.reset) v(xcore.xout7.setb) v(xcore.xout7.reset)
.save v(xcore.xout8.setb) v(xcore.xout8.reset) v(xcore.xout9.setb) v(xcore.xout9.reset) v(xcore.xout10.setb) v(xcore.xout10.reset) v(xcore.xout11.setb) v(xcore.xout11.reset) v(xcore.xout12.setb) v(xcore.xout12.reset) v(xcore.xout13.setb) v(xcore.xout13.reset) v(xcore.xout14.setb) v(xcore.xout14.reset) v(xcore.xout15.setb) v(xcore.xout15.reset)

* the deck has no co-simulation, so a 20 ps step is needed across the clock edges
.tran 20p {3*period_ns*1n+5n} uic

.control
run
set filetype=binary
write read.raw
rusage totalcputime
.endc
.end
