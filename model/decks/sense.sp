alsrep model characterisation, replica buffer and sense path to dout
.include HEADER
.include NETLIST
.include PARAMETERS
.param t_start=1n t_ramp={t_start+0.3n} high=4n

vsupply vdd 0 {vdd}
vio vio 0 {vdd}

* one long high phase through two bench buffers
vclk clk_source 0 pwl(0 0 {t_start} 0 {t_start+100p} {vdd} {t_start+high} {vdd} {t_start+high+100p} 0)
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* replica bitline falling at the rate of the enabled cells
vrbl rbl 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp+fall_ns*1n} 0)
xbuffer rbl sae vdd 0 alsrep_replica_buffer

* latched read request, with no wordlines in this deck
vwe_l we_l 0 0
vwlen_l wlen_l 0 {vdd}
vwl_en wl_en 0 {vdd}
vrwl0 rwl0 0 0
xclock clk rwl0 we_l wlen_l wl_en sae lat_open pch_b pd_clk wl_en_eff wen oen arm vdd 0 alsrep_clock_gen
* wires between blocks, as alsrep_core estimates them
c_pd_clk pd_clk 0 15f
c_wl_en_eff wl_en_eff 0 15f
c_wen wen 0 20f
c_oen oen 0 15f
c_sae sae 0 20f
c_pch_b pch_b 0 32f
c_lat_open lat_open 0 15f

* every column reads a 1 with the same split, so dout must rise
vbl bl 0 {vdd}
vblb blb 0 {vdd-split}
xsense0 bl blb sae sa0 sab0 vdd 0 alsrep_sense_amp
xsense1 bl blb sae sa1 sab1 vdd 0 alsrep_sense_amp
xsense2 bl blb sae sa2 sab2 vdd 0 alsrep_sense_amp
xsense3 bl blb sae sa3 sab3 vdd 0 alsrep_sense_amp
xsense4 bl blb sae sa4 sab4 vdd 0 alsrep_sense_amp
xsense5 bl blb sae sa5 sab5 vdd 0 alsrep_sense_amp
xsense6 bl blb sae sa6 sab6 vdd 0 alsrep_sense_amp
xsense7 bl blb sae sa7 sab7 vdd 0 alsrep_sense_amp
xsense8 bl blb sae sa8 sab8 vdd 0 alsrep_sense_amp
xsense9 bl blb sae sa9 sab9 vdd 0 alsrep_sense_amp
xsense10 bl blb sae sa10 sab10 vdd 0 alsrep_sense_amp
xsense11 bl blb sae sa11 sab11 vdd 0 alsrep_sense_amp
xsense12 bl blb sae sa12 sab12 vdd 0 alsrep_sense_amp
xsense13 bl blb sae sa13 sab13 vdd 0 alsrep_sense_amp
xsense14 bl blb sae sa14 sab14 vdd 0 alsrep_sense_amp
xsense15 bl blb sae sa15 sab15 vdd 0 alsrep_sense_amp
xout0 sa0 sab0 oen dout0 vdd 0 alsrep_output_latch
xout1 sa1 sab1 oen dout1 vdd 0 alsrep_output_latch
xout2 sa2 sab2 oen dout2 vdd 0 alsrep_output_latch
xout3 sa3 sab3 oen dout3 vdd 0 alsrep_output_latch
xout4 sa4 sab4 oen dout4 vdd 0 alsrep_output_latch
xout5 sa5 sab5 oen dout5 vdd 0 alsrep_output_latch
xout6 sa6 sab6 oen dout6 vdd 0 alsrep_output_latch
xout7 sa7 sab7 oen dout7 vdd 0 alsrep_output_latch
xout8 sa8 sab8 oen dout8 vdd 0 alsrep_output_latch
xout9 sa9 sab9 oen dout9 vdd 0 alsrep_output_latch
xout10 sa10 sab10 oen dout10 vdd 0 alsrep_output_latch
xout11 sa11 sab11 oen dout11 vdd 0 alsrep_output_latch
xout12 sa12 sab12 oen dout12 vdd 0 alsrep_output_latch
xout13 sa13 sab13 oen dout13 vdd 0 alsrep_output_latch
xout14 sa14 sab14 oen dout14 vdd 0 alsrep_output_latch
xout15 sa15 sab15 oen dout15 vdd 0 alsrep_output_latch
xerror sae clk arm flag vdd 0 alsrep_error_gate

* next stage on the outputs
xload_dout15 dout15 0 0 vio vio dout15_next sky130_fd_sc_hd__inv_1
c_dout15 dout15 0 10f
xload_flag flag 0 0 vio vio flag_next sky130_fd_sc_hd__inv_1
c_flag flag 0 10f

.ic v(dout0)={vdd*dout_start} v(dout1)={vdd*dout_start} v(dout2)={vdd*dout_start}
+ v(dout3)={vdd*dout_start} v(dout4)={vdd*dout_start} v(dout5)={vdd*dout_start}
+ v(dout6)={vdd*dout_start} v(dout7)={vdd*dout_start} v(dout8)={vdd*dout_start}
+ v(dout9)={vdd*dout_start} v(dout10)={vdd*dout_start} v(dout11)={vdd*dout_start}
+ v(dout12)={vdd*dout_start} v(dout13)={vdd*dout_start} v(dout14)={vdd*dout_start}
+ v(dout15)={vdd*dout_start}

.save v(clk) v(rbl) v(sae) v(dout15) v(xerror.ck) v(xerror.sae_late)
.tran 20p {t_start+high+0.6n}

.control
run
let supply = @vsupply[dc]
let half = 0.5*supply
let trip = @V_TRIP@
meas tran trip when v(rbl)=$&trip fall=1
meas tran sense when v(sae)=$&half rise=1
meas tran output when v(dout15)=$&half cross=1
meas tran fall when v(clk)=$&half fall=1
meas tran gate_clock when v(xerror.ck)=$&half fall=1
meas tran gate_sae when v(xerror.sae_late)=$&half rise=1
let t_buffer_ns = 1e9*(sense - trip)
let t_out_ns = 1e9*(output - sense)
let t_guard_ns = 1e9*((gate_sae - sense) - (gate_clock - fall))
echo "t_buffer_ns = $&t_buffer_ns"
echo "t_out_ns = $&t_out_ns"
echo "t_guard_ns = $&t_guard_ns"
.endc
.end
