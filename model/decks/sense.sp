alsrep model characterisation, replica buffer, sense path to dout and error gate guard
.include HEADER
.include NETLIST
.include PARAMETERS
* timing of the data wordline (t_data) and of the falling clock (t_fall), and the number
* of replica cells, all set by the control section before every run
.param t_start=0.2n t_data=0 t_fall=0 cells=0

vsupply vdd 0 {vdd}
vio vio 0 {vdd}

* clock through two bench buffers
vclk clk_source 0 pwl(0 0 {t_start} 0 {t_start+100p} {vdd} {t_fall} {vdd} {t_fall+100p} 0)
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* wordlines through bench buffers, the replica ones as late after the clock as in the
* core, and all down with the clock
vrwl0 rwl0_source 0 pwl(0 0 {t_start+t_replica} 0 {t_start+t_replica+100p} {vdd} {t_fall} {vdd}
+ {t_fall+100p} 0)
vrwl_more rwl_more_source 0 pwl(0 0 {t_start+t_replica} 0 {t_start+t_replica+100p}
+ {cells > 1 ? vdd : 0} {t_fall} {cells > 1 ? vdd : 0} {t_fall+100p} 0)
vwl wl_source 0 pwl(0 0 {t_data} 0 {t_data+100p} {vdd} {t_fall} {vdd} {t_fall+100p} 0)
xbuf_rwl0 rwl0_source 0 0 vio vio rwl0 sky130_fd_sc_hd__buf_2
xbuf_rwl_more rwl_more_source 0 0 vio vio rwl_more sky130_fd_sc_hd__buf_2
xbuf_wl wl_source 0 0 vio vio wl sky130_fd_sc_hd__buf_2

* latched read request with wl_en high
xbuf_we_l 0 0 0 vio vio we_l sky130_fd_sc_hd__buf_2
xbuf_wlen_l vio 0 0 vio vio wlen_l sky130_fd_sc_hd__buf_2
xbuf_wl_en vio 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2
xclock clk rwl0 we_l wlen_l wl_en sae lat_open pch_b pd_clk wl_en_eff wen oen arm vdd 0 alsrep_clock_gen

* wires between blocks, as alsrep_core estimates them. pch_b also carries the 27 fF of
* wire that the array's extraction holds, because the array is not in this deck.
c_pd_clk pd_clk 0 15f
c_wl_en_eff wl_en_eff 0 15f
c_wen wen 0 20f
c_oen oen 0 15f
c_sae sae 0 20f
c_pch_b pch_b 0 32f
c_lat_open lat_open 0 15f

* replica bitline: eight switched cells holding 0, precharge, dummy driver, and the rest
* of c_rbl as measured by the load deck
xpch_replica rbl vdd pch_b vdd alsrep_precharge
xreplica0 rbl vdd rwl0 rq0 rqb0 vdd 0 alsrep_bitcell
xreplica1 rbl vdd rwl_more rq1 rqb1 vdd 0 alsrep_bitcell
xreplica2 rbl vdd rwl_more rq2 rqb2 vdd 0 alsrep_bitcell
xreplica3 rbl vdd rwl_more rq3 rqb3 vdd 0 alsrep_bitcell
xreplica4 rbl vdd rwl_more rq4 rqb4 vdd 0 alsrep_bitcell
xreplica5 rbl vdd rwl_more rq5 rqb5 vdd 0 alsrep_bitcell
xreplica6 rbl vdd rwl_more rq6 rqb6 vdd 0 alsrep_bitcell
xreplica7 rbl vdd rwl_more rq7 rqb7 vdd 0 alsrep_bitcell
xdummy wen rbl vdd 0 alsrep_dummy_driver
c_rbl rbl 0 {c_rbl_fill_ff*1f}
xbuffer rbl sae vdd 0 alsrep_replica_buffer

* columns: a cell holding 1 discharges blb, and each bitline has its precharge and the
* rest of c_bl, so the sense amplifier's kickback lands on a bitline's load
xpch0 bl0 blb0 pch_b vdd alsrep_precharge
xpch1 bl1 blb1 pch_b vdd alsrep_precharge
xpch2 bl2 blb2 pch_b vdd alsrep_precharge
xpch3 bl3 blb3 pch_b vdd alsrep_precharge
xpch4 bl4 blb4 pch_b vdd alsrep_precharge
xpch5 bl5 blb5 pch_b vdd alsrep_precharge
xpch6 bl6 blb6 pch_b vdd alsrep_precharge
xpch7 bl7 blb7 pch_b vdd alsrep_precharge
xpch8 bl8 blb8 pch_b vdd alsrep_precharge
xpch9 bl9 blb9 pch_b vdd alsrep_precharge
xpch10 bl10 blb10 pch_b vdd alsrep_precharge
xpch11 bl11 blb11 pch_b vdd alsrep_precharge
xpch12 bl12 blb12 pch_b vdd alsrep_precharge
xpch13 bl13 blb13 pch_b vdd alsrep_precharge
xpch14 bl14 blb14 pch_b vdd alsrep_precharge
xpch15 bl15 blb15 pch_b vdd alsrep_precharge
xcell0 bl0 blb0 wl q0 qb0 vdd 0 alsrep_bitcell
xcell1 bl1 blb1 wl q1 qb1 vdd 0 alsrep_bitcell
xcell2 bl2 blb2 wl q2 qb2 vdd 0 alsrep_bitcell
xcell3 bl3 blb3 wl q3 qb3 vdd 0 alsrep_bitcell
xcell4 bl4 blb4 wl q4 qb4 vdd 0 alsrep_bitcell
xcell5 bl5 blb5 wl q5 qb5 vdd 0 alsrep_bitcell
xcell6 bl6 blb6 wl q6 qb6 vdd 0 alsrep_bitcell
xcell7 bl7 blb7 wl q7 qb7 vdd 0 alsrep_bitcell
xcell8 bl8 blb8 wl q8 qb8 vdd 0 alsrep_bitcell
xcell9 bl9 blb9 wl q9 qb9 vdd 0 alsrep_bitcell
xcell10 bl10 blb10 wl q10 qb10 vdd 0 alsrep_bitcell
xcell11 bl11 blb11 wl q11 qb11 vdd 0 alsrep_bitcell
xcell12 bl12 blb12 wl q12 qb12 vdd 0 alsrep_bitcell
xcell13 bl13 blb13 wl q13 qb13 vdd 0 alsrep_bitcell
xcell14 bl14 blb14 wl q14 qb14 vdd 0 alsrep_bitcell
xcell15 bl15 blb15 wl q15 qb15 vdd 0 alsrep_bitcell
c_bl0 bl0 0 {c_bl_fill_ff*1f}
c_blb0 blb0 0 {c_bl_fill_ff*1f}
c_bl1 bl1 0 {c_bl_fill_ff*1f}
c_blb1 blb1 0 {c_bl_fill_ff*1f}
c_bl2 bl2 0 {c_bl_fill_ff*1f}
c_blb2 blb2 0 {c_bl_fill_ff*1f}
c_bl3 bl3 0 {c_bl_fill_ff*1f}
c_blb3 blb3 0 {c_bl_fill_ff*1f}
c_bl4 bl4 0 {c_bl_fill_ff*1f}
c_blb4 blb4 0 {c_bl_fill_ff*1f}
c_bl5 bl5 0 {c_bl_fill_ff*1f}
c_blb5 blb5 0 {c_bl_fill_ff*1f}
c_bl6 bl6 0 {c_bl_fill_ff*1f}
c_blb6 blb6 0 {c_bl_fill_ff*1f}
c_bl7 bl7 0 {c_bl_fill_ff*1f}
c_blb7 blb7 0 {c_bl_fill_ff*1f}
c_bl8 bl8 0 {c_bl_fill_ff*1f}
c_blb8 blb8 0 {c_bl_fill_ff*1f}
c_bl9 bl9 0 {c_bl_fill_ff*1f}
c_blb9 blb9 0 {c_bl_fill_ff*1f}
c_bl10 bl10 0 {c_bl_fill_ff*1f}
c_blb10 blb10 0 {c_bl_fill_ff*1f}
c_bl11 bl11 0 {c_bl_fill_ff*1f}
c_blb11 blb11 0 {c_bl_fill_ff*1f}
c_bl12 bl12 0 {c_bl_fill_ff*1f}
c_blb12 blb12 0 {c_bl_fill_ff*1f}
c_bl13 bl13 0 {c_bl_fill_ff*1f}
c_blb13 blb13 0 {c_bl_fill_ff*1f}
c_bl14 bl14 0 {c_bl_fill_ff*1f}
c_blb14 blb14 0 {c_bl_fill_ff*1f}
c_bl15 bl15 0 {c_bl_fill_ff*1f}
c_blb15 blb15 0 {c_bl_fill_ff*1f}

* sense amplifiers, output latches and the error gate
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
xsense15 bl15 blb15 sae sa15 sab15 vdd 0 alsrep_sense_amp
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

* stored data, and dout starting low so that it must rise
.ic v(rq0)=0 v(rq1)=0 v(rq2)=0 v(rq3)=0 v(rq4)=0 v(rq5)=0 v(rq6)=0 v(rq7)=0
.ic v(rqb0)={vdd} v(rqb1)={vdd} v(rqb2)={vdd} v(rqb3)={vdd}
.ic v(rqb4)={vdd} v(rqb5)={vdd} v(rqb6)={vdd} v(rqb7)={vdd}
.ic v(q0)={vdd} v(q1)={vdd} v(q2)={vdd} v(q3)={vdd} v(q4)={vdd} v(q5)={vdd}
.ic v(q6)={vdd} v(q7)={vdd} v(q8)={vdd} v(q9)={vdd} v(q10)={vdd} v(q11)={vdd}
.ic v(q12)={vdd} v(q13)={vdd} v(q14)={vdd} v(q15)={vdd}
.ic v(qb0)=0 v(qb1)=0 v(qb2)=0 v(qb3)=0 v(qb4)=0 v(qb5)=0 v(qb6)=0 v(qb7)=0
.ic v(qb8)=0 v(qb9)=0 v(qb10)=0 v(qb11)=0 v(qb12)=0 v(qb13)=0 v(qb14)=0 v(qb15)=0
.ic v(dout0)=0 v(dout1)=0 v(dout2)=0 v(dout3)=0 v(dout4)=0 v(dout5)=0 v(dout6)=0 v(dout7)=0
.ic v(dout8)=0 v(dout9)=0 v(dout10)=0 v(dout11)=0 v(dout12)=0 v(dout13)=0 v(dout14)=0 v(dout15)=0

.save v(clk) v(rbl) v(sae) v(wl) v(bl15) v(blb15) v(dout15) v(flag) v(xerror.ck) v(xerror.sae_late)

.control
let supply = @vsupply[dc]
let half = 0.5*supply
let upper = 0.9*supply
let trip = @V_TRIP@
let lead_mid = @LEAD_MID@
let lead_low = @LEAD_LOW@

* Timing. The early data wordline discharges blb fully before SAE, and the clock of the
* first run falls long after dout has risen. A split is aimed at from the data wordline
* at 90%, because the cell draws little current below that. The flag is read 0.8 ns after
* the falling edge at the core pin. The first run has no measured edge yet, so it runs
* 1.5 ns past the edge at the source, which leaves 0.8 ns after the bench buffers' delay
* at every corner; the flag register starts at its operating point, which may be high.
let t_early = 0.4e-9
let t_never = 50e-9
let fall_first = 3.5e-9
let stop_first = 5.0e-9
let stop_sense = 3.5e-9
let settle = 0.8e-9
let window = 1.024e-9

* results kept from one run to the next; -1 stays wherever a measure failed
let sense_first = -1
let wordline_delay = -1
let fall_delay = -1
let gate_lag = -1
let gate_lag_ns = -1
let flag_first = -1
let t_buffer_8 = -1
let t_out_high = -1
let split_high = -1
let t_buffer_1 = -1
let t_out_mid = -1
let split_mid = -1
let t_out_low = -1
let split_low = -1
let data_at = -1
let step = 0
let lo = -1
let hi = -1
let at = -1
let stop = -1
let offset = -1
let flagged = -1

* eight cells and blb fully discharged, so split about vdd
alterparam cells = 8
alterparam t_data = $&t_early
alterparam t_fall = $&fall_first
reset
tran 20p $&stop_first
meas tran m_trip when v(rbl)=$&trip fall=1
meas tran m_sense when v(sae)=$&half rise=1
meas tran m_output when v(dout15)=$&half rise=1
meas tran m_bl find v(bl15) at=m_sense
meas tran m_blb find v(blb15) at=m_sense
meas tran m_wordline when v(wl)=$&upper rise=1
meas tran m_fall when v(clk)=$&half fall=1
meas tran m_gate_clock when v(xerror.ck)=$&half fall=1
meas tran m_gate_sae when v(xerror.sae_late)=$&half rise=1
let sense_first = m_sense
let t_buffer_8 = 1e9*(m_sense - m_trip)
let t_out_high = 1e9*(m_output - m_sense)
let split_high = m_bl - m_blb
let wordline_delay = m_wordline - t_early
let fall_delay = m_fall - fall_first
let gate_lag = (m_gate_sae - m_sense) - (m_gate_clock - m_fall)
let gate_lag_ns = 1e9*gate_lag
let flag_first = v(flag)[length(v(flag)) - 1]
destroy $curplot

* one cell, for the buffer delay alone
alterparam cells = 1
alterparam t_fall = $&t_never
reset
tran 20p $&stop_sense
meas tran m_trip when v(rbl)=$&trip fall=1
meas tran m_sense when v(sae)=$&half rise=1
let t_buffer_1 = 1e9*(m_sense - m_trip)
destroy $curplot

* eight cells, data wordline placed for a split of about vdd/2 at SAE
let data_at = sense_first - lead_mid - wordline_delay
alterparam cells = 8
alterparam t_data = $&data_at
reset
tran 20p $&stop_sense
meas tran m_sense when v(sae)=$&half rise=1
meas tran m_output when v(dout15)=$&half rise=1
meas tran m_bl find v(bl15) at=m_sense
meas tran m_blb find v(blb15) at=m_sense
let t_out_mid = 1e9*(m_output - m_sense)
let split_mid = m_bl - m_blb
destroy $curplot

* the same for a split of about 0.1 V
let data_at = sense_first - lead_low - wordline_delay
alterparam t_data = $&data_at
reset
tran 20p $&stop_sense
meas tran m_sense when v(sae)=$&half rise=1
meas tran m_output when v(dout15)=$&half rise=1
meas tran m_bl find v(bl15) at=m_sense
meas tran m_blb find v(blb15) at=m_sense
let t_out_low = 1e9*(m_output - m_sense)
let split_low = m_bl - m_blb
destroy $curplot

echo "t_buffer_1_ns = $&t_buffer_1"
echo "t_buffer_8_ns = $&t_buffer_8"
echo "t_out_low_ns = $&t_out_low"
echo "t_out_mid_ns = $&t_out_mid"
echo "t_out_high_ns = $&t_out_high"
echo "split_low_v = $&split_low"
echo "split_mid_v = $&split_mid"
echo "split_high_v = $&split_high"
echo "flag_first_v = $&flag_first"
echo "guard_lag_ns = $&gate_lag_ns"

* Guard: the falling clock edge is moved against SAE by bisection, in the first run's
* configuration. The first two steps check that the window's ends flag and do not flag
* the read, then each step halves the window.
let lo = sense_first + gate_lag - fall_delay
let hi = lo + window
alterparam t_data = $&t_early
repeat @GUARD_STEPS@
  let step = step + 1
  let at = 0.5*(lo + hi)
  if step eq 1
    let at = lo
  end
  if step eq 2
    let at = hi
  end
  let stop = at + fall_delay + settle
  alterparam t_fall = $&at
  reset
  tran 20p $&stop
  meas tran m_sense when v(sae)=$&half rise=1
  meas tran m_fall when v(clk)=$&half fall=1
  let offset = -1
  let offset = 1e9*(m_fall - m_sense)
  let flagged = v(flag)[length(v(flag)) - 1] gt half
  echo "guard_step $&step $&offset $&flagged"
  if step gt 2
    if flagged
      let lo = at
    else
      let hi = at
    end
  end
  destroy $curplot
end
.endc
.end
