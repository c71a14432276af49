alkor bias start-up on a 100 us supply ramp

.csparam vtop={vdd}
.csparam tref={100u*1.08/vdd}

vramp vsrc 0 pwl(0 0 100u {vdd})
rsrc vsrc vdd 2

xbias ibias_p ibias_n vcm vdd 0 alkor_bias

* ammeters between the bias and the OTA
vprobe_p ibias_p load_p 0
vprobe_n load_n ibias_n 0

vinput input 0 {vref/2}
rinput_p input inp 1k
rinput_n input inn 1k
xota inp inn outp outn outp outn vcm load_p load_n 0 0 0 0 0 vdd 0 alkor_ota
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
save v(vsrc) v(vdd) v(vcm) i(vprobe_p) i(vprobe_n)

* dc reference, swept down from the live point at full supply
let dc_step = 2m
dc vramp $&vtop 0 -2m
set reference = $curplot
let ref_p = i(vprobe_p)
let ref_n = i(vprobe_n)
let full_p = ref_p[0]
let full_n = ref_n[0]
let dc_points = length(ref_p)
let ibias_p_ua = full_p * 1e6
let ibias_n_ua = full_n * 1e6
let ibias_ua = ibias_p_ua
if ibias_n_ua < ibias_ua
  let ibias_ua = ibias_n_ua
end
echo "ibias_p_ua = $&ibias_p_ua"
echo "ibias_n_ua = $&ibias_n_ua"
echo "ibias_ua = $&ibias_ua"

tran 20n 140u 0 100n
let supply = v(vsrc)
let out_p = i(vprobe_p)
let out_n = i(vprobe_n)
let points = length(time)
let full_p = {$reference}.full_p
let full_n = {$reference}.full_n
let dc_points = {$reference}.dc_points
let dc_step = {$reference}.dc_step

* walk back from the end to the last point out of the window
let last_bad = -1
let index = points - 1
while index >= 0
  let position = (vtop - supply[index]) / dc_step
  let lower = floor(position)
  if lower > dc_points - 2
    let lower = dc_points - 2
  end
  if lower < 0
    let lower = 0
  end
  let fraction = position - lower
  let below_p = {$reference}.ref_p[lower]
  let above_p = {$reference}.ref_p[lower + 1]
  let below_n = {$reference}.ref_n[lower]
  let above_n = {$reference}.ref_n[lower + 1]
  let target_p = below_p + (above_p - below_p) * fraction
  let target_n = below_n + (above_n - below_n) * fraction
  if index = points - 1
    let end_p = target_p
    let end_n = target_n
  end
  let bad = 0
  if abs(out_p[index] - target_p) > 0.05 * abs(target_p)
    let bad = 1
  end
  if abs(out_n[index] - target_n) > 0.05 * abs(target_n)
    let bad = 1
  end
  if out_p[index] < 0.5 * full_p
    let bad = 1
  end
  if out_n[index] < 0.5 * full_n
    let bad = 1
  end
  if bad > 0
    let last_bad = index
    break
  end
  let index = index - 1
end

* a bias that never settles, a dead reference or a broken lookup reads 1000 us
let settle_us = 1000
if last_bad < points - 1
  let settle_us = (time[last_bad + 1] - tref) * 1e6
end
if last_bad < 0
  let settle_us = 1000
end
if abs(end_p - full_p) > 0.01 * full_p
  let settle_us = 1000
end
if abs(end_n - full_n) > 0.01 * full_n
  let settle_us = 1000
end
if full_p < 1u
  let settle_us = 1000
end
if full_n < 1u
  let settle_us = 1000
end
echo "settle_us = $&settle_us"

let vcm_ratio = v(vcm)[points - 1] / v(vdd)[points - 1]
echo "vcm_ratio = $&vcm_ratio"

* supply and bias currents, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) out_p out_n
.endc

.end
