* stand-in resistor network for the coupling bench
* Rin joins vinp to vgn and vinn to vgp through 800 kohm, and Rdac joins dacp to vgn and
* dacn to vgp through two 400 kohm halves with rnet_body from their middle to vss. The
* integrating capacitors are rnet_cint_n (vgn to outp) and rnet_cint_p (vgp to outn).
* rnet_dacp_vgn and the like couple a dac end straight into a virtual ground, and
* rnet_cal_vgn and rnet_cal_vgp couple cal. rnet_leak flows into vgn all the time, and
* rnet_q_rise and rnet_q_fall are charges pushed into vgn 90 ns after each cal edge.

.subckt alkor_rnet vinp vinn dacp dacn vgp vgn outp outn cal vdd vss
rinp vinp vgn 800k
rinn vinn vgp 800k
rdacp1 dacp midp 400k
rdacp2 midp vgn 400k
rdacn1 dacn midn 400k
rdacn2 midn vgp 400k
cbodyp midp vss {rnet_body}
cbodyn midn vss {rnet_body}
cintn vgn outp {rnet_cint_n}
cintp vgp outn {rnet_cint_p}

cdpn dacp vgn {rnet_dacp_vgn}
cdpp dacp vgp {rnet_dacp_vgp}
cdnn dacn vgn {rnet_dacn_vgn}
cdnp dacn vgp {rnet_dacn_vgp}
ccaln cal vgn {rnet_cal_vgn}
ccalp cal vgp {rnet_cal_vgp}

* each pulse carries its charge over 10 ns
ileak vss vgn {rnet_leak}
irise vss vgn pwl(0 0 100n 0 101n {rnet_q_rise / 10n} 110n {rnet_q_rise / 10n} 111n 0)
ifall vss vgn pwl(0 0 1.1u 0 1.101u {rnet_q_fall / 10n} 1.11u {rnet_q_fall / 10n} 1.111u 0)
.ends
