* stand-in comparator: decides the sign of comp_sign * (inp - inn) while clk is high and holds
* it while clk is low; comp_sign = 0 keeps q low
.subckt alkor_comp inp inn clk q qb vdd vss
bhigh high vss v = u(v(clk, vss) - v(vdd, vss) / 2)
bdecide decide vss v = u(comp_sign * v(inp, inn))
btrack_q vss q i = 1p * (v(vdd, vss) * v(decide, vss) - v(q, vss)) / 1n * v(high, vss)
cq q vss 1p
btrack_qb vss qb i = 1p * (v(vdd, vss) * (1 - v(decide, vss)) - v(qb, vss)) / 1n * v(high, vss)
cqb qb vss 1p
rq q vss 1g
rqb qb vdd 1g
rsupply vdd vss 240k
.ends
