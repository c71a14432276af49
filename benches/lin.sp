alkor front-end transfer error, integrator drift under the loop's own periodic bit pattern
.param rsource=1k

* level: minority-bit period, negative where the minority bit is a one
.param lin_level=2
.param lin_period={abs(lin_level)}
.param lin_side={lin_level < 0 ? -1 : (lin_period == 2 ? 0 : 1)}
.param lin_vind={lin_side * vref * (1 - 2 / lin_period)}
.param lin_first={lin_level < 0 ? 0 : 1}

* supplies and reference through their source impedance, bypassed at the pins
vsupply vdds 0 {vdd}
rsupply vdds vdd 1
csupply vdd 0 100n
vrefsrc vrefs 0 {vref}
rrefsrc vrefs vref 10
crefsrc vref 0 100n

* differential input about vref/2
vinps vinps 0 {vref/2 + lin_vind/2}
vinns vinns 0 {vref/2 - lin_vind/2}
rinp vinps vinp {rsource}
rinn vinns vinn {rsource}

* bench clock as in the conversion bench, buffered by a kit cell
vclk clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clks clk 200
* the clock pin carries its net's 1 pF: unloaded, the pin follows the ramp so exactly that
* the time step grows into the buffer's switching and then collapses
cclk clk 0 1p
xclkbuf clkm clk vdd 0 sg13g2_buf_2

* the bit pattern replaces the comparator decision, and changes just after each rising edge
vpattern pats 0 pulse({lin_first*vdd} {(1-lin_first)*vdd} 260n 1n 1n 498n {lin_period*500n})
rpattern pats pat 1k
xpatb db pat vdd 0 sg13g2_inv_1
xpat d db vdd 0 sg13g2_inv_1

* front end as in alkor_mod, input switches closed and trim at 10000
xbias ibias_p ibias_n vcm vdd 0 alkor_bias
xrnet vinp vinn dacp dacn vgp vgn outp outn 0 vdd 0 alkor_rnet
xota vgp vgn outp outn outp outn vcm ibias_p ibias_n vdd 0 0 0 0 vdd 0 alkor_ota
xdac d db clkm bit dacp dacn vref vdd 0 alkor_dac

* the comparator is the integrator's real load; its decision is left unused
xcomp outn outp clkm q qb vdd 0 alkor_comp

.ic v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vref/2} v(vgn)={vref/2}

* the comparator's latch starts on a decision, because an operating point that falls back to a
* transient one leaves it at mid-supply
.ic v(q)=0 v(qb)={vdd}

* the flip-flop starts holding the majority bit, so that no extra minority clock shifts the
* integrator away from the range that the loop would give it
.ic v(xdac.master)={lin_first*vdd} v(xdac.masterb)={(1-lin_first)*vdd}
.ic v(xdac.slave)={lin_first*vdd} v(xdac.slaveb)={(1-lin_first)*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* two time points can fall closer than ten digits resolve
set numdgt=15
save v(outp) v(outn) v(vgp) v(vgn) v(bit)

* levels whose ideal ones density is 1/18, 1/6, 1/3, 1/2, 2/3, 5/6 and 17/18, each with the
* single minority bit of its period; at least 4 clocks settle, then whole periods are measured
setplot const
let index = 0
foreach level -18 -6 -3 2 3 6 18
  alterparam lin_level = $level
  reset
  let period = abs($level)
  let stop = (ceil(4 / period) + ceil(8 / period)) * period * 500n + 10n
  * steps of up to 10 ns: against 2 ns they moved lin_inl by at most 0.005 LSB and saved two
  * thirds of the time
  tran 2n $&stop 0 10n
  let outp = v(outp)
  let outn = v(outn)
  let vgp = v(vgp)
  let vgn = v(vgn)
  let bit = v(bit)
  wrdata lin_{$&index}_{$&period}.dat outp outn vgp vgn bit
  setplot const
  let index = index + 1
  destroy all
end
.endc
.end
