* conversion bench body, included by conv.sp and conv1024.sp with the controller and its length
.param vind=0
.param rsource=1k
.param held=0

* supplies and reference through their source impedance, bypassed at the pins
vsupply vdds 0 {vdd}
rsupply vdds vdd 1
csupply vdd 0 100n
vrefsrc vrefs 0 {vref}
rrefsrc vrefs vref 10
crefsrc vref 0 100n

* differential input about vref/2
vinps vinps 0 {vref/2 + vind/2}
vinns vinns 0 {vref/2 - vind/2}
rinp vinps vinp {rsource}
rinn vinns vinn {rsource}

* bench clock, 2 mhz with 2 ns edges
vclk clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clks clk 200
* the clock pin carries its net's 1 pF: unloaded, the pin follows the ramp so exactly that
* the time step grows into the buffer's switching and then collapses
cclk clk 0 1p
vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rsts rst_n 1k
vcalen cal_en 0 0

xtop vinp vinn clk rst_n cal_en outp outn cal trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid overrange vref vdd 0 alkor_top

* power-up with the clock stopped: these lines only choose which of its two stable states the
* flip-flop's master latch takes in the operating point, and the comparator latch agrees with it;
* the held bit drives the dac, and with no dc path of its own the integrator sits clipped on that
* bit's side
.ic v(xtop.xmod.xdac.master)={held*vdd} v(xtop.xmod.xdac.masterb)={(1-held)*vdd}
.ic v(xtop.xmod.xdac.slave)={held*vdd} v(xtop.xmod.xdac.slaveb)={(1-held)*vdd}
.ic v(xtop.xmod.q)={held*vdd} v(xtop.xmod.qb)={(1-held)*vdd}
.csparam vind={vind}
.csparam held={held}
.csparam vref={vref}
.csparam vdd={vdd}
.csparam clocks={clocks}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* two time points can fall closer than ten digits resolve
set numdgt=15
save vsupply#branch vrefsrc#branch valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 overrange
save v(outp) v(outn) v(xtop.xmod.vgp) v(xtop.xmod.vgn) v(xtop.bit)

* the run ends when valid falls after the first conversion; the limit, past the latest valid
* that a count started again at its last clock can give, only ends a run in which valid never
* comes
stop when v(valid) > 0.5
let limit = 2.5u + (64 + 2 * clocks) * 500n
* steps of up to 10 ns between the edges: against 2 ns they moved the corrected count by 1e-5
* and saved a fifth of the time, and 25 ns stopped three of eighteen runs on a time step too
* small
tran 2n $&limit 0 10n
delete all
stop when v(valid) < 0.5
resume
let stop = time[length(time) - 1]

meas tran tvalid when v(valid)=0.5 rise=1
let average_end = stop - 1.5u
meas tran idd avg vsupply#branch from=17u to=$&average_end
meas tran iref avg vrefsrc#branch from=17u to=$&average_end
* no valid strobe, no count
let count = 0 * tvalid
let weight = 1
foreach node data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
  meas tran level find v($node) when v(valid)=0.5 fall=1
  if level > 0.5
    let count = count + weight
  end
  let weight = weight * 2
end
let ideal = clocks * (1 + vind / vref) / 2
let count_error = count - ideal
let idd_ua = -(idd + iref) * 1e6
let tvalid_us = tvalid * 1e6
echo "count = $&count"
echo "count_ideal = $&ideal"
echo "count_error = $&count_error"
echo "idd_ua = $&idd_ua"
echo "valid_us = $&tvalid_us"

* integrator state and bit for the corrected count (conv_post.py)
echo "clocks = $&clocks" > conv_count.txt
echo "count = $&count" >> conv_count.txt
echo "count_ideal = $&ideal" >> conv_count.txt
let start_bit = v(xtop.bit)[0] / vdd
echo "held = $&held" >> conv_count.txt
echo "start_bit = $&start_bit" >> conv_count.txt
let outp = v(outp)
let outn = v(outn)
let vgp = v(xtop.xmod.vgp)
let vgn = v(xtop.xmod.vgn)
let bit = v(xtop.bit)
wrdata conv.dat outp outn vgp vgn bit valid
.endc
