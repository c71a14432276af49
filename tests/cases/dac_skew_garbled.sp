* stand-in flip-flop and dac drivers cut short: an unfinished expression and no .ends
.subckt alkor_dac d db clk bit dacp dacn vref vdd vss
bdacp dacp vss v = v(vref, vss) * u(v(db, d) -
