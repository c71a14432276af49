* stand-in resistor network cut short: an integrating capacitor with no value and no .ends
.subckt alkor_rnet vinp vinn dacp dacn vgp vgn outp outn cal vdd vss
rinp vinp vgn 800k
cintn vgn outp
