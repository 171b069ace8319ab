* sneck-phase top
.subckt sneck_phase ref_in ck ck90 rst_n reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15
+ reg_we reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 reg_rdata8 reg_rdata9 reg_rdata10 reg_rdata11 reg_rdata12 reg_rdata13 reg_rdata14 reg_rdata15
+ lock cal_err refclk vctrl fbclk vdd vss

* analog blocks
xanalog ref_in ck ck90 refclk fb fbclk late vctrl band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 p0 p1 p2 win bias_en
+ cal_en cal_clr calq0 calq1 calq2 calq3 vdd vss pll_top

* calibration and control logic, the stock flow's gate netlist
xlogic refclk fb rst_n late calq0 calq1 calq2 calq3 reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15
+ reg_we reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 reg_rdata8 reg_rdata9 reg_rdata10 reg_rdata11 reg_rdata12 reg_rdata13 reg_rdata14 reg_rdata15
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 p0 p1 p2 win
+ bias_en cal_en cal_clr lock cal_err vdd vss pll_ctrl
.ends sneck_phase
