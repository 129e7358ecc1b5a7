alsrep bitline capacitance of the array, bitline 15 against the replica bitline
.include ../spice/alsrep_array.spice

* precharged and idle: bitlines at the supply, word lines and pch_b off
vdd vdd 0 {vdd}
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 
+ bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 alsrep_array

* each bitline held at the supply through 1 Gohm and driven by a small-signal current
vbl15 bl15_bias 0 {vdd}
rbl15 bl15_bias bl15 1g
ibl15 0 bl15 dc 0 ac 1
vrbl rbl_bias 0 {vdd}
rrbl rbl_bias rbl 1g
irbl 0 rbl dc 0 ac 0

.control
let frequency = 100e6
ac lin 1 $&frequency $&frequency
let c_bl_ff = 1e15/(2*pi*frequency*mag(v(bl15)))
echo "c_bl_ff = $&c_bl_ff"
alter @ibl15[acmag] = 0
alter @irbl[acmag] = 1
ac lin 1 $&frequency $&frequency
let c_rbl_ff = 1e15/(2*pi*ac1.frequency*mag(v(rbl)))
let rbl_error_pct = 100*(c_rbl_ff - ac1.c_bl_ff)/ac1.c_bl_ff
echo "c_rbl_ff = $&c_rbl_ff"
echo "rbl_error_pct = $&rbl_error_pct"
.endc
.end
