* alkor_top: modulator, clock buffer and the controller through d_cosim
* the deck defines the d_cosim model alkor_ctrl_model, which runs the compiled alkor_ctrl

.subckt alkor_top vinp vinn clk rst_n cal_en outp outn cal trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid overrange vref vdd vss

* the modulator first, so that its ota keeps the trim bench's mismatch draw
xmod vinp vinn outp outn bit clkm cal trim4 trim3 trim2 trim1 trim0 vref vdd vss alkor_mod

* clock tree
xclkbuf clkm clk vdd vss sg13g2_buf_2
xbitbuf bitd bit vdd vss sg13g2_buf_1

* controller
* thresholds equal, because a gap between them gives x states that verilog counts as extra edges
abridge_in [clkm rst_n cal_en bitd] [dclk drst dcalen dbit] alkor_bridge_in
.model alkor_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
actrl [dclk drst dcalen dbit] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid dovr]
+ alkor_ctrl_model
abridge_out [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal] [ntrim4 ntrim3 ntrim2 ntrim1 ntrim0 ncal] alkor_bridge_out
.model alkor_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* kit inverters buffer every bridge output that reaches an analog block
xbt4a btrim4 ntrim4 vdd vss sg13g2_inv_1
xbt4b trim4 btrim4 vdd vss sg13g2_inv_1
xbt3a btrim3 ntrim3 vdd vss sg13g2_inv_1
xbt3b trim3 btrim3 vdd vss sg13g2_inv_1
xbt2a btrim2 ntrim2 vdd vss sg13g2_inv_1
xbt2b trim2 btrim2 vdd vss sg13g2_inv_1
xbt1a btrim1 ntrim1 vdd vss sg13g2_inv_1
xbt1b trim1 btrim1 vdd vss sg13g2_inv_1
xbt0a btrim0 ntrim0 vdd vss sg13g2_inv_1
xbt0b trim0 btrim0 vdd vss sg13g2_inv_1
xbca bcal ncal vdd vss sg13g2_inv_1
xbcb cal bcal vdd vss sg13g2_inv_1

* result pins, observed only
abridge_data [dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid dovr]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid overrange] alkor_bridge_out
.ends alkor_top
