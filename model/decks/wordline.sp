alsrep model characterisation, clock to wordline and replica wordline
.include HEADER
.include NETLIST
.include PARAMETERS
.param t_start=3n
.include ARRAY_PRESET

vsupply vdd 0 {vdd}
vio vio 0 {vdd}

* clock through two bench buffers, first edge once the presets (uic) have settled
vclk clk_source 0 pulse(0 {vdd} {t_start} 100p 100p 5n 10n)
xclk1 clk_source 0 0 vio vio clk_buffered sky130_fd_sc_hd__buf_2
xclk2 clk_buffered 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* read of row 15, requests held from the start
vaddr addr_source 0 {vdd}
vwe we_source 0 0
vwl_en wl_en_source 0 {vdd}
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_source 0 {vdd*floor(code/4)}
xbuf_addr0 addr_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 addr_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xbuf_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xbuf_wl_en wl_en_source 0 0 vio vio wl_en sky130_fd_sc_hd__buf_2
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
c_lat_open lat_open 0 15f

* 16 write data latches stand on lat_open as in the core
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
xlat_din15 0 lat_open din_l15 vdd 0 alsrep_input_latch

* timing, with SAE held low because only the rising edge of the lines is wanted
xbuf_sae 0 0 0 vio vio sae sky130_fd_sc_hd__buf_2
xclock clk rwl0 we_l wlen_l wl_en sae lat_open pch_b pd_clk wl_en_eff wen oen arm vdd 0 alsrep_clock_gen
* wires between blocks, as alsrep_core estimates them
c_pd_clk pd_clk 0 15f
c_wl_en_eff wl_en_eff 0 15f
c_wen wen 0 20f
c_oen oen 0 15f
c_pa0 pa0 0 10f
c_pa1 pa1 0 10f
c_pa2 pa2 0 10f
c_pa3 pa3 0 10f
c_pb0 pb0 0 10f
c_pb1 pb1 0 10f
c_pb2 pb2 0 10f
c_pb3 pb3 0 10f
* pch_b from the clock generator to the array's pin; the array's extraction holds the rest
c_pch_b pch_b 0 5f
* write and output latch enables of the 16 columns, at 1.4 fF per um of gate width
c_wen_columns wen 0 24f
c_oen_columns oen 0 28f

* row decoder and replica select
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
xreplica_select pd_clk code_l0 code_l1 code_l2 wl_en_eff rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 vdd 0 alsrep_replica_select

* the extracted array as the wordline load, its bitlines free
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 pch_b vdd 0 alsrep_array

.save v(clk) v(wl15) v(rwl0) v(rbl)
.tran 20p {t_start+2.5n} uic

.control
run
let supply = @vsupply[dc]
let half = 0.5*supply
meas tran rise when v(clk)=$&half rise=1
meas tran wordline when v(wl15)=$&half rise=1
meas tran replica when v(rwl0)=$&half rise=1
let t_wl_ns = 1e9*(wordline - rise)
let dt_wl_ns = 1e9*(wordline - replica)
echo "t_wl_ns = $&t_wl_ns"
echo "dt_wl_ns = $&dt_wl_ns"
.endc
.end
