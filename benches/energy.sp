alsrep read energy by block group, core alone with code tied
.param pattern=0 period_ns=10
* no write precedes the reads, so the switched replica cells start at 0, as the search's
* writes leave them
.param replica_start=0
.include ../spice/alsrep_core.spice
.include preset.inc

* core supply, the bench's own io supply apart from it
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* each block group of the core fed through its own zero-volt source, which reads its current
varray vdd vdd_array 0
vreplica vdd vdd_replica 0
vdecoder vdd vdd_decoder 0
vclock vdd vdd_clock 0
vinput vdd vdd_input 0
vsense vdd vdd_sense 0
voutput vdd vdd_output 0
vwrite vdd vdd_write 0
verror vdd vdd_error 0

* clock through the bench buffers, rising at 5 ns + k periods
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {period_ns*0.5e-9-1e-10} {period_ns*1e-9})
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* cycle 0 idle, then reads of rows 1 to 6, each request 0.35 ns after the clock source
.param t1=5.35n t2={t1+period_ns*1n} t3={t2+period_ns*1n} t4={t3+period_ns*1n} t5={t4+period_ns*1n}
.param edge=100p
vaddr0 addr0_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
vaddr1 addr1_source 0 pwl(0 0 {t1} 0 {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} 0)
vaddr2 addr2_source 0 pwl(0 0 {t1} 0 {t1+edge} 0 {t2} 0 {t2+edge} 0 {t3} 0 {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} {vdd})
vaddr3 addr3_source 0 pwl(0 0 {t1} 0 {t1+edge} 0 {t2} 0 {t2+edge} 0 {t3} 0 {t3+edge} 0 {t4} 0 {t4+edge} 0 {t5} 0 {t5+edge} 0)
vwl_en wl_en_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})

* request pins through the bench buffers; reads only, data low and code at 6
xbuf_addr0 addr0_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr1_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr2_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr3_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_wl_en wl_en_source 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2
xbuf_we 0 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_din 0 0 0 vio vio din sky130_fd_sc_hd__buf_2
xbuf_code0 0 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuf_code1 vio 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuf_code2 vio 0 0 vio vio code2 sky130_fd_sc_hd__buf_2

* core
xcore clk addr0 addr1 addr2 addr3 we din din din din din din din din din din din din
+ din din din din wl_en code0 code1 code2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 flag
+ vdd_array vdd_replica vdd_decoder vdd_clock vdd_input vdd_sense vdd_output vdd_write vdd_error 0 alsrep_core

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

.save v(clk) v(vdd) i(vcore) v(we) v(wl_en) v(addr0) v(addr1) v(addr2) v(addr3) v(xcore.sae) v(xcore.rbl)
.save i(varray) i(vreplica) i(vdecoder) i(vclock) i(vinput) i(vsense) i(voutput) i(vwrite) i(verror)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xcore.bl0) v(xcore.bl1) v(xcore.bl2) v(xcore.bl3) v(xcore.bl4) v(xcore.bl5) v(xcore.bl6) v(xcore.bl7) v(xcore.bl8) v(xcore.bl9) v(xcore.bl10) v(xcore.bl11) v(xcore.bl12) v(xcore.bl13) v(xcore.bl14) v(xcore.bl15)
.save v(xcore.blb0) v(xcore.blb1) v(xcore.blb2) v(xcore.blb3) v(xcore.blb4) v(xcore.blb5) v(xcore.blb6) v(xcore.blb7) v(xcore.blb8) v(xcore.blb9) v(xcore.blb10) v(xcore.blb11) v(xcore.blb12) v(xcore.blb13) v(xcore.blb14) v(xcore.blb15)
.save v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.rwl0)

.tran 100p {6*period_ns*1n+6n} uic

.control
run
set filetype=binary
write energy.raw
rusage totalcputime
.endc
.end
