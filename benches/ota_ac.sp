alkor_ota open-loop differential gain, loop closed at dc only, loads as in the modulator

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vhalf half 0 {vref/2}
Vinp inp_src 0 {vref/2} ac 0.5
Vinn inn_src 0 {vref/2} ac -0.5

* bias and trim code 10000
Xbias ibias_p ibias_n vcm vdd 0 alkor_bias
Rt4 vdd trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xota vgp vgn outp outn outp outn vcm ibias_p ibias_n trim4 trim3 trim2 trim1 trim0 vdd 0 alkor_ota

* integrator with the stimulus on its input resistors and the dac ends at vref/2, comparator inputs
xrnet inn_src inp_src half half vgp vgn outp outn 0 vdd 0 alkor_rnet
Ccmpp outp 0 20f
Ccmpn outn 0 20f

* dc feedback only: 10 Mohm keeps the inputs near vref/2, and the inductors open it above a few mHz
Rdcp outp dcp 10meg
Ldcp dcp vgn 1e12
Rdcn outn dcn 10meg
Ldcn dcn vgp 1e12

.control
set num_threads=1
save v(outp) v(outn) v(vgp) v(vgn)
op
let vicm = (v(vgp) + v(vgn))/2
let voutp = v(outp)
let voutn = v(outn)
echo "vicm = $&vicm"
echo "voutp = $&voutp"
echo "voutn = $&voutn"
ac dec 10 0.1 100meg
let ratio = (v(outp) - v(outn))/(v(vgp) - v(vgn))
let gain = db(ratio)
let gain_real = real(ratio)
meas ac gain_1hz find gain at=1
meas ac gain_real_1hz find gain_real at=1

* db() drops the sign, so an inverted output would read as a good gain
if gain_real_1hz <= 0
  echo "error: the differential output is inverted"
  quit 1
end
echo "gain_db = $&gain_1hz"
meas ac ugf_ol when gain=0 fall=1
.endc
.end
