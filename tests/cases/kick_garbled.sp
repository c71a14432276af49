* stand-in comparator cut short: an unfinished expression and no .ends
.subckt alkor_comp inp inn clk q qb vdd vss
bdecide q vss v = v(vdd, vss) * u(v(inp, inn) -
