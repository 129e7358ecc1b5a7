alsrep model characterisation, bitline and replica bitline load
.include HEADER
.include NETLIST
.include ARRAY_PRESET

vsupply vdd 0 {vdd}

* precharge on for the first 2 ns, which also settle the presets (uic), then off with
* every wordline low
vpch pch_b 0 pwl(0 0 2n 0 2.1n {vdd})

* the array, and what the core hangs on column 15 and on rbl
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b vdd 0 alsrep_array
xsense bl15 blb15 0 sa sab vdd 0 alsrep_sense_amp
xwrite 0 0 bl15 blb15 vdd 0 alsrep_write_driver
xdummy 0 rbl vdd 0 alsrep_dummy_driver
xbuffer rbl sae vdd 0 alsrep_replica_buffer
c_sae sae 0 90f
c_sae_wire sae 0 20f

* equal 20 uA sinks on bl15 and rbl from 2.5 ns
ibl bl15 0 pwl(0 0 2.5n 0 2.51n 20u)
irbl rbl 0 pwl(0 0 2.5n 0 2.51n 20u)

.save v(bl15) v(rbl)
.tran 10p 5.5n uic

.control
run
let supply = @vsupply[dc]
let upper = 0.9*supply
let lower = 0.5*supply
meas tran bl_start when v(bl15)=$&upper fall=1 td=2.4n
meas tran bl_end when v(bl15)=$&lower fall=1 td=2.4n
meas tran rbl_start when v(rbl)=$&upper fall=1 td=2.4n
meas tran rbl_end when v(rbl)=$&lower fall=1 td=2.4n
let c_bl_ff = 1e15*20e-6*(bl_end - bl_start)/(upper - lower)
let c_rbl_ff = 1e15*20e-6*(rbl_end - rbl_start)/(upper - lower)
echo "c_bl_ff = $&c_bl_ff"
echo "c_rbl_ff = $&c_rbl_ff"
.endc
.end
