alsrep standby leakage, idle core with the clock low
.param pattern=0 replica_start=1
.include ../spice/alsrep_core.spice
.include preset.inc
.include leak_preset.inc

* supplies, the bench's own io supply apart from the core's
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* each block group of the core fed through its own zero-volt source, which reads its current
varray_group vdd vdd_array_group 0
vreplica vdd vdd_replica 0
vdecoder vdd vdd_decoder 0
vclock vdd vdd_clock 0
vinput vdd vdd_input 0
vsense vdd vdd_sense 0
voutput vdd vdd_output 0
vwrite vdd vdd_write 0
verror vdd vdd_error 0

* every input held low through the bench buffers, code at 7
xbuf_clk 0 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xbuf_addr0 0 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 0 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 0 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 0 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_we 0 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_wl_en 0 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2
xbuf_din 0 0 0 vio vio din sky130_fd_sc_hd__buf_2
xbuf_code vio 0 0 vio vio code sky130_fd_sc_hd__buf_2

xcore clk addr0 addr1 addr2 addr3 we din din din din din din din din din din din din
+ din din din din wl_en code code code dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 flag
+ vdd_array_group vdd_replica vdd_decoder vdd_clock vdd_input vdd_sense vdd_output vdd_write vdd_error 0 alsrep_core

* next stage on every output
xload_dout0 dout0 0 0 vio vio dout0_next sky130_fd_sc_hd__inv_1
xload_dout1 dout1 0 0 vio vio dout1_next sky130_fd_sc_hd__inv_1
xload_dout2 dout2 0 0 vio vio dout2_next sky130_fd_sc_hd__inv_1
xload_dout3 dout3 0 0 vio vio dout3_next sky130_fd_sc_hd__inv_1
xload_dout4 dout4 0 0 vio vio dout4_next sky130_fd_sc_hd__inv_1
xload_dout5 dout5 0 0 vio vio dout5_next sky130_fd_sc_hd__inv_1
xload_dout6 dout6 0 0 vio vio dout6_next sky130_fd_sc_hd__inv_1
xload_dout7 dout7 0 0 vio vio dout7_next sky130_fd_sc_hd__inv_1
xload_dout8 dout8 0 0 vio vio dout8_next sky130_fd_sc_hd__inv_1
xload_dout9 dout9 0 0 vio vio dout9_next sky130_fd_sc_hd__inv_1
xload_dout10 dout10 0 0 vio vio dout10_next sky130_fd_sc_hd__inv_1
xload_dout11 dout11 0 0 vio vio dout11_next sky130_fd_sc_hd__inv_1
xload_dout12 dout12 0 0 vio vio dout12_next sky130_fd_sc_hd__inv_1
xload_dout13 dout13 0 0 vio vio dout13_next sky130_fd_sc_hd__inv_1
xload_dout14 dout14 0 0 vio vio dout14_next sky130_fd_sc_hd__inv_1
xload_dout15 dout15 0 0 vio vio dout15_next sky130_fd_sc_hd__inv_1
xload_flag flag 0 0 vio vio flag_next sky130_fd_sc_hd__inv_1

* the array alone on its own supply, for its share, bitlines precharged and wordlines low
varray vdd_array 0 {vdd}
xarray abl0 abl1 abl2 abl3 abl4 abl5 abl6 abl7 abl8 abl9 abl10 abl11 abl12 abl13 abl14 abl15
+ ablb0 ablb1 ablb2 ablb3 ablb4 ablb5 ablb6 ablb7 ablb8 ablb9 ablb10 ablb11 ablb12 ablb13 ablb14 ablb15
+ arbl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_array 0 alsrep_array

* no operating point: storage is preset and the periphery settles within the first 15 ns
.tran 100p 20n uic
.control
run
meas tran core_current avg i(vcore) from=15n to=20n
meas tran array_current avg i(varray) from=15n to=20n
let leak_na_per_bit = -1e9 * core_current / 256
let array_leak_na_per_bit = -1e9 * array_current / 256
echo "leak_na_per_bit = $&leak_na_per_bit"
echo "array_leak_na_per_bit = $&array_leak_na_per_bit"

* each block group of the core
meas tran array_group_current avg i(varray_group) from=15n to=20n
meas tran replica_group_current avg i(vreplica) from=15n to=20n
meas tran decoder_group_current avg i(vdecoder) from=15n to=20n
meas tran clock_group_current avg i(vclock) from=15n to=20n
meas tran input_group_current avg i(vinput) from=15n to=20n
meas tran sense_group_current avg i(vsense) from=15n to=20n
meas tran output_group_current avg i(voutput) from=15n to=20n
meas tran write_group_current avg i(vwrite) from=15n to=20n
meas tran error_group_current avg i(verror) from=15n to=20n
let array_group_na_per_bit = 1e9 * array_group_current / 256
let replica_group_na_per_bit = 1e9 * replica_group_current / 256
let decoder_group_na_per_bit = 1e9 * decoder_group_current / 256
let clock_group_na_per_bit = 1e9 * clock_group_current / 256
let input_group_na_per_bit = 1e9 * input_group_current / 256
let sense_group_na_per_bit = 1e9 * sense_group_current / 256
let output_group_na_per_bit = 1e9 * output_group_current / 256
let write_group_na_per_bit = 1e9 * write_group_current / 256
let error_group_na_per_bit = 1e9 * error_group_current / 256
echo "array_group_na_per_bit = $&array_group_na_per_bit"
echo "replica_group_na_per_bit = $&replica_group_na_per_bit"
echo "decoder_group_na_per_bit = $&decoder_group_na_per_bit"
echo "clock_group_na_per_bit = $&clock_group_na_per_bit"
echo "input_group_na_per_bit = $&input_group_na_per_bit"
echo "sense_group_na_per_bit = $&sense_group_na_per_bit"
echo "output_group_na_per_bit = $&output_group_na_per_bit"
echo "write_group_na_per_bit = $&write_group_na_per_bit"
echo "error_group_na_per_bit = $&error_group_na_per_bit"
rusage totalcputime
.endc
.end
