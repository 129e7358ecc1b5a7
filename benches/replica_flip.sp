alsrep replica flip: the dummy driver writes 0 into the eight switched replica cells at once
.include ../spice/alsrep_array.spice
.include leak_preset.inc

* the switched replica cells power up holding 1, the worst case for the dummy driver
.ic v(xarray.rq0)={vdd} v(xarray.rqb0)=0 v(xarray.rq1)={vdd} v(xarray.rqb1)=0
.ic v(xarray.rq2)={vdd} v(xarray.rqb2)=0 v(xarray.rq3)={vdd} v(xarray.rqb3)=0
.ic v(xarray.rq4)={vdd} v(xarray.rqb4)=0 v(xarray.rq5)={vdd} v(xarray.rqb5)=0
.ic v(xarray.rq6)={vdd} v(xarray.rqb6)=0 v(xarray.rq7)={vdd} v(xarray.rqb7)=0

vsupply vdd 0 {vdd}

* precharge off, then the eight replica wordlines and wen together, as in a write at code 7
vpch pch_b 0 pwl(0 0 0.5n 0 0.6n {vdd})
vrwl rwl 0 pwl(0 0 0.7n 0 0.8n {vdd} 2.5n {vdd} 2.6n 0)
vwen wen 0 pwl(0 0 0.7n 0 0.8n {vdd} 2.5n {vdd} 2.6n 0)

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl rwl rwl rwl rwl rwl rwl rwl pch_b vdd 0 alsrep_array
xdummy wen rbl vdd 0 alsrep_dummy_driver
xbuffer rbl sae vdd 0 alsrep_replica_buffer
c_sae sae 0 90f
c_sae_wire sae 0 20f

.save v(vdd) v(rbl) v(wen) v(xarray.rq0) v(xarray.rqb0) v(xarray.rq7) v(xarray.rqb7)
.tran 10p 3n uic

.control
run
let half = 0.5 * v(vdd)[0]
meas tran wen_mid when v(wen)=$&half rise=1
* a cell has flipped where q and qb cross
meas tran q0_cross when v(xarray.rq0)=v(xarray.rqb0) fall=1
meas tran q7_cross when v(xarray.rq7)=v(xarray.rqb7) fall=1
meas tran q0_end find v(xarray.rq0) at=2.9n
meas tran q7_end find v(xarray.rq7) at=2.9n
let flip0_ps = 1e12 * (q0_cross - wen_mid)
let flip7_ps = 1e12 * (q7_cross - wen_mid)
echo "flip0_ps = $&flip0_ps"
echo "flip7_ps = $&flip7_ps"
rusage totalcputime
.endc
.end
