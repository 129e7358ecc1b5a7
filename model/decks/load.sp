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

* the devices that the sense deck puts on each bitline and on rbl, so that it can make
* up the rest of c_bl and c_rbl with a capacitor
xpch_part bl_part blb_part pch_b vdd alsrep_precharge
xcell_part bl_part blb_part 0 cell_q cell_qb vdd 0 alsrep_bitcell
xsense_part bl_part blb_part 0 sa_part sab_part vdd 0 alsrep_sense_amp
xpch_rpart rbl_part vdd pch_b vdd alsrep_precharge
xrcell_part0 rbl_part vdd 0 rq_part0 rqb_part0 vdd 0 alsrep_bitcell
xrcell_part1 rbl_part vdd 0 rq_part1 rqb_part1 vdd 0 alsrep_bitcell
xrcell_part2 rbl_part vdd 0 rq_part2 rqb_part2 vdd 0 alsrep_bitcell
xrcell_part3 rbl_part vdd 0 rq_part3 rqb_part3 vdd 0 alsrep_bitcell
xrcell_part4 rbl_part vdd 0 rq_part4 rqb_part4 vdd 0 alsrep_bitcell
xrcell_part5 rbl_part vdd 0 rq_part5 rqb_part5 vdd 0 alsrep_bitcell
xrcell_part6 rbl_part vdd 0 rq_part6 rqb_part6 vdd 0 alsrep_bitcell
xrcell_part7 rbl_part vdd 0 rq_part7 rqb_part7 vdd 0 alsrep_bitcell
xdummy_part 0 rbl_part vdd 0 alsrep_dummy_driver
xbuffer_part rbl_part sae_part vdd 0 alsrep_replica_buffer
c_sae_part sae_part 0 110f
.ic v(cell_q)={vdd} v(cell_qb)=0
.ic v(rq_part0)=0 v(rq_part1)=0 v(rq_part2)=0 v(rq_part3)=0 v(rq_part4)=0 v(rq_part5)=0
+ v(rq_part6)=0 v(rq_part7)=0 v(rqb_part0)={vdd} v(rqb_part1)={vdd} v(rqb_part2)={vdd}
+ v(rqb_part3)={vdd} v(rqb_part4)={vdd} v(rqb_part5)={vdd} v(rqb_part6)={vdd} v(rqb_part7)={vdd}

* equal 20 uA sinks from 2.5 ns
ibl bl15 0 pwl(0 0 2.5n 0 2.51n 20u)
irbl rbl 0 pwl(0 0 2.5n 0 2.51n 20u)
ibl_part blb_part 0 pwl(0 0 2.5n 0 2.51n 20u)
irbl_part rbl_part 0 pwl(0 0 2.5n 0 2.51n 20u)

.save v(bl15) v(rbl) v(blb_part) v(rbl_part)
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
meas tran part_start when v(blb_part)=$&upper fall=1 td=2.4n
meas tran part_end when v(blb_part)=$&lower fall=1 td=2.4n
meas tran rpart_start when v(rbl_part)=$&upper fall=1 td=2.4n
meas tran rpart_end when v(rbl_part)=$&lower fall=1 td=2.4n
let c_bl_ff = 1e15*20e-6*(bl_end - bl_start)/(upper - lower)
let c_rbl_ff = 1e15*20e-6*(rbl_end - rbl_start)/(upper - lower)
let c_bl_part_ff = 1e15*20e-6*(part_end - part_start)/(upper - lower)
let c_rbl_part_ff = 1e15*20e-6*(rpart_end - rpart_start)/(upper - lower)
echo "c_bl_ff = $&c_bl_ff"
echo "c_rbl_ff = $&c_rbl_ff"
echo "c_bl_part_ff = $&c_bl_part_ff"
echo "c_rbl_part_ff = $&c_rbl_part_ff"
.endc
.end
