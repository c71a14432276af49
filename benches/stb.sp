alkor_ota loop stability, differential and common mode, Middlebrook double injection at outp and outn

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhalf half 0 {vref/2}

* bias and trim code 10000
Xbias ibias_p ibias_n vcm vdd 0 alkor_bias
Rt4 vdd trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* ota drives the a side of the break, every load hangs on the b side
Xota vgp vgn outp_a outn_a outp_b outn_b vcm ibias_p ibias_n trim4 trim3 trim2 trim1 trim0 vdd 0 alkor_ota
Vbp outp_a outp_b dc 0 ac 0
Vbn outn_a outn_b dc 0 ac 0
Ibp 0 outp_b dc 0 ac 0
Ibn 0 outn_b dc 0 ac 0

* integrator with both input and dac ends at vref/2
xrnet half half half half vgp vgn outp_b outn_b 0 vdd 0 alkor_rnet

* dc setting aid across each integrating capacitor
Rdcp outp_b vgn 10meg
Rdcn outn_b vgp 10meg

* comparator inputs
Ccmpp outp_b 0 20f
Ccmpn outn_b 0 20f

.control
set num_threads=1
save v(outp_a) v(outn_a) v(outp_b) v(outn_b) i(vbp) i(vbn)
op
let voutp = v(outp_b)
let voutn = v(outn_b)

* differential: voltage then current injection
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = -0.5
ac dec 20 100 1g
let tv = -(v(outp_a) - v(outn_a))/(v(outp_b) - v(outn_b))
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = -0.5
ac dec 20 100 1g
let idm = i(vbp) - i(vbn)
let ti = -idm/(idm + 1)
let tdm = ({ac1.tv}*ti - 1)/({ac1.tv} + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=ugf_dm

* a loop of the wrong sign starts near 180 degrees and would read as a large margin
meas ac ph_dm_low find tdm_ph at=100
if abs(ph_dm_low) > 90
  echo "error: the dm loop gain is negative at low frequency"
  quit 1
end
let pm_dm = 180 + ph_dm
let ugf_dm_mhz = ugf_dm/1e6
echo "pm_dm_deg = $&pm_dm"
echo "ugf_dm_mhz = $&ugf_dm_mhz"

* common mode: voltage then current injection
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = 0.5
ac dec 20 100 1g
let tv = -(v(outp_a) + v(outn_a))/(v(outp_b) + v(outn_b))
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = 0.5
ac dec 20 100 1g
let icm = i(vbp) + i(vbn)
let ti = -icm/(icm + 1)
let tcm = ({ac3.tv}*ti - 1)/({ac3.tv} + ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=ugf_cm

* a loop of the wrong sign starts near 180 degrees and would read as a large margin
meas ac ph_cm_low find tcm_ph at=100
if abs(ph_cm_low) > 90
  echo "error: the cm loop gain is negative at low frequency"
  quit 1
end
let pm_cm = 180 + ph_cm
let ugf_cm_mhz = ugf_cm/1e6
echo "pm_cm_deg = $&pm_cm"
echo "ugf_cm_mhz = $&ugf_cm_mhz"

echo "voutp = $&op1.voutp"
echo "voutn = $&op1.voutn"

* both loop gains over frequency, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata stb_loops.dat ac2.tdm_db ac2.tdm_ph tcm_db tcm_ph
.endc
.end
