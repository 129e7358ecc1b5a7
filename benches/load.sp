alsrep bitline and replica bitline load, discharged by equal currents with precharge off
.include ../spice/alsrep_array.spice
.include leak_preset.inc

vsupply vdd 0 {vdd}

* precharge on for the first nanosecond, then off with every wordline low
vpch pch_b 0 pwl(0 0 1n 0 1.1n {vdd})

* the array and what the core hangs on column 0 and on rbl
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b vdd 0 alsrep_array
xsense bl0 blb0 0 sa sab vdd 0 alsrep_sense_amp
xwrite 0 0 bl0 blb0 vdd 0 alsrep_write_driver
xdummy 0 rbl vdd 0 alsrep_dummy_driver
xbuffer rbl sae vdd 0 alsrep_replica_buffer
c_sae sae 0 90f
c_sae_wire sae 0 20f

* equal 20 uA sinks on bl0 and rbl from 1.5 ns
ibl bl0 0 pwl(0 0 1.5n 0 1.51n 20u)
irbl rbl 0 pwl(0 0 1.5n 0 1.51n 20u)

.save v(bl0) v(rbl) v(pch_b)
.tran 10p 4n uic

.control
run
meas tran bl_start when v(bl0)=1.5 fall=1
meas tran bl_end when v(bl0)=0.9 fall=1
meas tran rbl_start when v(rbl)=1.5 fall=1
meas tran rbl_end when v(rbl)=0.9 fall=1
let c_bl_ff = 1e15 * 20e-6 * (bl_end - bl_start) / 0.6
let c_rbl_ff = 1e15 * 20e-6 * (rbl_end - rbl_start) / 0.6
echo "c_bl_ff = $&c_bl_ff"
echo "c_rbl_ff = $&c_rbl_ff"
rusage totalcputime
.endc
.end
