* conversion bench body, included by conv.sp and conv1024.sp with the controller and its length
.param vind=0
.param rsource=1k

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

* the integrator has no dc path of its own, so it starts discharged, with its outputs at the
* output common mode and the virtual grounds at the input common mode
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(xtop.xmod.vgp)={vref/2} v(xtop.xmod.vgn)={vref/2}
.csparam vind={vind}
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
let stop = 2.5u + (32 + clocks) * 500n
tran 2n $&stop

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
let outp = v(outp)
let outn = v(outn)
let vgp = v(xtop.xmod.vgp)
let vgn = v(xtop.xmod.vgn)
let bit = v(xtop.bit)
wrdata conv.dat outp outn vgp vgn bit valid
.endc
