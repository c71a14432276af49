alkor input switch leakage during calibration, as a change of the offset at the ota input
.param rsource=1k

vsupply vdds 0 {vdd}
rsupply vdds vdd 1
vhalf halfs 0 {vref/2}
rhalf halfs half 10

* input through the source resistance, full scale first
vinps vinps 0 {vref}
vinns vinns 0 0
rinp vinps vinp {rsource}
rinn vinns vinn {rsource}

* front end as in alkor_mod with cal high and trim 10000, the dac ends held at vref/2,
* and 10 meg across each cint so that the ota holds the virtual grounds at dc
xbias ibias_p ibias_n vcm vdd 0 alkor_bias
xrnet vinp vinn half half vgp vgn outp outn vdd vdd 0 alkor_rnet
vtest vgp vgpo 0
xota vgpo vgn outp outn outp outn vcm ibias_p ibias_n vdd 0 0 0 0 vdd 0 alkor_ota
rleakp vgn outp 10meg
rleakn vgp outn 10meg

.csparam vref={vref}

.control
set num_threads=1

* full-scale and shorted input, then a 1 mV test offset at the ota input for the gain
* from offset to output; one instance keeps one mismatch draw through all three
op
let full = v(outp) - v(outn)
alter vinps = vref / 2
alter vinns = vref / 2
op
let short = v(outp) - v(outn)
alter vtest = 1m
op
let offset = v(outp) - v(outn)

let gain = ({op3.offset} - {op2.short}) / 1m
if abs(gain) < 1
  echo "error: the test offset does not reach the output"
  quit 1
end
let cal_leak_uv = 1e6 * abs(({op1.full} - {op2.short}) / gain)
echo "offset_gain = $&gain"
echo "cal_leak_uv = $&cal_leak_uv"
.endc
.end
