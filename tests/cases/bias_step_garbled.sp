* stand-in bias cut short: an unfinished expression and no .ends
.subckt alkor_bias ibias_p ibias_n vcm vdd vss
bsource_p vdd ibias_p i = 5u * (1 +
