* stand-in flip-flop and dac drivers: a master that follows d while clk is high, and bit, dacp
* and dacn that follow it while clk is low, each dac end along its own time constant for a
* fall and for a rise (dac_p_fall, dac_p_rise, dac_n_fall, dac_n_rise), so that it crosses
* vref/2 ln 2 of it after the falling clock edge; dac_stop_p and dac_stop_n are the times
* after which each end no longer moves
.subckt alkor_dac d db clk bit dacp dacn vref vdd vss
bhigh high vss v = u(v(clk, vss) - v(vdd, vss) / 2)
btrack_m vss master i = 1p * (v(vdd, vss) * u(v(d, db)) - v(master, vss)) / 0.1n * v(high, vss)
cmaster master vss 1p
rmaster master vss 1g
bset set vss v = u(v(master, vss) - v(vdd, vss) / 2)

btrack_b vss hold_b i = 1p * (v(vdd, vss) * v(set, vss) - v(hold_b, vss)) / 0.1n * (1 - v(high, vss))
chold_b hold_b vss 1p
rhold_b hold_b vss 1g
ebit bit vss hold_b vss 1

* bit high pulls dacp to vss and dacn to vref
bmove_p move_p vss v = (1 - v(high, vss)) * (1 - u(time - dac_stop_p))
bgoal_p goal_p vss v = v(vref, vss) * (1 - v(set, vss))
btau_p tau_p vss v = dac_p_rise + (dac_p_fall - dac_p_rise) * u(v(hold_p, vss) - v(goal_p, vss))
btrack_p vss hold_p i = 1p * (v(goal_p, vss) - v(hold_p, vss)) / v(tau_p, vss) * v(move_p, vss)
chold_p hold_p vss 1p
rhold_p hold_p vss 1g
edacp dacp vss hold_p vss 1

bmove_n move_n vss v = (1 - v(high, vss)) * (1 - u(time - dac_stop_n))
bgoal_n goal_n vss v = v(vref, vss) * v(set, vss)
btau_n tau_n vss v = dac_n_rise + (dac_n_fall - dac_n_rise) * u(v(hold_n, vss) - v(goal_n, vss))
btrack_n vss hold_n i = 1p * (v(goal_n, vss) - v(hold_n, vss)) / v(tau_n, vss) * v(move_n, vss)
chold_n hold_n vss 1p
rhold_n hold_n vss 1g
edacn dacn vss hold_n vss 1

rsupply vdd vss 120k
rreference vref vss 90k
.ends
