alkor_rnet balance of the virtual grounds and charge coupled into them from the dac ends and cal

* the ota holds the virtual grounds and drives the outputs; the inputs and dac ends sit at
* vref/2 like the virtual grounds, so that no resistor current flows in the transient
vsupply vdd 0 {vdd}
vinp vinp 0 {vref/2}
vinn vinn 0 {vref/2}
vdacp dacp 0 {vref/2} ac 0
vdacn dacn 0 {vref/2} ac 0
vvgp vgp 0 {vref/2} ac 0
vvgn vgn 0 {vref/2} ac 0
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* cal rises at 10 ns and falls at 1.01 us, over 5 ns each, and each edge has 1 us to settle
vcal cal 0 pulse(0 {vdd} 10n 5n 5n 995n 4u)

xrnet vinp vinn dacp dacn vgp vgn outp outn cal vdd 0 alkor_rnet

.csparam vref={vref}

.control
set num_threads=1
save vvgn#branch vvgp#branch

* capacitance of each virtual ground with every other port held, from the imaginary part
* of its admittance at 100 kHz, where an 800 kohm path with its body capacitance is
* still a short line
alter vvgn acmag = 1
ac lin 1 100k 100k
let cvgn = -imag(vvgn#branch) / (2 * pi * 100e3)
alter vvgn acmag = 0
alter vvgp acmag = 1
ac lin 1 100k 100k
let cvgp = -imag(vvgp#branch) / (2 * pi * 100e3)
alter vvgp acmag = 0

* capacitance from each dac end into each virtual ground: a resistor path gives a real
* current, and what it adds in quadrature is charge that arrives by capacitance (its own
* body capacitance makes it lag, which reads negative)
alter vdacp acmag = 1
ac lin 1 100k 100k
let cpn = imag(vvgn#branch) / (2 * pi * 100e3)
let cpp = imag(vvgp#branch) / (2 * pi * 100e3)
alter vdacp acmag = 0
alter vdacn acmag = 1
ac lin 1 100k 100k
let cnn = imag(vvgn#branch) / (2 * pi * 100e3)
let cnp = imag(vvgp#branch) / (2 * pi * 100e3)
alter vdacn acmag = 0

* charge into each virtual ground over each cal edge, less the current that still flows
* at its end
tran 0.1n 2.01u 0 0.2n
meas tran qn_rise integ vvgn#branch from=0 to=1u
meas tran qp_rise integ vvgp#branch from=0 to=1u
meas tran qn_fall integ vvgn#branch from=1u to=2u
meas tran qp_fall integ vvgp#branch from=1u to=2u
meas tran in_rise find vvgn#branch at=1u
meas tran ip_rise find vvgp#branch at=1u
meas tran in_fall find vvgn#branch at=2u
meas tran ip_fall find vvgp#branch at=2u
let cal_rise = (qn_rise - in_rise * 1u) - (qp_rise - ip_rise * 1u)
let cal_fall = (qn_fall - in_fall * 1u) - (qp_fall - ip_fall * 1u)

* a dac edge takes one end up by vref and the other down by vref, and the integrator
* takes the charge into vgn less the charge into vgp
let imbalance = 1e15 * abs({ac1.cvgn} - {ac2.cvgp})
let dac_charge = 1e15 * vref * abs(({ac3.cpn} - {ac4.cnn}) - ({ac3.cpp} - {ac4.cnp}))
let cal_charge = 1e15 * max(abs(cal_rise), abs(cal_fall))
let cvgn_pf = 1e12 * {ac1.cvgn}
let cvgp_pf = 1e12 * {ac2.cvgp}
let own_ff = 0.5e15 * ({ac3.cpn} + {ac4.cnp})
let cross_ff = 0.5e15 * ({ac3.cpp} + {ac4.cnn})
echo "cvgn_pf = $&cvgn_pf"
echo "cvgp_pf = $&cvgp_pf"
echo "dac_own_ff = $&own_ff"
echo "dac_cross_ff = $&cross_ff"
echo "vg_imbalance_ff = $&imbalance"
echo "dac_charge_fc = $&dac_charge"
echo "cal_charge_fc = $&cal_charge"
.endc
.end
