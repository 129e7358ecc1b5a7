alsrep sense amplifier input offset
.param vdd=1.8
vsup vdd 0 {vdd}

* bitlines near vdd - 0.1 V, floating on their own capacitance during the decision
vcm cm 0 {vdd-0.1}
vpos blsrc cm 0
vneg blbsrc cm 0
rbl blsrc bl 100k
rblb blbsrc blb 100k
c_bl bl 0 30f
c_blb blb 0 30f

* sae with the other 15 amplifiers and the error gate as its load
vsaein saein 0 pwl(0 0 0.5n 0 0.55n {vdd})
xsaebuf saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
c_sae sae 0 65f
xenbuf sae 0 0 vdd vdd en sky130_fd_sc_hd__buf_4
c_en en 0 55f

xsa bl blb sae sa sab vdd 0 alsrep_sense_amp
xlatch sa sab en dout vdd 0 alsrep_output_latch
xload dout 0 0 vdd vdd doutb sky130_fd_sc_hd__inv_1
c_dout dout 0 10f

.control
* bracket first, then halve the interval a fixed number of times. The range of +-400 mV
* keeps an amplifier with minimum input devices measurable, and 12 halvings leave the
* 0.2 mV grid of +-100 mV and 10 halvings, so an offset inside +-100 mV reads the same.
let low = -0.4
let high = 0.4
let bracket = 0

alter vpos dc = 0.2
alter vneg dc = -0.2
tran 2p 2n
meas tran sa_high find v(sa) at=1.9n
meas tran sab_high find v(sab) at=1.9n
if sa_high > sab_high
  let bracket = bracket + 1
end
destroy all

alter vpos dc = -0.2
alter vneg dc = 0.2
tran 2p 2n
meas tran sa_low find v(sa) at=1.9n
meas tran sab_low find v(sab) at=1.9n
if sa_low < sab_low
  let bracket = bracket + 1
end
destroy all

let step = 0
while step < 12
  let middle = (low + high) / 2
  let half_up = middle / 2
  let half_down = -middle / 2
  alter vpos dc = $&half_up
  alter vneg dc = $&half_down
  tran 2p 2n
  meas tran sa_end find v(sa) at=1.9n
  meas tran sab_end find v(sab) at=1.9n
  if sa_end > sab_end
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

if bracket = 2
  let offset_mv = 1000 * (low + high) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "offset outside +-400 mV, no figure"
end
rusage totalcputime
.endc
.end
