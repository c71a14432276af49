alkor bias disturbance of ibias_p, ibias_n and vcm after a 60 mV step on the supply

.param vstep=60m
.param tstep=20u
.param twindow=5u

* the supply settles for 20 us, then steps up by vstep in 1 ns
vdut vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 1n} {vdd + vstep})

xbias ibias_p ibias_n vcm vdd 0 alkor_bias

* ammeters between the bias and the ota's bias input devices
vprobe_p ibias_p load_p 0
vprobe_n load_n ibias_n 0
xdiode_p load_p load_p 0 0 sg13_lv_nmos w=24u l=6u ng=8 m=1
xdiode_n load_n load_n vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=1

* vcm drives the gates of the cmfb's reference devices, whose drains sit on a diode from the
* supply and whose sources sit on the tail sinks; the drains are put on the supply and the
* tails are ideal sinks of the 1.25 uA that each carries
xcmfb_1 vdd vcm tail_1 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xcmfb_2 vdd vcm tail_2 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
itail_1 tail_1 0 1.25u
itail_2 tail_2 0 1.25u

.csparam step_time={tstep}
.csparam window={twindow}

.control
set num_threads=1
save v(vdd) v(vcm) i(vprobe_p) i(vprobe_n)
tran 5n 25u 0 20n

let current_p = i(vprobe_p)
let current_n = i(vprobe_n)
let level_cm = v(vcm)
let before = step_time - 10u
let after = step_time + window

* levels just before the step and 10 us earlier
meas tran ip_start find current_p at=$&before
meas tran in_start find current_n at=$&before
meas tran vcm_start find level_cm at=$&before
meas tran ip_dc find current_p at=$&step_time
meas tran in_dc find current_n at=$&step_time
meas tran vcm_dc find level_cm at=$&step_time

* largest excursion on each side of the level before the step
let ip_dev = 100 * (current_p - ip_dc) / (abs(ip_dc) + 1e-15)
let in_dev = 100 * (current_n - in_dc) / (abs(in_dc) + 1e-15)
let vcm_dev = 1000 * (level_cm - vcm_dc)
meas tran ip_high max ip_dev from=$&step_time to=$&after
meas tran ip_low min ip_dev from=$&step_time to=$&after
meas tran in_high max in_dev from=$&step_time to=$&after
meas tran in_low min in_dev from=$&step_time to=$&after
meas tran vcm_high max vcm_dev from=$&step_time to=$&after
meas tran vcm_low min vcm_dev from=$&step_time to=$&after

let ip_ua = 1e6 * ip_dc
let in_ua = 1e6 * in_dc
echo "bias_step_ip_ua = $&ip_ua"
echo "bias_step_in_ua = $&in_ua"
echo "bias_step_vcm_v = $&vcm_dc"
echo "bias_step_ip_high_pct = $&ip_high"
echo "bias_step_ip_low_pct = $&ip_low"
echo "bias_step_in_high_pct = $&in_high"
echo "bias_step_in_low_pct = $&in_low"
echo "bias_step_vcm_high_mv = $&vcm_high"
echo "bias_step_vcm_low_mv = $&vcm_low"

* judged only where both currents flow, vcm lies between the rails, and every output stayed
* within 0.1 % (vcm within 0.1 mV) over the 10 us before the step
let settled = 1
if ip_dc < 1u | in_dc < 1u
  let settled = 0
end
if vcm_dc < 0.1 * v(vdd)[0] | vcm_dc > 0.9 * v(vdd)[0]
  let settled = 0
end
if abs(ip_dc - ip_start) > 1e-3 * abs(ip_dc) | abs(in_dc - in_start) > 1e-3 * abs(in_dc)
  let settled = 0
end
if abs(vcm_dc - vcm_start) > 0.1m
  let settled = 0
end
echo "bias_step_settled = $&settled"
if settled > 0
  let ip_pct = (abs(ip_high) + abs(ip_low)) / 2 + abs(abs(ip_high) - abs(ip_low)) / 2
  let in_pct = (abs(in_high) + abs(in_low)) / 2 + abs(abs(in_high) - abs(in_low)) / 2
  let vcm_mv = (abs(vcm_high) + abs(vcm_low)) / 2 + abs(abs(vcm_high) - abs(vcm_low)) / 2
  echo "bias_step_ip_pct = $&ip_pct"
  echo "bias_step_in_pct = $&in_pct"
  echo "bias_step_vcm_mv = $&vcm_mv"
end
.endc

.end
