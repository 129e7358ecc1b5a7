* alsrep core: array, periphery and timing, with code as an input
.include alsrep_array.spice
.subckt alsrep_core clk addr0 addr1 addr2 addr3 we din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 wl_en code0 code1 code2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 flag vdd_array vdd_replica vdd_decoder vdd_clock vdd_input vdd_sense vdd_output vdd_write vdd_error vss

* request latches
xlat_addr0 addr0 lat_open a_l0 vdd_input vss alsrep_input_latch
xlat_addr1 addr1 lat_open a_l1 vdd_input vss alsrep_input_latch
xlat_addr2 addr2 lat_open a_l2 vdd_input vss alsrep_input_latch
xlat_addr3 addr3 lat_open a_l3 vdd_input vss alsrep_input_latch
xlat_we we lat_open we_l vdd_input vss alsrep_input_latch
xlat_wl_en wl_en lat_open wlen_l vdd_input vss alsrep_input_latch
xlat_code0 code0 lat_open code_l0 vdd_input vss alsrep_input_latch
xlat_code1 code1 lat_open code_l1 vdd_input vss alsrep_input_latch
xlat_code2 code2 lat_open code_l2 vdd_input vss alsrep_input_latch
xlat_din0 din0 lat_open din_l0 vdd_input vss alsrep_input_latch
xlat_din1 din1 lat_open din_l1 vdd_input vss alsrep_input_latch
xlat_din2 din2 lat_open din_l2 vdd_input vss alsrep_input_latch
xlat_din3 din3 lat_open din_l3 vdd_input vss alsrep_input_latch
xlat_din4 din4 lat_open din_l4 vdd_input vss alsrep_input_latch
xlat_din5 din5 lat_open din_l5 vdd_input vss alsrep_input_latch
xlat_din6 din6 lat_open din_l6 vdd_input vss alsrep_input_latch
xlat_din7 din7 lat_open din_l7 vdd_input vss alsrep_input_latch
xlat_din8 din8 lat_open din_l8 vdd_input vss alsrep_input_latch
xlat_din9 din9 lat_open din_l9 vdd_input vss alsrep_input_latch
xlat_din10 din10 lat_open din_l10 vdd_input vss alsrep_input_latch
xlat_din11 din11 lat_open din_l11 vdd_input vss alsrep_input_latch
xlat_din12 din12 lat_open din_l12 vdd_input vss alsrep_input_latch
xlat_din13 din13 lat_open din_l13 vdd_input vss alsrep_input_latch
xlat_din14 din14 lat_open din_l14 vdd_input vss alsrep_input_latch
xlat_din15 din15 lat_open din_l15 vdd_input vss alsrep_input_latch
c_lat_open lat_open vss 15f

* timing and enables
xclock clk rwl0 we_l wlen_l wl_en sae lat_open pch_b pd_clk wl_en_eff wen oen arm vdd_clock vss alsrep_clock_gen

* row decoder
xpredecode pd_clk a_l0 a_l1 a_l2 a_l3 pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd_decoder vss alsrep_predecode
xrow0 pa0 pb0 wl_en_eff wl0 vdd_decoder vss alsrep_wordline_driver
xrow1 pa1 pb0 wl_en_eff wl1 vdd_decoder vss alsrep_wordline_driver
xrow2 pa2 pb0 wl_en_eff wl2 vdd_decoder vss alsrep_wordline_driver
xrow3 pa3 pb0 wl_en_eff wl3 vdd_decoder vss alsrep_wordline_driver
xrow4 pa0 pb1 wl_en_eff wl4 vdd_decoder vss alsrep_wordline_driver
xrow5 pa1 pb1 wl_en_eff wl5 vdd_decoder vss alsrep_wordline_driver
xrow6 pa2 pb1 wl_en_eff wl6 vdd_decoder vss alsrep_wordline_driver
xrow7 pa3 pb1 wl_en_eff wl7 vdd_decoder vss alsrep_wordline_driver
xrow8 pa0 pb2 wl_en_eff wl8 vdd_decoder vss alsrep_wordline_driver
xrow9 pa1 pb2 wl_en_eff wl9 vdd_decoder vss alsrep_wordline_driver
xrow10 pa2 pb2 wl_en_eff wl10 vdd_decoder vss alsrep_wordline_driver
xrow11 pa3 pb2 wl_en_eff wl11 vdd_decoder vss alsrep_wordline_driver
xrow12 pa0 pb3 wl_en_eff wl12 vdd_decoder vss alsrep_wordline_driver
xrow13 pa1 pb3 wl_en_eff wl13 vdd_decoder vss alsrep_wordline_driver
xrow14 pa2 pb3 wl_en_eff wl14 vdd_decoder vss alsrep_wordline_driver
xrow15 pa3 pb3 wl_en_eff wl15 vdd_decoder vss alsrep_wordline_driver

* replica timing
xreplica_select pd_clk code_l0 code_l1 code_l2 wl_en_eff rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 vdd_replica vss alsrep_replica_select
xdummy wen rbl vdd_replica vss alsrep_dummy_driver
xbuffer rbl sae vdd_replica vss alsrep_replica_buffer

* array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 pch_b vdd_array vss alsrep_array

* columns
xwrite0 din_l0 wen bl0 blb0 vdd_write vss alsrep_write_driver
xwrite1 din_l1 wen bl1 blb1 vdd_write vss alsrep_write_driver
xwrite2 din_l2 wen bl2 blb2 vdd_write vss alsrep_write_driver
xwrite3 din_l3 wen bl3 blb3 vdd_write vss alsrep_write_driver
xwrite4 din_l4 wen bl4 blb4 vdd_write vss alsrep_write_driver
xwrite5 din_l5 wen bl5 blb5 vdd_write vss alsrep_write_driver
xwrite6 din_l6 wen bl6 blb6 vdd_write vss alsrep_write_driver
xwrite7 din_l7 wen bl7 blb7 vdd_write vss alsrep_write_driver
xwrite8 din_l8 wen bl8 blb8 vdd_write vss alsrep_write_driver
xwrite9 din_l9 wen bl9 blb9 vdd_write vss alsrep_write_driver
xwrite10 din_l10 wen bl10 blb10 vdd_write vss alsrep_write_driver
xwrite11 din_l11 wen bl11 blb11 vdd_write vss alsrep_write_driver
xwrite12 din_l12 wen bl12 blb12 vdd_write vss alsrep_write_driver
xwrite13 din_l13 wen bl13 blb13 vdd_write vss alsrep_write_driver
xwrite14 din_l14 wen bl14 blb14 vdd_write vss alsrep_write_driver
xwrite15 din_l15 wen bl15 blb15 vdd_write vss alsrep_write_driver
xsense0 bl0 blb0 sae sa0 sab0 vdd_sense vss alsrep_sense_amp
xsense1 bl1 blb1 sae sa1 sab1 vdd_sense vss alsrep_sense_amp
xsense2 bl2 blb2 sae sa2 sab2 vdd_sense vss alsrep_sense_amp
xsense3 bl3 blb3 sae sa3 sab3 vdd_sense vss alsrep_sense_amp
xsense4 bl4 blb4 sae sa4 sab4 vdd_sense vss alsrep_sense_amp
xsense5 bl5 blb5 sae sa5 sab5 vdd_sense vss alsrep_sense_amp
xsense6 bl6 blb6 sae sa6 sab6 vdd_sense vss alsrep_sense_amp
xsense7 bl7 blb7 sae sa7 sab7 vdd_sense vss alsrep_sense_amp
xsense8 bl8 blb8 sae sa8 sab8 vdd_sense vss alsrep_sense_amp
xsense9 bl9 blb9 sae sa9 sab9 vdd_sense vss alsrep_sense_amp
xsense10 bl10 blb10 sae sa10 sab10 vdd_sense vss alsrep_sense_amp
xsense11 bl11 blb11 sae sa11 sab11 vdd_sense vss alsrep_sense_amp
xsense12 bl12 blb12 sae sa12 sab12 vdd_sense vss alsrep_sense_amp
xsense13 bl13 blb13 sae sa13 sab13 vdd_sense vss alsrep_sense_amp
xsense14 bl14 blb14 sae sa14 sab14 vdd_sense vss alsrep_sense_amp
xsense15 bl15 blb15 sae sa15 sab15 vdd_sense vss alsrep_sense_amp
xout0 sa0 sab0 oen dout0 vdd_output vss alsrep_output_latch
xout1 sa1 sab1 oen dout1 vdd_output vss alsrep_output_latch
xout2 sa2 sab2 oen dout2 vdd_output vss alsrep_output_latch
xout3 sa3 sab3 oen dout3 vdd_output vss alsrep_output_latch
xout4 sa4 sab4 oen dout4 vdd_output vss alsrep_output_latch
xout5 sa5 sab5 oen dout5 vdd_output vss alsrep_output_latch
xout6 sa6 sab6 oen dout6 vdd_output vss alsrep_output_latch
xout7 sa7 sab7 oen dout7 vdd_output vss alsrep_output_latch
xout8 sa8 sab8 oen dout8 vdd_output vss alsrep_output_latch
xout9 sa9 sab9 oen dout9 vdd_output vss alsrep_output_latch
xout10 sa10 sab10 oen dout10 vdd_output vss alsrep_output_latch
xout11 sa11 sab11 oen dout11 vdd_output vss alsrep_output_latch
xout12 sa12 sab12 oen dout12 vdd_output vss alsrep_output_latch
xout13 sa13 sab13 oen dout13 vdd_output vss alsrep_output_latch
xout14 sa14 sab14 oen dout14 vdd_output vss alsrep_output_latch
xout15 sa15 sab15 oen dout15 vdd_output vss alsrep_output_latch

* error flag
xerror sae clk arm flag vdd_error vss alsrep_error_gate

* wires between blocks, estimated until the assembled core is extracted
* pch_b from the clock generator to the array's pin, 30 um; the array's own extraction
* holds the rest of that net
c_pch_b pch_b vss 5f
c_pd_clk pd_clk vss 15f
c_wl_en_eff wl_en_eff vss 15f
c_wen wen vss 20f
c_oen oen vss 15f
c_pa0 pa0 vss 10f
c_pa1 pa1 vss 10f
c_pa2 pa2 vss 10f
c_pa3 pa3 vss 10f
c_pb0 pb0 vss 10f
c_pb1 pb1 vss 10f
c_pb2 pb2 vss 10f
c_pb3 pb3 vss 10f
c_sae sae vss 20f
.ends alsrep_core
