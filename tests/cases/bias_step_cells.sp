* stand-in bias for the supply step: each output takes a set share of two responses to the
* supply, one that decays with 200 ns and one that rises with it and decays with 2 us,
* v(vdd) - v(fast) = dv exp(-t/200n) and v(fast) - v(slow) = dv (exp(-t/2u) - exp(-t/200n))
.subckt alkor_bias ibias_p ibias_n vcm vdd vss
rfast vdd fast 1meg
cfast fast vss 0.2p
rslow vdd slow 1meg
cslow slow vss 2p

* each coefficient is the deviation, as a fraction, for a 60 mV step
bsource_p vdd ibias_p i = bias_ip * (1 + bias_drift * time / 20u
+ + (ip_fast * v(vdd, fast) + ip_slow * v(fast, slow)) / 60m)
bsink_n ibias_n vss i = bias_in * (1 + bias_drift * time / 20u
+ + (in_fast * v(vdd, fast) + in_slow * v(fast, slow)) / 60m)
bvcm vcm vss v = bias_ratio * v(vdd, vss) + vcm_fast * v(vdd, fast)
.ends
