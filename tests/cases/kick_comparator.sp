* stand-in comparator: decides the input sign while clk is high, holds it while clk is low, and
* takes a set charge from inp at the rising edge, kick_high where it decides q high and
* kick_low where it decides q low, through 10 fF from a node that steps with the clock
.subckt alkor_comp inp inn clk q qb vdd vss
bhigh high vss v = u(v(clk, vss) - v(vdd, vss) / 2)
bdecide decide vss v = u(comp_sign * v(inp, inn))

btrack_q vss q i = 1p * (v(vdd, vss) * v(decide, vss) - v(q, vss)) / 1n * v(high, vss)
cq q vss 1p
btrack_qb vss qb i = 1p * (v(vdd, vss) * (1 - v(decide, vss)) - v(qb, vss)) / 1n * v(high, vss)
cqb qb vss 1p
* both outputs leak slowly, so that the operating point is defined
rq q vss 1g
rqb qb vdd 1g

* the step follows the buffered clock edge, so its charge arrives within a few ns
bstep step vss v = v(clk, vss) / v(vdd, vss) * (kick_high * v(decide, vss) + kick_low * (1 - v(decide, vss))) / 10f
ckick step inp 10f
ckick_n vss inn 10f

rsupply vdd vss 240k
.ends
