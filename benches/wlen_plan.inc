* typed by benches/make_wlen.py; edit the script, not this file
* cycles: 0 write 3 blocked, 1 write 5 blocked, 2 write 10 blocked, 3 read 0, 4 write 12 blocked
* 5 write 6 blocked, 6 write 0 blocked, 7 write 15 blocked, 8 write 1 blocked, 9 cut write 9
* 10 write 14 blocked, 11 write 4 blocked, 12 write 11 blocked, 13 write 2 blocked, 14 write 13 blocked
* 15 write 8 blocked, 16 write 9 blocked, 17 write 7 blocked, 18 write 7
vclk clk_source 0 pwl(0.000n 0 5.000n 0 5.100n {vdd} 7.500n {vdd} 7.600n 0 12.500n 0
+ 12.600n {vdd} 15.000n {vdd} 15.100n 0 20.000n 0 20.100n {vdd} 22.500n {vdd}
+ 22.600n 0 27.500n 0 27.600n {vdd} 32.500n {vdd} 32.600n 0 37.500n 0
+ 37.600n {vdd} 40.000n {vdd} 40.100n 0 45.000n 0 45.100n {vdd} 47.500n {vdd}
+ 47.600n 0 52.500n 0 52.600n {vdd} 55.000n {vdd} 55.100n 0 60.000n 0
+ 60.100n {vdd} 62.500n {vdd} 62.600n 0 67.500n 0 67.600n {vdd} 70.000n {vdd}
+ 70.100n 0 75.000n 0 75.100n {vdd} 80.000n {vdd} 80.100n 0 85.000n 0
+ 85.100n {vdd} 87.500n {vdd} 87.600n 0 92.500n 0 92.600n {vdd} 95.000n {vdd}
+ 95.100n 0 100.000n 0 100.100n {vdd} 102.500n {vdd} 102.600n 0 107.500n 0
+ 107.600n {vdd} 110.000n {vdd} 110.100n 0 115.000n 0 115.100n {vdd} 117.500n {vdd}
+ 117.600n 0 122.500n 0 122.600n {vdd} 125.000n {vdd} 125.100n 0 130.000n 0
+ 130.100n {vdd} 132.500n {vdd} 132.600n 0 137.500n 0 137.600n {vdd} 140.000n {vdd}
+ 140.100n 0 145.000n 0 145.100n {vdd} 150.000n {vdd} 150.100n 0)
vaddr0 addr0_source 0 pwl(0.000n {vdd} 12.850n {vdd} 12.950n 0 52.850n 0 52.950n {vdd} 75.350n {vdd}
+ 75.450n 0 92.850n 0 92.950n {vdd} 100.350n {vdd} 100.450n 0 107.850n 0
+ 107.950n {vdd} 115.350n {vdd} 115.450n 0 122.850n 0 122.950n {vdd})
vaddr1 addr1_source 0 pwl(0.000n {vdd} 5.350n {vdd} 5.450n 0 12.850n 0 12.950n {vdd} 20.350n {vdd}
+ 20.450n 0 37.850n 0 37.950n {vdd} 45.350n {vdd} 45.450n 0 52.850n 0
+ 52.950n {vdd} 60.350n {vdd} 60.450n 0 75.350n 0 75.450n {vdd} 85.350n {vdd}
+ 85.450n 0 92.850n 0 92.950n {vdd} 107.850n {vdd} 107.950n 0 130.350n 0
+ 130.450n {vdd})
vaddr2 addr2_source 0 pwl(0.000n 0 5.350n 0 5.450n {vdd} 12.850n {vdd} 12.950n 0 27.850n 0
+ 27.950n {vdd} 45.350n {vdd} 45.450n 0 52.850n 0 52.950n {vdd} 60.350n {vdd}
+ 60.450n 0 75.350n 0 75.450n {vdd} 92.850n {vdd} 92.950n 0 107.850n 0
+ 107.950n {vdd} 115.350n {vdd} 115.450n 0 130.350n 0 130.450n {vdd})
vaddr3 addr3_source 0 pwl(0.000n 0 12.850n 0 12.950n {vdd} 20.350n {vdd} 20.450n 0 27.850n 0
+ 27.950n {vdd} 37.850n {vdd} 37.950n 0 52.850n 0 52.950n {vdd} 60.350n {vdd}
+ 60.450n 0 67.850n 0 67.950n {vdd} 85.350n {vdd} 85.450n 0 92.850n 0
+ 92.950n {vdd} 100.350n {vdd} 100.450n 0 107.850n 0 107.950n {vdd} 130.350n {vdd}
+ 130.450n 0)
vwe we_source 0 pwl(0.000n {vdd} 20.350n {vdd} 20.450n 0 27.850n 0 27.950n {vdd})
vdin_even din_even_source 0 pwl(0.000n {vdd*pattern} 12.850n {vdd*pattern} 12.950n {vdd*(1-pattern)} 52.850n {vdd*(1-pattern)} 52.950n {vdd*pattern} 75.350n {vdd*pattern}
+ 75.450n {vdd*(1-pattern)} 92.850n {vdd*(1-pattern)} 92.950n {vdd*pattern} 100.350n {vdd*pattern} 100.450n {vdd*(1-pattern)} 107.850n {vdd*(1-pattern)}
+ 107.950n {vdd*pattern} 115.350n {vdd*pattern} 115.450n {vdd*(1-pattern)} 122.850n {vdd*(1-pattern)} 122.950n {vdd*pattern})
vdin_odd din_odd_source 0 pwl(0.000n {vdd*(1-pattern)} 12.850n {vdd*(1-pattern)} 12.950n {vdd*pattern} 52.850n {vdd*pattern} 52.950n {vdd*(1-pattern)} 75.350n {vdd*(1-pattern)}
+ 75.450n {vdd*pattern} 92.850n {vdd*pattern} 92.950n {vdd*(1-pattern)} 100.350n {vdd*(1-pattern)} 100.450n {vdd*pattern} 107.850n {vdd*pattern}
+ 107.950n {vdd*(1-pattern)} 115.350n {vdd*(1-pattern)} 115.450n {vdd*pattern} 122.850n {vdd*pattern} 122.950n {vdd*(1-pattern)})
vwl_en wl_en_source 0 pwl(0.000n 0 22.500n 0 22.600n {vdd} 32.800n {vdd} 32.900n 0 70.050n 0
+ 70.150n {vdd} 75.150n {vdd} 75.250n 0 140.100n 0 140.200n {vdd})
.param stop_ns=151.050
