* stand-in front end for the calibration leakage bench
* The currents calleak_into_p and calleak_into_n flow into vgp and vgn whatever the input.
* The input switches join vinp to vgn and vinn to vgp through 450 kohm while cal is low, or
* always when calleak_closed is 1. While open they conduct calleak_off_n and calleak_off_p
* (siemens). The ota is a gain of 5e4 about vcm, and the bias gives vcm = vdd/2.

.subckt alkor_rnet vinp vinn dacp dacn vgp vgn outp outn cal vdd vss
ileakp vss vgp {calleak_into_p}
ileakn vss vgn {calleak_into_n}

* input switches
binp vinp vgn i = (max(calleak_closed, 1 - u(v(cal, vss) - v(vdd, vss) / 2)) / 450k + calleak_off_n)
+ * v(vinp, vgn)
binn vinn vgp i = (max(calleak_closed, 1 - u(v(cal, vss) - v(vdd, vss) / 2)) / 450k + calleak_off_p)
+ * v(vinn, vgp)

rdacp dacp vgn 450k
rdacn dacn vgp 450k
cintp outp vgn 12p
cintn outn vgp 12p
.ends

.subckt alkor_ota inp inn outp outn senp senn vcm ibias_p ibias_n trim4 trim3 trim2 trim1 trim0 vdd vss
bsourcep sourcep vss v = v(vcm, vss) + 2.5e4 * v(inp, inn)
bsourcen sourcen vss v = v(vcm, vss) - 2.5e4 * v(inp, inn)
routp sourcep outp 100
routn sourcen outn 100
.ends

.subckt alkor_bias ibias_p ibias_n vcm vdd vss
rtop vdd vcm 1meg
rbottom vcm vss 1meg
rsource ibias_p vss 100k
rsink ibias_n vdd 100k
.ends
