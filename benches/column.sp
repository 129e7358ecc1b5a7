alsrep column bench, calibration search and bitline split of the critical column
.param period_ns=10 code=7 final=6 stored=1
.param t_start=1n t_request={t_start+0.45n}
.include ../spice/alsrep_array.spice

* supplies, the bench's own io supply apart from the core's
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* clock through the bench buffers. The first edge comes after 1 ns, because the operating
* point already holds a finished precharge.
vclk clk_source 0 pulse(0 {vdd} {t_start} 100p 100p {period_ns*0.5n-100p} {period_ns*1n})
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* requests: row 0 then row 15 at code, and again at final, the code that the search keeps
* the address passes one buffer less than the clock. It leaves 0.45 ns after the clock
* source, so it reaches the pins at least 0.3 ns after the clock at every corner.
vaddr addr_source 0 pwl(0 0 {t_request} 0 {t_request+100p} {vdd}
+ {t_request+period_ns*1n} {vdd} {t_request+period_ns*1n+100p} 0
+ {t_request+2*period_ns*1n} 0 {t_request+2*period_ns*1n+100p} {vdd})
vwe we_source 0 0
vwl_en wl_en_source 0 {vdd}
vdin din_source 0 0
vcode0 code0_source 0 pwl(0 {vdd*(floor(code/1)-2*floor(code/2))} {t_request+period_ns*1n} {vdd*(floor(code/1)-2*floor(code/2))}
+ {t_request+period_ns*1n+100p} {vdd*(floor(final/1)-2*floor(final/2))})
vcode1 code1_source 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} {t_request+period_ns*1n} {vdd*(floor(code/2)-2*floor(code/4))}
+ {t_request+period_ns*1n+100p} {vdd*(floor(final/2)-2*floor(final/4))})
vcode2 code2_source 0 pwl(0 {vdd*(floor(code/4)-2*floor(code/8))} {t_request+period_ns*1n} {vdd*(floor(code/4)-2*floor(code/8))}
+ {t_request+period_ns*1n+100p} {vdd*(floor(final/4)-2*floor(final/8))})
xbuf_addr0 addr_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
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

* write data latches of the other 15 columns, on lat_open as in the core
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

* the whole array, so that the other columns, the replica column and its word line loads
* bear on the critical column as they do in the core
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 pch_b vdd 0 alsrep_array

* write drivers and sense amplifiers of every column
xwrite0 din_l0 wen bl0 blb0 vdd 0 alsrep_write_driver
xwrite1 din_l1 wen bl1 blb1 vdd 0 alsrep_write_driver
xwrite2 din_l2 wen bl2 blb2 vdd 0 alsrep_write_driver
xwrite3 din_l3 wen bl3 blb3 vdd 0 alsrep_write_driver
xwrite4 din_l4 wen bl4 blb4 vdd 0 alsrep_write_driver
xwrite5 din_l5 wen bl5 blb5 vdd 0 alsrep_write_driver
xwrite6 din_l6 wen bl6 blb6 vdd 0 alsrep_write_driver
xwrite7 din_l7 wen bl7 blb7 vdd 0 alsrep_write_driver
xwrite8 din_l8 wen bl8 blb8 vdd 0 alsrep_write_driver
xwrite9 din_l9 wen bl9 blb9 vdd 0 alsrep_write_driver
xwrite10 din_l10 wen bl10 blb10 vdd 0 alsrep_write_driver
xwrite11 din_l11 wen bl11 blb11 vdd 0 alsrep_write_driver
xwrite12 din_l12 wen bl12 blb12 vdd 0 alsrep_write_driver
xwrite13 din_l13 wen bl13 blb13 vdd 0 alsrep_write_driver
xwrite14 din_l14 wen bl14 blb14 vdd 0 alsrep_write_driver
xwrite15 din_l15 wen bl15 blb15 vdd 0 alsrep_write_driver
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

* output latch of the critical column 15, at the far end of the word lines, so its cells open
* last. The other 15 latches are stood in for by their enable inputs, at 1.4 fF per um of gate
* width (hd inv_1 pin).
xout15 sa15 sab15 oen dout15 vdd 0 alsrep_output_latch
xload_dout15 dout15 0 0 vio vio dout15_next sky130_fd_sc_hd__inv_1
c_dout15 dout15 0 10f
c_oen_columns oen 0 26f

* error flag
xerror sae clk arm flag vdd 0 alsrep_error_gate
xload_flag flag 0 0 vio vio flag_next sky130_fd_sc_hd__inv_1
c_flag flag 0 10f

* Presets stand in for the search's two writes, which would double the cycles of each run.
.include column_preset.inc
* dout starts opposite to the first read, so each read must move it
.ic v(dout15)={vdd*stored}

.save v(clk) v(vdd) v(sae) v(bl15) v(blb15) v(dout15)

.tran 20p {t_start+3.5*period_ns*1n+1n}

.control
* The first two reads try a code and the last two read at the next code down, which the search
* keeps when the first pair passes. Rows 0 and 15 hold opposite bits, so the last pair reads
* both polarities. A failing pair steps the search down and runs again.
* stored as the .param gives it
let stored = 1
let code_now = 7
let searching = 1
let calibrated = 0
let failed = 0
let split_worst = 1e9
let sae_worst = -1

while searching
  let final_now = code_now - 1
  if final_now lt 0
    let final_now = 0
  end
  * the loaded netlist already holds code 7 and final 6, so only a retry parses it again
  if code_now lt 7
    alterparam code=$&code_now
    alterparam final=$&final_now
    reset
  end
  run

  let half = 0.5*v(vdd)[0]
  let stop = time[length(time)-1]
  meas tran rise1 when v(clk)=$&half rise=1
  meas tran fall1 when v(clk)=$&half fall=1
  meas tran rise2 when v(clk)=$&half rise=2
  meas tran fall2 when v(clk)=$&half fall=2
  meas tran rise3 when v(clk)=$&half rise=3
  meas tran fall3 when v(clk)=$&half fall=3
  meas tran rise4 when v(clk)=$&half rise=4
  meas tran fall4 when v(clk)=$&half fall=4
  meas tran sae_start1 find v(sae) at=$&rise1
  meas tran sae_peak1 max v(sae) from=$&rise1 to=$&fall1
  meas tran sae_start2 find v(sae) at=$&rise2
  meas tran sae_peak2 max v(sae) from=$&rise2 to=$&fall2
  meas tran sae_start3 find v(sae) at=$&rise3
  meas tran sae_peak3 max v(sae) from=$&rise3 to=$&fall3
  meas tran sae_start4 find v(sae) at=$&rise4
  meas tran sae_peak4 max v(sae) from=$&rise4 to=$&stop
  let sample1 = fall1 + 0.3e-9
  let sample2 = fall2 + 0.3e-9
  let sample3 = fall3 + 0.3e-9
  let sample4 = fall4 + 0.3e-9
  meas tran dout1 find v(dout15) at=$&sample1
  meas tran dout2 find v(dout15) at=$&sample2
  meas tran dout3 find v(dout15) at=$&sample3
  meas tran dout4 find v(dout15) at=$&sample4

  let fired1 = (sae_start1 lt half) and (sae_peak1 gt half)
  let fired2 = (sae_start2 lt half) and (sae_peak2 gt half)
  let fired3 = (sae_start3 lt half) and (sae_peak3 gt half)
  let fired4 = (sae_start4 lt half) and (sae_peak4 gt half)
  let right12 = ((dout1 gt half) ne stored) and ((dout2 gt half) eq stored)
  let right34 = ((dout3 gt half) ne stored) and ((dout4 gt half) eq stored)

  if fired1 and fired2 and right12
    let searching = 0
    let calibrated = final_now
    if fired3 and fired4
      meas tran sense3 when v(sae)=$&half rise=1 td=$&rise3
      meas tran sense4 when v(sae)=$&half rise=1 td=$&rise4
      meas tran bl_sense3 find v(bl15) at=$&sense3
      meas tran blb_sense3 find v(blb15) at=$&sense3
      meas tran bl_sense4 find v(bl15) at=$&sense4
      meas tran blb_sense4 find v(blb15) at=$&sense4
      let split_worst = 1e3*abs(bl_sense3 - blb_sense3)
      let split4 = 1e3*abs(bl_sense4 - blb_sense4)
      if split4 lt split_worst
        let split_worst = split4
      end
      let sae_worst = 1e9*(sense3 - rise3)
      let sae4 = 1e9*(sense4 - rise4)
      if sae4 gt sae_worst
        let sae_worst = sae4
      end
    end
    let ended = fired3 and fired4 and right34
    if not ended
      let failed = 1
    end
  else
    if code_now gt 0
      let code_now = code_now - 1
    else
      let searching = 0
      let failed = 1
    end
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
