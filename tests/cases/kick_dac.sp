* stand-in flip-flop and dac drivers: resistive loads only, so that the operating point is
* defined; the kick bench reads nothing behind the comparator
.subckt alkor_dac d db clk bit dacp dacn vref vdd vss
rd d vss 10meg
rdb db vss 10meg
rclk clk vss 10meg
rbit bit vss 1meg
rdacp dacp vss 1meg
rdacn dacn vref 1meg
.ends
