* alkor_mod: first-order continuous-time delta-sigma modulator

.subckt alkor_mod vinp vinn outp outn bit clk cal trim4 trim3 trim2 trim1 trim0 vref vdd vss
* the ota comes first, because a mismatch sample draws its devices in instance order; its
* draw is then the trim bench's, whatever else is drawn or extracted; the cmfb senses the
* outputs through its own inputs, joined here
xota vgp vgn outp outn outp outn vcm ibias_p ibias_n trim4 trim3 trim2 trim1 trim0 vdd vss alkor_ota
xbias ibias_p ibias_n vcm vdd vss alkor_bias
xrnet vinp vinn dacp dacn vgp vgn outp outn cal vdd vss alkor_rnet

* inputs crossed, so q is high while the integrated input is positive
xcomp outn outp clk q qb vdd vss alkor_comp
xdac q qb clk bit dacp dacn vref vdd vss alkor_dac
.ends alkor_mod
