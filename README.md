# Alkor

Alkor is a 10-bit housekeeping ADC for a power-management chip on IHP SG13G2 at 1.2 V
(1.08 V to 1.32 V, -40 C to 105 C). It is a first-order continuous-time delta-sigma
modulator whose bit stream is counted over 1024 clocks of a 2 MHz clock. Input and DAC
resistors (rhigh) meet at a fully differential integrator (cap_cmim) built around a
folded-cascode OTA with a differential-difference-pair CMFB. A StrongARM comparator and a
falling-edge flip-flop close the loop through DAC drivers supplied from a 0.9 V reference.
A 5-bit steered current trim in the OTA cancels its offset, and the controller finds the
trim code at start-up with a binary search on the count while the input is shorted.

```
 vinp ─ Rin ─ sw ─┬─ vgn ──┐      ┌─ outp ─┐
                  │  Cint  │ OTA  │        StrongARM ─ flip-flop (clk fall) ─ bit ─┬─ alkor_ctrl ─ data[9:0]
 vinn ─ Rin ─ sw ─┼─ vgp ──┘(trim)└─ outn ─┘                                       │      │
 dacp/dacn ─ Rdac ─ sw (always on)                        DAC drivers (vref / 0) ◄─┘      └─ trim[4:0], cal
```

All devices are sg13_lv transistors and the kit's rhigh, rppd and cap_cmim. Each input and
DAC resistor is 800 kohm, four rhigh segments of 200 kohm in series, and each integrating
capacitor is 6 pF, so RC is 4.8 us at tt. The leaf blocks are xschem schematics in
`xschem/`, the modulator and the top level are SPICE in `spice/`, and the controller is
SystemVerilog in `rtl/`. All five analog blocks are drawn, each by a Magic Tcl script in
`layout/` that takes its drawing primitives from `layout/draw.tcl`: the OTA core (alkor_ota: OTA, CMFB and trim), the integrator's resistor network
with its switches and capacitors (alkor_rnet), the comparator (alkor_comp), the flip-flop
with the DAC drivers (alkor_dac) and the bias (alkor_bias). Every loop bench simulates
their extracted netlists, and the kit's buffers and inverters from their cell netlists.
The real-number model of the modulator is `model/alkor_model.sv`, and the controller goes
through the kit's stock OpenROAD flow by `flow/run.sh`. The datasheet
(`doc/datasheet.rst`), the design review, the design notes, the crossing corners and the
checks run outside CI are in `doc/`.

![Drawn blocks: alkor_ota, alkor_rnet, alkor_comp, alkor_dac and alkor_bias, left to right, to one scale, each with its area](doc/alkor_layout.png)

| Drawn block | Matching | Area |
|---|---|---|
| alkor_ota | common-centroid input pair with dummies, interdigitated sinks and top sources, matched CMFB pairs, trim units about the centre with dummies | 13,758 um2 |
| alkor_rnet | sixteen rhigh segments in one array in the order A C B D D B C A D B C A A C B D with a dummy at each end, switches mirrored between two mirrored capacitors, virtual grounds on TopMetal1 straps in the gap | 15,624 um2 |
| alkor_comp | mirror-symmetric StrongARM, cross-quad input pair with dummies, gate tracks shielded on vss | 335 um2 |
| alkor_dac | flip-flop and both driver paths mirror-symmetric about the clock inverters, nets swapped for their partners across the axis, clock gates joined in pairs on short local wiring, drivers in wells of their own on a 1 um vref strap | 735 um2 |
| alkor_bias | beta-multiplier NMOS with M1 between the halves of M2, PMOS mirrors on 4 um fingers between dummies, rppd between two dummies, vcm divider of twelve rhigh segments in one array with a dummy row at each end, decoupling capacitors beside their nodes | 9,723 um2 |

## Ports

alkor_top is the level that a chip instantiates. Its controller port `bit` is named
`bit_in` in `rtl/alkor_ctrl.sv`, because `bit` is a SystemVerilog keyword.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode vref/2, full scale +-vref |
| clk | in | 2 MHz clock, buffered inside by a kit buffer |
| rst_n | in | asynchronous reset, active low |
| cal_en | in | high at reset: run the offset search before converting |
| data9 to data0 | out | count of ones over the last conversion, saturated at 1023 |
| valid | out | high for one clock when data changes |
| overrange | out | the last conversion counted all ones or all zeros |
| cal, trim4 to trim0 | out | calibration state and trim code, observed by the benches |
| outp, outn | out | integrator outputs, observed by the benches |
| vref | supply | 0.9 V DAC reference |
| vdd, vss | supply | 1.08 V to 1.32 V |

alkor_ctrl also drives busy, high from reset until its first conversion starts counting,
which alkor_top leaves unconnected.

After reset the controller takes cal_en on the first clock, so every register resets to
a constant. With cal_en high the search takes 1 + 6 x 8224 clocks (24.7 ms), or one step
fewer when the fifth step ends at 11111 with a count at or below half. Each step discards
32 clocks after the change of cal or of the trim code that starts it. Where the rounding
step finds both counts equally far from half, it keeps the code measured in the fifth
step. The offset search raises the code when the count lies below half, because a higher
code raises the count. With cal_en low the trim code stays at 10000.

Conversions follow one another without a gap, except that the controller discards 32
clocks after reset, after the search and after a conversion that ends over range. A
clipped integrator holds the bit, so a count that starts before the bit has changed since
that wait began starts again at the bit's first change, once the integrator is back in its
range. The first clock of the wait is not compared, because after reset its bit may still
be the one that the flip-flop held while the clock was stopped. With cal_en low the first
conversion therefore counts from the 34th clock after reset from a discharged integrator,
and later from a clipped one. An input over range gives a conversion every 1056 clocks with
overrange high.

## Results

The figures below come from the run of `signoff run signoff/alkor.toml` inside `.ci/run` on
a fresh clone of commit 2d52a8b, which ended SIGNOFF PASS (logs in `build/signoff/alkor`).
Every conversion bench run is the first conversion after power-up with the clock stopped:
the operating point has the flip-flop holding a zero (or a one, for the row of its own) and
the integrator clipped on that bit's side, with 1.20 to 2.02 V of state across the
integrating capacitors against about 0.18 V a count charge at tt. In every bench
that contains them, all five analog blocks are simulated from their extracted layouts
(layout/merge_fingers.py joins the fingers of each transistor, and every wiring
capacitance and the resistors' body capacitance are kept). The kit's buffers and inverters
(the clock and bit buffers, and the inverters behind the controller's outputs) are
simulated from their cell netlists, and `signoff` labels every row of a bench that
contains them "met on the schematic". Margins are to the nearer limit at the worst corner.
The rows are the specification's.

| Row | Limit | tt | slow | fast | Margin | Run |
|---|---|---|---|---|---|---|
| 128-cycle count error at -0.6, 0, +0.6 V, a zero held at power-up | within +-2 counts | -0.33, +1, +0.33 | +0.67, 0, +0.33 | +0.67, 0, -0.67 | 1 count | conv |
| Supply current, vdd and vref, converting | at most 200 uA | 61.9 uA | | | 138 uA | conv |
| OTA DC gain | at least 55 dB | 61.2 dB | 62.8 dB | 59.9 dB | 4.9 dB | ota_ac |
| Differential loop phase margin | at least 55 deg | 73.4 deg | 75.5 deg | 70.6 deg | 15.6 deg | stb |
| CMFB loop phase margin | at least 55 deg | 85.9 deg | 88.5 deg | 81.6 deg | 26.6 deg | stb |
| Bias settled after the supply reaches 1.08 V | at most 10 us | -41.0 us | -42.4 us | -38.3 us | 48 us | startup |
| Residual offset after trim, 30 samples, worst | at most 2 mV | 0.36 mV | 0.35 mV | 0.56 mV | 1.44 mV | trim |
| Offset before trim, 30 samples, worst | reported | 1.37 mV | 1.24 mV | 1.59 mV | | trim |
| INL at 10 bits, 129 levels, from the model | at most 1.5 LSB | 0.123 LSB | 0.156 LSB | 0.145 LSB | 1.34 LSB | model |
| DNL at 10 bits, 4096 levels, from the model (stretch) | at most 0.5 LSB | 0.179 LSB | 0.180 LSB | 0.178 LSB | 0.32 LSB | model |
| Model against transistors, 128-cycle count at +0.6 V | within +-1 count | 0 | 0 | 0 | 1 count | model |
| Controller bench around the model, failed checks | 0 | 0 | | | | controller |
| Controller outputs unknown after reset | 0 | 0 | | | | controller |
| Controller setup slack, slow and fast Liberty, 5% derate | at least 0 | 395.5 ns, 398.0 ns | | | 395.5 ns | flow |
| Controller hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.392 ns, 0.126 ns | | | 0.126 ns | flow |
| Controller detailed-routing violations | 0 | 0 | | | | flow |

Rows of the project's own, from the same run:

| Row | Limit | tt | slow | fast | Margin | Run |
|---|---|---|---|---|---|---|
| 128-cycle count error at -0.6, 0, +0.6 V, a one held at power-up | within +-2 counts | -0.33, 0, +0.33 | -0.33, 0, -0.67 | +0.67, 0, -0.67 | 1.33 counts | conv |
| Front-end transfer error against the end-point line (lin_inl) | at most 0.5 LSB | 0.051 LSB | 0.025 LSB | 0.105 LSB | 0.39 LSB | lin |
| Count corrected by the integrator state at -0.6, 0, +0.6 V | within +-1 count | +0.12, +0.03, +0.02 | +0.04, +0.04, +0.03 | +0.14, +0.07, -0.02 | 0.86 counts | conv |
| INL from the model's block simulations, without the conversion | at most 1.5 LSB | 0.123 LSB | | | 1.38 LSB | model_inl |
| Residual offset at 105 C, code chosen at -40 C, 30 samples | at most 2 mV | 0.87 mV | 1.23 mV | 0.91 mV | 0.77 mV | trim |
| Trim step at the OTA input, 30 samples | | 0.70 to 0.75 mV | 0.51 to 0.57 mV | 0.93 to 0.98 mV | | trim |
| Comparator decision at 1 mV overdrive | at most 50 ns | 1.46 ns | 4.11 ns | 0.93 ns | 45.9 ns | comp |
| Comparator sign and DAC levels | pass | pass | pass | pass | | comp |
| Trim direction (code 31 raises the count) | pass | pass | pass | pass | | trimdir |
| Calibration leakage as offset, full-scale input | at most 100 uV | 0.008 uV | 0.002 uV | 0.004 uV | 99.99 uV | calleak |
| Input common mode of the gain bench | 0.44 to 0.46 V | 0.457 V | 0.456 V | 0.456 V | 2.6 mV | ota_ac |
| LU.b and wide-metal spacing violations on the five drawn blocks | 0 | 0 | | | | rules |

On the side from which the loop returns slowly (+0.6 V with a zero held, -0.6 V with a one
held) the bit first changed after the 32 discarded clocks at slow and tt, and the count
started again 37 clocks later at slow and 15 clocks later at tt. At the fast corner and at
0 V the bit changed within the 32 clocks. The controller bench around the model reads the
first conversion after an input over range that comes back to +0.85 V as 995 against
994.64, and with the integrator clipped at reset the model needs 218 clocks at +0.85 V before
the count starts.

The model's INL includes a floor of about 0.2 LSB from the integrator state at the ends of
each level's window, which the mean code does not count (design notes, DNL floor of the
model sweep), so it moves by a few hundredths of an LSB between builds that change the
block simulations; it read 0.190, 0.195 and 0.118 LSB at tt, slow and fast with the first
drawing of the DAC drivers (commit d4eb0a0). The lin bench also prints the peak separation
of the virtual grounds (14, 11 and 19 mV at tt, slow and fast) and their peak common-mode
excursion (10, 6 and 7 mV). The slow corner is ss, 1.08 V, -40 C with wcs passives and the
fast corner ff, 1.32 V, 105 C with bcs passives. The crossing corners between them (cold
and hot at each supply, passives against transistors) and a 1024-clock conversion at slow
and -0.6 V are in Crossing corners, in `doc/`. The lowest OTA gain found there is 57.1 dB
(ss devices, bcs passives, 1.08 V, 105 C), 2.1 dB above the limit, and that corner is a
row of `signoff/alkor_ota.toml`.

Each drawn block has a configuration of its own, which judges it alone: zero DRC errors in
the kit's deck, an LVS match, the extraction, and one row at every corner that its drawing
can spoil, simulated on the kit's own extraction. The limits of alkor_ota come from the
specification, and those of the other four are the project's own. All five ended SIGNOFF
PASS in the run of `.ci/run` on commit 2d52a8b, with the figures below.

| Block | Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|---|
| alkor_ota | OTA DC gain | at least 55 dB | 61.2 dB | 62.9 dB | 59.9 dB | gain |
| alkor_ota | OTA DC gain at ss devices, bcs passives, 1.08 V, 105 C | at least 55 dB | 57.1 dB | | | gain |
| alkor_rnet | capacitance imbalance between vgn and vgp, Cint included | at most 10 fF | 0.80 fF | 0.80 fF | 0.80 fF | coupling |
| alkor_rnet | differential charge into the virtual grounds by capacitance at a DAC edge | at most 56 fC | 23.8 fC | 23.8 fC | 23.9 fC | coupling |
| alkor_rnet | differential charge into the virtual grounds at a cal edge | at most 56 fC | 0.34 fC | 0.34 fC | 0.32 fC | coupling |
| alkor_comp | differential kick that one decision leaves on the inputs, each on 6 pF through 1 Mohm, worse decision | at most 23.4 uV | 17.57 uV | 13.72 uV | 19.48 uV | kick |
| alkor_dac | skew between the dacp and dacn crossings of vref/2 after the falling clock edge, worse decision | at most 303 ps | 166 ps | 271 ps | 110 ps | skew |
| alkor_bias | peak deviation of ibias_p within 5 us of a 60 mV step in 1 ns on vdd | at most 4.2 % | 2.80 % | 3.88 % | 2.04 % | bias_step |
| alkor_bias | the same for ibias_n | at most 37.7 % | 10.12 % | 15.88 % | 6.61 % | bias_step |
| alkor_bias | peak change of vcm after the same step | at most 30.1 mV | 29.99 mV | 29.95 mV | 30.00 mV | bias_step |

The limits of alkor_comp, alkor_dac and alkor_bias are the schematic's worst figure with
its estimated wire loads, so that the drawing may add nothing to it. The comparator's
schematic kicked 21.09, 16.89 and 23.32 uV at tt, slow and fast, the DAC's schematic
skewed its edges by 191, 302 and 139 ps, and the bias's schematic read 2.50, 4.11 and 1.68
% on ibias_p, 24.33, 37.63 and 16.19 % on ibias_n and 29.94 to 30.00 mV on vcm. Half of
vdd's step reaches vcm through its divider at every corner. The DAC's clock nets carry 6
to 7 fF as drawn against the 2 to 3 fF estimated, and its first drawings missed the limit
at slow (design notes, DAC edge skew over the schematic's). The loop would need about 10
ns of skew to move a count by 0.01. The resistor network's 56 fC is a tenth of the 0.56 pC
that a DAC path carries in a clock, so a tenth of a count.

| Block | LVS devices and ports | Wiring capacitance | Area |
|---|---|---|---|
| alkor_ota | 59, 16 | 1085 fF | 13,758 um2 |
| alkor_rnet | 30, 11 | 601 fF | 15,624 um2 |
| alkor_comp | 23, 7 | 56.7 fF | 335 um2 |
| alkor_dac | 42, 9 | 100.9 fF | 735 um2 |
| alkor_bias | 30, 5 | 368.7 fF | 9,723 um2 |

The planted layout faults crossed_pair_gate (an input pair gate on the wrong input, in
`signoff/alkor_ota.toml`) and rnet_crossed_segment (one rhigh segment of one path wired into
the other, in `signoff/alkor_rnet.toml`) are each caught by LVS. layout/resistor_implants.py
adds the nSD and EXTBlock layers that Magic leaves out of the kit's resistor cells: nSD on
rhigh alone, which pSD with nSD marks, and EXTBlock on rhigh and rppd, told apart by the names
of the generators' cells.

The model bench builds the real-number model at each corner from block simulations of
its own (OTA gain, integrator swing, the offsets of the trim codes, the lin levels) and
compares its 128-clock count at +0.6 V with a transistor conversion run beside them,
started from the state at which the transistors decided their first counted bit. The
corrected counts agree within 0.017 counts at every corner. The controller and flow rows
run at no corner: the controller bench is RTL around the model, and the flow times the
routed controller at the kit's slow and fast Liberty corners itself. The planted faults
of `signoff/alkor.toml` (bias_no_startup, cint_density and search_decision_at_half) are
each shown caught. cint_density makes the same slip in the resistor network's schematic and
its layout script, and bias_no_startup in the bias's, and the build of each redraws and
re-extracts its block, so the loop that it spoils is the extracted one.

Checks too long for CI are in Checks outside CI (`doc/outside_ci.rst`). The model agrees
with corrected 1024-clock transistor conversions at five levels at the slow corner within
0.10 counts (a run on 6d0de3a with only the OTA extracted). The check of the search's last
decisions on transistors, on three mismatch samples at tt picked from the trim bench's
table with the OTA, the resistor network and the comparator extracted, passes on commit
eb35b10: on each sample the corrected counts with cal high choose the code that the DC
search chooses, and the two agree within 0.064 mV at the OTA input at every code checked.

## Use

A fresh clone needs no set-up beyond the tools below. Two commands do everything:

```
make typ      # converts -0.6, 0 and +0.6 V at 27 C from power-up, a zero and then a one held, and prints the counts
make check    # the project's tests, then signoff run on every configuration in signoff/
```

`make netlist` writes the leaf netlists from xschem into `build/netlist/`, and `make rtl`
compiles the controller for the conversion bench. `make corners` runs every bench at the
three corners, and `make mc` runs the trim bench over 30 mismatch samples and the
conversion over 3. `make layout` draws the five analog blocks with Magic into
`build/layout/CELL.gds`, `make pex` extracts each with `signoff extract` into
`build/extracted/CELL.spice` and writes the merged netlist that the loop benches simulate
(`build/extracted/CELL_merged.spice`), and `make layout-png` redraws
`doc/alkor_layout.png`. `make crossings` runs the crossing corners of
`crossings/alkor_crossings.toml`, once and outside CI. `make model` runs the model bench
at the three corners, and `make cal` runs the controller's whole offset search around the
model with each corner's parameters (it runs `make model` first where a corner's parameter
file is missing). `make model-check` and `make cal-check` are the two long transistor
checks of Checks outside CI; `make cal-check` runs the trim bench over 30 samples at tt,
picks three samples from it with `benches/cal_pick.py` and runs the search's last
decisions on them. `make datasheet` writes `doc/datasheet.rst` and its curves
from the last whole run in `build/signoff/alkor`, and makes that run first when there is
none.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine (`signoff help`) |
| ngspice 45 with XSPICE d_cosim and OSDI | every bench |
| Icarus Verilog 13 (iverilog, vvp, ivlng) | the controller inside the conversion bench, the model, the controller bench and reset test |
| OpenROAD-flow-scripts at `FLOW_HOME`, with OpenROAD, Yosys and KLayout | the controller through the kit's stock flow, timed by OpenROAD at the slow and fast Liberty corners |
| xschem | netlists of the leaf blocks |
| Magic 8.3 | the layouts of the five analog blocks, from the kit's device generators |
| KLayout | the layout picture in `doc/` |
| Python 3 with pytest and the klayout module | the trim bench, the schematic generators, the layout rule checks and the tests |
| matplotlib | the datasheet's curves, and the waveform figure of the design notes, drawn from a run outside CI |
| IHP SG13G2 PDK under `PDK_ROOT` | device models and standard cells |

`.ci/run` installs pytest, klayout and matplotlib into `build/venv` and checks that the other tools are present.

## Sign-off

`signoff run signoff/alkor.toml` judges every row over the corners and mismatch samples.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints: unmet rows with
their reason and parts of the specification that are not built yet.

## CPU time

A conversion bench run simulates alkor_top with the controller in d_cosim from power-up
until valid falls after the first conversion, in steps of up to 10 ns between the edges. At
the slow corner and +0.6 V it took 200 s of CPU from a discharged integrator, against 255 s
in steps of up to 2 ns, and 234 s from power-up with a zero held, where the count starts 37
clocks later. These were single runs on one thread on a shared machine. The lin bench, in
steps of up to 10 ns, takes about 2 minutes a corner, a third of its time in 2 ns steps. The
model bench's 4096-level DNL sweep takes about 2.5 minutes of CPU a corner in Icarus.

`.ci/run` on a fresh clone of commit 2d52a8b, on 8 cores with an empty HOME, took 1378 s of
wall time and 129.5 minutes of CPU (user and system), with every configuration ending
SIGNOFF PASS, `signoff/pending` empty and 306 tests passed. Its signoff run of
`signoff/alkor.toml` runs 18 conversions, and the conversion, model and lin benches take
most of its time. On a fresh clone of commit 8c9c992, with all five blocks drawn and held to
2 cores with `taskset -c 0,1`, CI took 3524 s (58.7 minutes) of wall time for 110.7 minutes
of CPU, with other jobs on the remaining cores. The aim is about 150 CPU minutes, so that a
2-core machine stays well inside CI's 120 minutes.
