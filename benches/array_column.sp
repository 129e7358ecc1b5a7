alsrep column bench, calibration search and bitline split of the critical column
.param period_ns=10 pattern=1 replica_start=0
.param t_start=1n t_hold=0.45n
.include ../spice/alsrep_core.spice
.include preset.inc

* supplies, the bench's own io supply apart from the core's
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* clock through the bench buffers. The first edge comes after 1 ns, because the operating
* point already holds a finished precharge.
vclk clk_source 0 pulse(0 {vdd} {t_start} 100p 100p {period_ns*0.5n-100p} {period_ns*1n})
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* requests: read row 0 and row 15 at the tried code, then at the kept code read row 8
* (0x5555), write 0xAAAA into it, read row 0 and read row 8 again. Each read of row 8
* follows a cycle that left low the bitline that stays high in it, and column 14 holds
* the inverse of column 15 throughout, as in the macro's patterns. Inputs pass one buffer
* less than the clock and change 0.45 ns after the clock source, so they reach the pins
* at least 0.3 ns after the clock at every corner.
vaddr_low addr_low_source 0 pwl(0 0 {t_start+t_hold} 0 {t_start+t_hold+100p} {vdd}
+ {t_start+period_ns*1n+t_hold} {vdd} {t_start+period_ns*1n+t_hold+100p} 0)
vaddr3 addr3_source 0 pwl(0 0 {t_start+t_hold} 0 {t_start+t_hold+100p} {vdd}
+ {t_start+period_ns*3n+t_hold} {vdd} {t_start+period_ns*3n+t_hold+100p} 0
+ {t_start+period_ns*4n+t_hold} 0 {t_start+period_ns*4n+t_hold+100p} {vdd})
vwe we_source 0 pwl(0 0 {t_start+period_ns*2n+t_hold} 0 {t_start+period_ns*2n+t_hold+100p} {vdd}
+ {t_start+period_ns*3n+t_hold} {vdd} {t_start+period_ns*3n+t_hold+100p} 0)
vwl_en wl_en_source 0 {vdd}
vdin_even din_even_source 0 0
vdin_odd din_odd_source 0 {vdd}
vcode0 code0_source 0 pwl(0 {vdd} 1 {vdd})
vcode1 code1_source 0 pwl(0 {vdd} 1 {vdd})
vcode2 code2_source 0 pwl(0 {vdd} 1 {vdd})
xbuf_addr0 addr_low_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr_low_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr_low_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr3_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_wl_en wl_en_source 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2
xbuf_code0 code0_source 0 0 vio vio code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_source 0 0 vio vio code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_source 0 0 vio vio code2 sky130_fd_sc_hd__buf_2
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

* dout starts opposite to the first read, so each read must move it
.ic v(dout15)={vdd}

.save v(clk) v(vdd) v(xcore.sae) v(xcore.bl15) v(xcore.blb15) v(dout15)

* trtol as in the co-simulated benches: at the default of 7 and this 100 ps step, SAE came
* 60 ps late against a 20 ps step
.option trtol=1

.control
let code_now = 7
let searching = 1
let calibrated = 0
let failed = 0
let split_worst = 1e9
let sae_worst = -1
let supply = @vcore[dc]
let half = 0.5*supply
let period = 10e-9
let t_first = 1e-9
let t_switch = t_first + period + 0.45e-9
let t_switched = t_switch + 100e-12
let stop = t_first + 5.5*period + 1e-9

* one run a tried code: two trial reads at the code, then the reads of the kept code
* one step lower, so a first trial that passes needs no second run
while searching
  let kept = code_now - (code_now gt 0)
  let tried0 = supply*(code_now - 2*floor(code_now/2))
  let tried1 = supply*(floor(code_now/2) - 2*floor(code_now/4))
  let tried2 = supply*floor(code_now/4)
  let kept0 = supply*(kept - 2*floor(kept/2))
  let kept1 = supply*(floor(kept/2) - 2*floor(kept/4))
  let kept2 = supply*floor(kept/4)
  alter @vcode0[pwl] = [ 0 $&tried0 $&t_switch $&tried0 $&t_switched $&kept0 ]
  alter @vcode1[pwl] = [ 0 $&tried1 $&t_switch $&tried1 $&t_switched $&kept1 ]
  alter @vcode2[pwl] = [ 0 $&tried2 $&t_switch $&tried2 $&t_switched $&kept2 ]
  tran 100p $&stop

  meas tran rise1 when v(clk)=$&half rise=1
  meas tran fall1 when v(clk)=$&half fall=1
  meas tran rise2 when v(clk)=$&half rise=2
  meas tran fall2 when v(clk)=$&half fall=2
  meas tran sae_start1 find v(xcore.sae) at=$&rise1
  meas tran sae_peak1 max v(xcore.sae) from=$&rise1 to=$&fall1
  meas tran sae_start2 find v(xcore.sae) at=$&rise2
  meas tran sae_peak2 max v(xcore.sae) from=$&rise2 to=$&fall2
  let sample1 = fall1 + 0.3e-9
  let sample2 = fall2 + 0.3e-9
  meas tran dout1 find v(dout15) at=$&sample1
  meas tran dout2 find v(dout15) at=$&sample2
  let fired = (sae_start1 lt half) and (sae_peak1 gt half) and (sae_start2 lt half) and (sae_peak2 gt half)
  let right = (dout1 lt half) and (dout2 gt half)

  if fired and right
    let searching = 0
    let calibrated = kept
    let last = time[length(time)-1]
    let read = 3
    while read le 6
      meas tran rise when v(clk)=$&half rise=$&read
      meas tran fall when v(clk)=$&half fall=$&read
      meas tran sae_start find v(xcore.sae) at=$&rise
      meas tran sae_peak max v(xcore.sae) from=$&rise to=$&last
      let sample = fall + 0.3e-9
      meas tran dout find v(dout15) at=$&sample
      let expected = (read eq 6)
      if (sae_start lt half) and (sae_peak gt half) and ((dout gt half) eq expected)
        meas tran sense when v(xcore.sae)=$&half rise=1 td=$&rise
        meas tran bl_sense find v(xcore.bl15) at=$&sense
        meas tran blb_sense find v(xcore.blb15) at=$&sense
        let split_now = 1e3*abs(bl_sense - blb_sense)
        let sae_now = 1e9*(sense - rise)
        if split_now lt split_worst
          let split_worst = split_now
        end
        if sae_now gt sae_worst
          let sae_worst = sae_now
        end
        if expected
          echo "split_one_mv = $&split_now"
          echo "sae_one_ns = $&sae_now"
        else
          echo "split_zero_mv = $&split_now"
          echo "sae_zero_ns = $&sae_now"
        end
      else
        let failed = 1
      end
      let read = read + 3
    end
  else
    if code_now gt 0
      let code_now = code_now - 1
    else
      let searching = 0
      let failed = 1
    end
  end
  destroy all
end

* no passing code, or a kept-code read that fails, reads as no split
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
