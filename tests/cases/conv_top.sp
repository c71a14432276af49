* stand-in converter: a fixed result on data9 to data0 and one valid pulse, no modulator
* the result is conv_code_before until conv_change and conv_code_after from then on
* valid rises at conv_valid_rise and falls at conv_valid_fall, with 2 ns edges
.subckt alkor_top vinp vinn clk rst_n cal_en outp outn cal trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid overrange vref vdd vss

* 30 ua from vdd and 12 ua from vref
rsupply vdd vss 40k
rreference vref vss 75k

vvalid valid vss pwl(0 0 {conv_valid_rise} 0 {conv_valid_rise + 2n} {vdd}
+ {conv_valid_fall} {vdd} {conv_valid_fall + 2n} 0)
vchange change vss pwl(0 0 {conv_change} 0 {conv_change + 1n} 1)
bcode code vss v = conv_code_before + (conv_code_after - conv_code_before) * u(v(change, vss) - 0.5)

bdata0 data0 vss v = v(vdd, vss) * (floor(v(code, vss) / 1) - 2 * floor(v(code, vss) / 2))
bdata1 data1 vss v = v(vdd, vss) * (floor(v(code, vss) / 2) - 2 * floor(v(code, vss) / 4))
bdata2 data2 vss v = v(vdd, vss) * (floor(v(code, vss) / 4) - 2 * floor(v(code, vss) / 8))
bdata3 data3 vss v = v(vdd, vss) * (floor(v(code, vss) / 8) - 2 * floor(v(code, vss) / 16))
bdata4 data4 vss v = v(vdd, vss) * (floor(v(code, vss) / 16) - 2 * floor(v(code, vss) / 32))
bdata5 data5 vss v = v(vdd, vss) * (floor(v(code, vss) / 32) - 2 * floor(v(code, vss) / 64))
bdata6 data6 vss v = v(vdd, vss) * (floor(v(code, vss) / 64) - 2 * floor(v(code, vss) / 128))
bdata7 data7 vss v = v(vdd, vss) * (floor(v(code, vss) / 128) - 2 * floor(v(code, vss) / 256))
bdata8 data8 vss v = v(vdd, vss) * (floor(v(code, vss) / 256) - 2 * floor(v(code, vss) / 512))
bdata9 data9 vss v = v(vdd, vss) * (floor(v(code, vss) / 512) - 2 * floor(v(code, vss) / 1024))

* loads on the pins that carry no result
rvinp vinp vss 1meg
rvinn vinn vss 1meg
rclk clk vss 1meg
rrst rst_n vss 1meg
rcalen cal_en vss 1meg
routp outp vss 1meg
routn outn vss 1meg
rcal cal vss 1meg
rtrim4 trim4 vss 1meg
rtrim3 trim3 vss 1meg
rtrim2 trim2 vss 1meg
rtrim1 trim1 vss 1meg
rtrim0 trim0 vss 1meg
rover overrange vss 1meg

* the nets that the bench saves for the corrected count, held at rest
rbit bit vss 1meg
xmod vss standin_mod
.ends

.subckt standin_mod vss
rvgp vgp vss 1meg
rvgn vgn vss 1meg

* the comparator and flip-flop latches that the bench sets at power-up
rq q vss 1meg
rqb qb vss 1meg
xdac vss standin_dac
.ends

.subckt standin_dac vss
rmaster master vss 1meg
rmasterb masterb vss 1meg
rslave slave vss 1meg
rslaveb slaveb vss 1meg
.ends
