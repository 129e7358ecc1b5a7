alsrep model characterisation, cell read current and replica buffer trip point
.include HEADER
.include NETLIST

vsupply vdd 0 {vdd}

* read cell holding 0 on the bl side, bitline swept down from the supply
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl q qb vdd 0 alsrep_bitcell
.nodeset v(q)=0 v(qb)={vdd}

* replica buffer alone, input swept
vrbl rbl 0 {vdd}
xbuffer rbl sae vdd 0 alsrep_replica_buffer

.control
let supply = @vsupply[dc]
let half = 0.5*supply
dc vbl $&supply 0 -10m
let current = -1e6*i(vbl)
wrdata cell_current.txt current
dc vrbl 0 $&supply 1m
meas dc v_trip when v(sae)=$&half cross=1
echo "v_trip_v = $&v_trip"
.endc
.end
