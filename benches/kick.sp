alkor comparator kickback, the differential voltage that one decision leaves on its inputs
* 50 mV between the inputs, about the median integrator state at the comparator's decisions
* in the lin bench
.param overdrive=50m
.param rsource=1meg
.param csource=6p

* supplies and the virtual ground behind the integrating capacitors
vdut vdd 0 {vdd}
vrf vref 0 {vref}
vvg vg 0 {vref/2}

* bench clock as in the loop, through 200 ohm onto the clock net's 1 pF and a kit buffer
vck clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)

* one copy decides q high and one q low, each from the opposite state held at the operating point
xhigh clks vdd vref vg 0 kickcopy sign=1
xlow clks vdd vref vg 0 kickcopy sign=-1

* each input sits on csource to the virtual ground, as an integrator output does, and takes its
* level through rsource, slow against the clock (6 us), so the kick stays on the capacitor
.subckt kickcopy clks vdd vref vg vss sign=1
rck clks clk 200
cck clk vss 1p
xbuf clkm clk vdd vss sg13g2_buf_2

vinp inps vss {vdd/2 + sign*overdrive/2}
vinn inns vss {vdd/2 - sign*overdrive/2}
rinp inps inp {rsource}
rinn inns inn {rsource}
cinp inp vg {csource}
cinn inn vg {csource}

xcomp inp inn clkm q qb vdd vss alkor_comp

* next stage as in alkor_mod, with the controller's input and the dac resistors on it
xdac q qb clkm bit dacp dacn vref vdd vss alkor_dac
xbit bitload bit vdd vss sg13g2_inv_1
xrp dacp vg vss rhigh w=1e-6 l=540.8e-6 m=1 b=0
xrn dacn vg vss rhigh w=1e-6 l=540.8e-6 m=1 b=0
.ends kickcopy

* both latches start on the decision that the first rising edge must overturn
.ic v(xhigh.q)=0 v(xhigh.qb)={vdd} v(xlow.q)={vdd} v(xlow.qb)=0

* levels for the control section
.csparam vdd_level={vdd}
.csparam overdrive_level={overdrive}

.control
set num_threads=1
save v(xhigh.inp) v(xhigh.inn) v(xhigh.q) v(xlow.inp) v(xlow.inn) v(xlow.q)
tran 0.5n 320n
let half = vdd_level / 2

* differential input 5 ns before the first rising edge and 50 ns after it
let high_diff = v(xhigh.inp) - v(xhigh.inn)
let low_diff = v(xlow.inp) - v(xlow.inn)
meas tran high_before find high_diff at=245n
meas tran high_after find high_diff at=300n
meas tran low_before find low_diff at=245n
meas tran low_after find low_diff at=300n
meas tran high_q find v(xhigh.q) at=300n
meas tran low_q find v(xlow.q) at=300n

* change of inp - inn over the decision; a kick against the decision is negative where it
* decides high and positive where it decides low
let kick_high_uv = 1e6 * (high_after - high_before)
let kick_low_uv = 1e6 * (low_after - low_before)
echo "kick_high_uv = $&kick_high_uv"
echo "kick_low_uv = $&kick_low_uv"

* the worse magnitude, judged only where both copies decided as their inputs ask, from
* inputs that sat at their levels; an operating point that failed over to a transient one
* leaves them drifting towards their sources
let decided = 0
if high_q > half & low_q < half
  let decided = 1
end
let settled = 0
if abs(high_before - overdrive_level) < 50u & abs(low_before + overdrive_level) < 50u
  let settled = 1
end
echo "kick_decided = $&decided"
echo "kick_settled = $&settled"
if decided > 0 & settled > 0
  let kick_uv = (abs(kick_high_uv) + abs(kick_low_uv)) / 2 + abs(abs(kick_high_uv) - abs(kick_low_uv)) / 2
  echo "kick_uv = $&kick_uv"
end
.endc

.end
