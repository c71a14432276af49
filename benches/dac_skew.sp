alkor dac skew, the time between the dacp and dacn crossings of vref/2 after the falling clock edge
* the comparator's inputs are 50 mV apart and change sign once in each of the second and third
* clocks, so that the flip-flop takes bit high at the second falling edge (1 us) and bit low at
* the third (1.5 us). The first clock only sets its state
.param overdrive=50m

* supplies and the virtual ground behind the integrating capacitors
vdut vdd 0 {vdd}
vrf vref 0 {vref}
vvg vg 0 {vref/2}

* bench clock as in the loop, through 200 ohm onto the clock net's 1 pF and a kit buffer
vck clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rck clks clk 200
cck clk 0 1p
xbuf clkm clk vdd 0 sg13g2_buf_2

* the comparator's input sign, flipped while the clock is low
vsign sign 0 pwl(0 -1 600n -1 610n 1 1100n 1 1110n -1)
binp inp 0 v = {vdd/2} + v(sign) * {overdrive/2}
binn inn 0 v = {vdd/2} - v(sign) * {overdrive/2}

* the comparator drives d and db as in alkor_mod
xcomp inp inn clkm d db vdd 0 alkor_comp
xdut d db clkm bit dacp dacn vref vdd 0 alkor_dac

* the controller's input and the dac resistors into the virtual ground
xbit bitload bit vdd 0 sg13g2_inv_1
xrp dacp vg 0 rhigh w=1e-6 l=540.8e-6 m=1 b=0
xrn dacn vg 0 rhigh w=1e-6 l=540.8e-6 m=1 b=0

.csparam vref_level={vref}
.csparam vdd_level={vdd}

.control
set num_threads=1
save v(bit) v(dacp) v(dacn)
tran 0.1n 1.7u
let half = vref_level / 2
let high = 0.9 * vref_level
let low = 0.1 * vref_level

* levels 10 ns before each falling edge and at the end of its window, 240 ns after the first
* one (just before the next rising edge) and 190 ns after the second
meas tran p_before_rise find v(dacp) at=990n
meas tran n_before_rise find v(dacn) at=990n
meas tran bit_before_rise find v(bit) at=990n
meas tran p_after_rise find v(dacp) at=1240n
meas tran n_after_rise find v(dacn) at=1240n
meas tran bit_after_rise find v(bit) at=1240n
meas tran p_before_fall find v(dacp) at=1490n
meas tran n_before_fall find v(dacn) at=1490n
meas tran bit_before_fall find v(bit) at=1490n
meas tran p_after_fall find v(dacp) at=1690n
meas tran n_after_fall find v(dacn) at=1690n
meas tran bit_after_fall find v(bit) at=1690n

* a failed measure keeps the value it had before, so each crossing starts outside its window
let tp_rise = 0
let tn_rise = 0
let tp_fall = 0
let tn_fall = 0
meas tran tp_rise when v(dacp)=half fall=1 td=1000n
meas tran tn_rise when v(dacn)=half rise=1 td=1000n
meas tran tp_fall when v(dacp)=half rise=1 td=1500n
meas tran tn_fall when v(dacn)=half fall=1 td=1500n

* bit high pulls dacp to vss and dacn to vref. A decision counts only where both ends and bit
* sat on their old levels, crossed inside the window and reached the new ones
let rise_ok = 0
if p_before_rise > high & n_before_rise < low & bit_before_rise < 0.1 * vdd_level
  if p_after_rise < low & n_after_rise > high & bit_after_rise > 0.9 * vdd_level
    if tp_rise > 1000n & tp_rise < 1240n & tn_rise > 1000n & tn_rise < 1240n
      let rise_ok = 1
    end
  end
end
let fall_ok = 0
if p_before_fall < low & n_before_fall > high & bit_before_fall > 0.9 * vdd_level
  if p_after_fall > high & n_after_fall < low & bit_after_fall < 0.1 * vdd_level
    if tp_fall > 1500n & tp_fall < 1690n & tn_fall > 1500n & tn_fall < 1690n
      let fall_ok = 1
    end
  end
end
echo "dac_rise_ok = $&rise_ok"
echo "dac_fall_ok = $&fall_ok"

* signed skews, positive where dacp is later, and the worse magnitude where both decisions
* count. Delays run from the start of the clock source's falling edge to the mean crossing
if rise_ok > 0
  let skew_rise_ps = 1e12 * (tp_rise - tn_rise)
  let delay_rise_ps = 1e12 * ((tp_rise + tn_rise) / 2 - 1000n)
  echo "dac_skew_rise_ps = $&skew_rise_ps"
  echo "dac_delay_rise_ps = $&delay_rise_ps"
end
if fall_ok > 0
  let skew_fall_ps = 1e12 * (tp_fall - tn_fall)
  let delay_fall_ps = 1e12 * ((tp_fall + tn_fall) / 2 - 1500n)
  echo "dac_skew_fall_ps = $&skew_fall_ps"
  echo "dac_delay_fall_ps = $&delay_fall_ps"
end
if rise_ok > 0 & fall_ok > 0
  let skew_ps = (abs(skew_rise_ps) + abs(skew_fall_ps)) / 2 + abs(abs(skew_rise_ps) - abs(skew_fall_ps)) / 2
  echo "dac_skew_ps = $&skew_ps"
end
.endc

.end
