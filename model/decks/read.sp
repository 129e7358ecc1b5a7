alsrep model agreement, one read of row 15 on the whole core at a given code
.include HEADER
.include NETLIST
.include CORE
.include PARAMETERS
.param pattern=0 replica_start=0 t_start=4n
.include CORE_PRESET

vcore vdd 0 {vdd}
vio vio 0 {vdd}

* clock through two bench buffers. The run starts from the presets alone (uic), because the
* operating point of the whole core took 90 s against 25 s for this settling time.
vclk clk_source 0 pulse(0 {vdd} {t_start} 100p 100p 4.9n 10n)
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* read of row 15, requests held from the start
vaddr addr_source 0 {vdd}
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_source 0 {vdd*floor(code/4)}
xbuf_addr0 addr_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_we 0 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_wl_en vio 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2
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

* row 15 holds 0x5555 at pattern 0, so dout starts at 0xAAAA and every bit must move after
* the edge, or its measure fails
.ic v(dout0)=0 v(dout1)={vdd} v(dout2)=0 v(dout3)={vdd} v(dout4)=0 v(dout5)={vdd}
+ v(dout6)=0 v(dout7)={vdd} v(dout8)=0 v(dout9)={vdd} v(dout10)=0 v(dout11)={vdd}
+ v(dout12)=0 v(dout13)={vdd} v(dout14)=0 v(dout15)={vdd}

.save v(clk) v(xcore.sae) v(xcore.wl15) v(xcore.bl15) v(xcore.blb15)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* the co-simulated benches run at trtol 1, so this deck does too
.option trtol=1
.tran 20p {t_start+4n} uic

.control
run
let supply = @vcore[dc]
let half = 0.5*supply
meas tran rise when v(clk)=$&half rise=1
meas tran wordline when v(xcore.wl15)=$&half rise=1 td=$&rise
meas tran sense when v(xcore.sae)=$&half rise=1 td=$&rise
meas tran bl_sense find v(xcore.bl15) at=$&sense
meas tran blb_sense find v(xcore.blb15) at=$&sense
meas tran out0 when v(dout0)=$&half cross=last td=$&rise
meas tran out1 when v(dout1)=$&half cross=last td=$&rise
meas tran out2 when v(dout2)=$&half cross=last td=$&rise
meas tran out3 when v(dout3)=$&half cross=last td=$&rise
meas tran out4 when v(dout4)=$&half cross=last td=$&rise
meas tran out5 when v(dout5)=$&half cross=last td=$&rise
meas tran out6 when v(dout6)=$&half cross=last td=$&rise
meas tran out7 when v(dout7)=$&half cross=last td=$&rise
meas tran out8 when v(dout8)=$&half cross=last td=$&rise
meas tran out9 when v(dout9)=$&half cross=last td=$&rise
meas tran out10 when v(dout10)=$&half cross=last td=$&rise
meas tran out11 when v(dout11)=$&half cross=last td=$&rise
meas tran out12 when v(dout12)=$&half cross=last td=$&rise
meas tran out13 when v(dout13)=$&half cross=last td=$&rise
meas tran out14 when v(dout14)=$&half cross=last td=$&rise
meas tran out15 when v(dout15)=$&half cross=last td=$&rise
let last = out0
foreach name out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
  if $name gt last
    let last = $name
  end
end
let access_ns = 1e9*(last - rise)
let sae_ns = 1e9*(sense - rise)
let wl_ns = 1e9*(wordline - rise)
let split_mv = 1e3*abs(bl_sense - blb_sense)
echo "access_ns = $&access_ns"
echo "sae_ns = $&sae_ns"
echo "wl_ns = $&wl_ns"
echo "split_mv = $&split_mv"
.endc
.end
