Design notes
============

Each failure met while the design was built, with its cause and its fix.

Controller clock counted extra edges in the conversion bench
------------------------------------------------------------

The first cosimulated conversion asserted valid after 134 clocks instead of 160 (32
discarded and 128 counted). The adc_bridge between the kit clock
buffer and d_cosim had in_low = 0.4 V and in_high = 0.8 V. Between the two it passes an
unknown state, and Verilog counts both 0 to x and x to 1 as rising edges, so some clock
edges advanced the counters twice. Both thresholds are now vdd/2, and valid arrives after
160 clocks as in a plain Icarus run of alkor_ctrl.

Conversion bench stopped with a time step too small
---------------------------------------------------

The first conversions at the typical corner stopped between 0.25 us and 76 us with
"Timestep too small ... trouble with node vdd", always at a rising clock edge, and the
time of failure moved with any change to the circuit or to the tolerances. Separate
supplies for each block showed that the node was the supply of the kit clock buffer,
which the bench fed through 1 ohm with nothing across it. A plain resistor from an ideal
source gives that node only a few fF, and the buffer's edge current then decides its
voltage alone. The bench now places 100 nF across vdd and across vref at the pins, as a
board does, and all three conversions at the typical corner complete. The trim direction
bench, which met the same failure in its transient, now reads the comparator input signs
from an operating point with the clock at rest, because the sign is all it judges.

Trim direction bench judged an unsettled integrator
---------------------------------------------------

The first trim direction bench started both copies from an initial condition at the
output common mode and averaged over 30 us to 40 us. With 10 Mohm across 12 pF the
time constant is 120 us, so the outputs had reached a quarter of their final value and
the code 0 offset read 3.2 mV instead of 11.3 mV. The operating point now gives the DC
value directly.

Bias spread on rhigh
--------------------

A beta multiplier on rhigh varied from 0.48 to 2.34 times its typical current over the
corners, from rhigh's -2300 ppm/K and its sheet corners. The core now runs in weak
inversion on an rppd resistor (+170 ppm/K), which keeps the spread to 0.65 to 1.52 times.

Bias start-up leg current
-------------------------

One long PMOS (0.15 um by 20 um) as the start-up pull-up drew 288 nA once the core ran.
Three 0.15 um by 50 um devices in series bring it to 30 to 55 nA.

ibias_n 23% high
----------------

Mirrored from the weak-inversion core diode, ibias_n came out at 6.15 uA for 5 uA,
because of the drain voltage difference and a diode out of saturation at the fast
corner. ibias_n now comes from a separate strong-inversion diode branch (5.03 uA).

Start-up figure read a wrong reference
--------------------------------------

The start-up bench first reported -60.3 us where an independent calculation gave
-38.5 us. ngspice vectors belong to one plot, so the full-supply values of the DC sweep
were missing in the transient plot and the comparisons failed without an error. The
references are now plot-qualified, an end-point check compares the swept reference with
the full-supply value, and the tests cover the lookup.

rhigh segments 4% long
----------------------

The input and DAC resistor segments measured 104.3 kohm for 100 kohm, because the model
narrows the width by 0.08 um where the schematic's value formula takes 0.04 um. Segment
lengths are set from an operating point of the model (135.2 um for 200 kohm).

Comparator hysteresis
---------------------

A NAND latch fed straight from the StrongARM decision nodes loaded them unequally,
depending on its stored state, and the comparator did not toggle at +-1 mV. Inverters now
sit between the decision nodes and a NOR latch, so both nodes see the same load, and the
comparator resolves 50 uV.

Flip-flop lost its data at the falling edge
-------------------------------------------

With smaller clock inverters and hold devices, the slave's pass gates joined the master's
storage nodes directly, and the slave's keeper wrote back into the master at the falling
edge before the master's own keeper was on. Inverters between master and slave fixed it.

CMFB sense range
----------------

Undegenerated weak-inversion pairs in the DDA switched fully over at about +-50 mV per
side. Split tails joined by a rhigh resistor now keep the sense linear to about +-0.2 V.

NMOS mirror ratio error near threshold
--------------------------------------

A 2 um NMOS mirror gave 33% less current than its 8 um diode, because near threshold
the current depends strongly on the width dependence of the threshold. Every NMOS mirror
in the OTA is now built from identical 3 um by 6 um fingers.

Folding sinks in triode and low gain
------------------------------------

The first folding sinks ran with 0.13 V across them against a saturation voltage of
0.18 V, and the gain was 53 dB to 55 dB, limited by the low Early voltage of the lv NMOS.
Wider sinks at lower overdrive, cascodes of 1.5 um length, sinks of 6 um length, a pair
current of 10 uA and a cascode branch of about 2 uA bring the gain to 58 dB to 63 dB.

Output common mode 65 mV high
-----------------------------

With the real bias the OTA outputs sat 50 mV to 72 mV above vcm. The top current sources
delivered more than the cascode branch needs, so the CMFB pair was nearly fully steered.
The top sources and the CMFB loads were resized and the CMFB degeneration halved for more
CMFB gain, and the output common mode is now within 13 mV of vcm at the three corners.

Trim bench run time
-------------------

One DC sweep per trim code took about 60 s a mismatch sample, too long for 90 samples in
CI. An operating point per code was no faster, because every operating point restarts gmin
stepping, and a sweep in which a bit turns off makes Newton fail and fall back to a full
operating point. The bench now sweeps a chain of codes that only turns bits on (0, 1, 3,
7, 15, 31), adds up the five bit weights for the other codes, and corrects each offset for
the measured loop gain. A sample takes 2 s to 3 s, and the table agrees with the per-code
sweeps within 40 uV.

Integrator OTA compressed at every large-current clock
------------------------------------------------------

In the first build the OTA's output branches carried 2 uA to 3 uA, while a clock with the
bit high at -0.6 V asks the integrator for 1.9 uA a side at tt and over 3 uA at the fast
corner (400 kohm rhigh at bcs and 105 C). The cascode branch on one side nearly cut off
for the whole clock, the virtual grounds moved apart by 47 mV at the fast corner instead
of about 15 mV, and their common mode fell by 20 mV to 50 mV until the CMFB loop, which
crossed over at 0.6 MHz to 1.2 MHz, brought it back. The error depends on each clock's
current, so it does not cancel in the loop.

The integrator now takes half the current (Rin = Rdac = 800 kohm, Cint = 6 pF, the same
RC), and the OTA's output branches carry 5 uA at tt, 4.4 times the full-scale integrator
current, and 3.9 to 4.6 times at the other corners because the bias tracks rhigh. The
gain lost to the larger branch current was recovered with 1 um input devices, which raise
the resistance at the folding nodes, and 3 um NMOS cascodes. The CMFB now crosses over at
2.2 MHz to 4.6 MHz: its top sources are 1 um long, which keeps the vcmfb pole above
10 MHz, and 0.73 pF of the output load sits across the outputs, where it loads the
differential loop only.

The lin bench measures the effect as the integrator's drift per period under the loop's
own bit pattern at seven levels. On the first build's schematics (lin run outside CI on
them) it read an INL of 0.83, 0.86 and 0.71 LSB at tt, slow and fast, with peak
virtual-ground separations of 42, 32 and 101 mV and common-mode dips of 50, 59 and 26 mV.
The same bench on this design reads 0.05, 0.02 and 0.12 LSB, 14, 11 and 19 mV, and 9, 6
and 4 mV (lin at tt, slow and fast on the schematic). The conversion bench with the
corrected count, run on both designs at the slow and fast corners, gives corrected count
errors at -0.6, 0 and +0.6 V of +0.28, (no result), -0.20 and +0.52, +0.07, -0.38 counts on
the first build, and +0.09, +0.04, -0.01 and +0.16, +0.07, -0.03 counts now. The first
build's run at slow and 0 V stopped with a time step too small.

.. image:: figures/integrator_fast.png

The figure (doc/figures/plot_integrator.py on the conv runs at the fast corner and
-0.6 V) shows the state across the integrating capacitors, the virtual-ground difference
and their common mode with the bit. In the first build the virtual grounds separate more
and more through the clock with the bit high, and their common mode falls by 20 mV.

First conversion started far from the loop's range
--------------------------------------------------

The first build's slow-corner count errors of +1.67 and +1.33 at -0.6 and +0.6 V came
partly from the bench. With only the outputs given an initial condition, the operating
point put the virtual grounds at the mean of their input and DAC voltages, 0.225 V and
0.675 V, so the integrator started 0.45 V from its range and was still 2.2 count charges
away when counting began 32 clocks later at -0.6 V. The integrator then started discharged,
with its virtual grounds at vref/2, and the same bench on the first build's schematics read
+0.67 and +0.33 counts at slow. A chip powered with its clock stopped starts clipped instead
(First conversion after power-up read 5.33 counts off), and the conversion bench now starts
that way.

lin bench: state read at the outputs alone
------------------------------------------

The first lin bench took the integrator state as outn - outp and read a count charge 35%
below the expected 187 mV at tt. While the virtual grounds sit apart by +-14 mV, the
outputs do not hold the capacitor charge, and each DAC edge moves them by the change of
that separation. The state is now the voltage across the capacitors, (outn - vgp) -
(outp - vgn), and the count charge reads 173 mV, the rest being the switch and source
resistance in the DAC path.

lin bench: flip-flop started on the minority bit
------------------------------------------------

The operating point left the DAC flip-flop in either state. Where it held the minority
bit, the first clock added a whole extra step, and the integrator ran a count charge
outside the range that the loop would give it (342 mV instead of 160 mV of state at tt).
The flip-flop's nodes now start at the majority bit of each level.

Cascode out of saturation when hot at 1.08 V
--------------------------------------------

The crossing runs found the OTA gain at 52.9 dB with ff devices and at 47.3 dB with ss
devices and bcs passives, both at 105 C and 1.08 V. The narrow diode that set the NMOS
cascode gate (0.7 um by 4 um) runs in strong inversion, and its overdrive grows with
temperature, so the folding nodes rose from 0.22 V at -40 C to 0.37 V at 105 C and left
the cascodes 0.13 V against a saturation voltage of 0.17 V at the lowest supply. A
stacked bias (a diode at the cascodes' current density over a long device in triode)
and wider single diodes were simulated at six corners. The single diode of 1.5 um by
4 um did as well as the stack, holding the folding nodes 60 mV to 90 mV above the sinks'
saturation voltage at every corner, and it is the one used. The schematic's gain at the
two crossings is now 58.6 dB and 57.7 dB, and 0.8 dB to 1.1 dB higher at the three
sign-off corners. The hot corner at 1.08 V with ss devices and bcs passives is kept as
the corner hot_low of signoff/alkor_ota.toml, where the extracted OTA reads 57.1 dB.

rhigh resistors missing from the extracted OTA
----------------------------------------------

The first extraction of the drawn OTA found no device at RD1 and RD2. Magic writes the
kit's rhigh cell with pSD and SalBlock but without nSD (7/0) and EXTBlock (111/0), and
without those layers the kit reads no resistor. `make layout` now runs
layout/resistor_implants.py after Magic, which draws both layers over the resistor poly
grown by 0.18 um, as the kit's own rhigh PCell does.

Output ports not found on the capacitor plates
----------------------------------------------

The outp and outn labels were first placed on the TopMetal1 plates of CLP and CLN, which
belong to the capacitor cells, and LVS reported both ports unlabelled because a port label
must sit on a shape of the top cell. The labels now sit on the TopMetal1 bridges that join
the plates, which are drawn in the top cell.

DDA tail joined to vss
----------------------

LVS once found one end of RD1 (cs1b) on vss. The track list of the tail row named vss
twice, which gave the row a seventh track, and the via pads on that top track overlapped
the bottom of the metal2 source and drain columns of the sink row above, which are vss.
Overlapping metal is no DRC error, so only LVS saw the short. Each net now has one track
in a row, and the row procedure stops on a list that names a net twice.

Metal1 minimum area at the small transistors
--------------------------------------------

Magic's DRC found metal1 pieces under 0.09 um2 on the unused gate heads of the steering
switches and on the via pads of the 0.3 um inverter NMOS. The inverter transistors now
have a gate contact on one side only, and the remaining unused heads and the small pads
are grown to the minimum area.

Phase margin lost to the folding node wiring
--------------------------------------------

The first extracted OTA gave a differential phase margin of 71.7 deg at the typical
corner against 76.7 deg on the schematic. Removing the wiring capacitance node by node in
the stability deck traced the loss to the folding nodes and to the trim outputs that the
steering switches join to them. foldn and foldp carried 237 fF and 176 fF of wiring, of
which 102 fF was coupling between them: their tracks lay side by side in every sink row,
and the unused trim tracks ran the full width of the array. Each track now spans only the
columns that use it, a vss track separates foldn from foldp, the sink and input pair
tracks are 0.8 um apart and the trim tracks 0.55 um. The folding nodes now carry 92 fF and
94 fF with 7 fF between them, and the margin is 73.2 deg.

Layout rule rows refused by the OTA configuration
-------------------------------------------------

The project's rule script (layout/check_rules.py) was first a command bench of
signoff/alkor_ota.toml. Kind analog asks a command bench for the cell it measures and then
requires the command to read that cell's extracted netlist, which a geometric check has no
use for, so each row ended in an error. The bench and its five rows (LU.b and the wide-metal
spaces, at the typical corner only) now sit in signoff/alkor.toml, whose kind takes the
project's own commands and their figures as printed.

Gain bench fixture without a layout
-----------------------------------

With alkor_bias and alkor_rnet listed in signoff/alkor_ota.toml as cells without a layout,
signoff held the OTA gain row to the schematic and failed it, although the figure was met.
The two blocks are the fixture of the gain bench rather than parts of the OTA, so their
schematic netlists are now included as plain SPICE in that configuration, and the row is
judged on the extracted OTA.

Linearity and conversion benches stop with a time step too small
----------------------------------------------------------------

With the extracted OTA the lin bench stopped at the typical corner with a time step too
small at node vdd, first in level +18 at 1.75 us and, after the folding node changes, in
level -18 at 12.25 us, and a 1024-clock conversion at slow and -0.6 V on the first build
stopped at 124.751 us on a rising clock edge. The stop moved with any small change of the
netlist, which had first been read as a fault of the OTA or of the supply.

The node that fails is the clock pin. Both benches fed the kit clock buffer from a pulse
source through 200 ohm with only the buffer's input (a few fF) on the pin, so the pin
followed the source's ramp almost exactly and the local truncation error stayed small
through the edge. The time step then grew to about 0.5 ns and carried into the buffer's
own switching, where Newton failed from the long step's prediction, and the step collapsed
below its minimum. A real clock net carries wiring and the inputs it drives, and the pin
now carries 1 pF. With it the lin bench completes at every corner with the extracted OTA,
the 1024-clock conversion at slow and -0.6 V completes in the crossing runs, and the time
step no longer depends on how quickly the rest of the netlist settles. The
tolerances are those of every other bench (gear, reltol 1e-4).

The 100 nF across vdd and vref, which the conversion bench gained earlier, is kept, since
a board places it there, but it moved the stop later without curing it.

While a step failed, the rhigh model warned that V(i1,c) exceeds vmax on the DAC
resistors. vmax is the r3_cmc model's limit on the voltage between the resistor body and
its terminals, 9.9e9 V by default, and the model limits nothing with it. The warnings
were printed only in the diverged Newton iterates of a failing step, where node voltages
of thousands of volts are tried, and not in any accepted time point; they are a symptom
of the failed step and do not touch any figure.

Extracted OTA five times its schematic in the loop benches
----------------------------------------------------------

Magic extracts each finger of a multi-finger transistor as a device of its own, so the
extracted OTA holds 304 transistors against 54 in its schematic, 62 of them dummies with
all four terminals on one net, and every loop bench would carry that netlist through
each time point. layout/merge_fingers.py now joins the fingers of each
transistor that share model, width, length and all four nets into one device with the
summed width and junction areas, and leaves out the shorted dummies; every wiring
capacitance is kept. The loop benches simulate this merged netlist, and
signoff/alkor_ota.toml judges the gain on the kit's own extraction. At tt the two agree
on the gain (61.23 dB both), and the merged netlist gives 73.3 deg of differential phase
margin against 72.7 deg and a CMFB crossover of 3.02 MHz against 2.97 MHz (stb and
ota_ac at tt on each). One conversion with the merged OTA takes about 4.5 CPU minutes at
tt.

Controller reset loaded an input
--------------------------------

The first alkor_ctrl reset its state and cal from cal_en, so the values after reset
depended on an input and the flow would have had to build an asynchronous load. Every
register now resets to a constant, and the state START samples cal_en on the first clock
after reset. Conversions start one clock later than before (valid at 81.25 us in the
128-clock bench, inside its 82.5 us transient).

Clock tree over the fanout limit
--------------------------------

With the tree's buffers 100 um apart, the root buffer of the small controller core drove
all 16 leaf buffers, twice the fanout of 8 that the kit's Liberty allows. The flow's own
electrical report showed it and the slack did not. CTS_BUF_DISTANCE is now 50 um, and the
root drives 2 buffers and each leaf buffer 5.

Fill cells placed after routing
-------------------------------

The stock flow places its fill cells after detailed routing, so the router never sees
them. flow/fill.tcl places them just before detailed routing, without decap cells.

Routing violations do not stop the flow
---------------------------------------

A route stopped after two passes ended with 111 violations and the flow still exited
with status 0. The flow bench therefore reads the count from the router's metrics and
checks it against the entries of the violation report, and never relies on the exit
status. The stock flow also writes files into its current folder, so the bench runs it
from its own work folder.

Model bench voided by a stepping warning
----------------------------------------

The first model bench treated every log line that held "failed" as a failed simulation.
On a circuit with a weaker OTA the lin deck printed "Dynamic gmin stepping failed",
found its operating point by source stepping, and completed, but the bench stopped.
Warnings are now left out of the search, while errors, aborted analyses and time steps
too small still stop it.

DNL floor of the model sweep
----------------------------

The mean code of a level is exact only to within one count over the clocks that it
covers, because the integrator state at the ends of the window is not counted. A model
with the typical leak and step but no offset and no transfer error reads 0.18 LSB of DNL
over 4096 levels of 8 conversions, and 0.20 LSB of INL over 129 levels. The
uncounted state is divided by the clocks of a level, so the floor falls as conversions
are added; both sweeps keep 8, and their figures include the floor.

Loop offset beyond the OTA's on a mismatch sample
-------------------------------------------------

On mismatch sample 24 at tt, corrected counts with cal high read about 1.2 mV more
negative offset at the OTA input than the DC trim bench found for the OTA alone (-0.87 mV
against +0.36 mV at code 01111), and a conversion of a shorted input read the same
(-0.995 mV), so the count-based search would have picked code 10000 where the DC search
picked 01111. The cause was not the loop. ngspice draws a sample's mismatch in the order in
which it expands the instances, and the DC deck (bias, then OTA) and the conversions (clock
buffer, bias, resistor network, then OTA) gave the OTA two different draws of one seed; on
the trim deck of that sample the OTA's offset at code 01111 reads +0.357 mV as written,
+0.127 mV with one more bias instantiated first and -0.441 mV with the OTA before the bias.
The OTA is now the first instance of every deck that judges its offset, and the check
compares every OTA transistor's draw between its decks. On three samples picked from the
trim table, with the OTA, resistor network and comparator extracted, the DC and cal-high
offsets now agree within 0.064 mV at every code checked and the counts choose the DC code
on each (Checks outside CI, Last decisions of the search on transistors).

Model count one short at the fast corner
----------------------------------------

The first model bench started the model from the transistors' state at the falling edge
that opens the counted window, and at the fast corner the model counted 106 against the
transistors' 107 at +0.6 V, on the limit of the agreement row, while the corrected counts
agreed within 0.007. The comparator decides each bit at the rising edge, half a clock
before the flip-flop applies it, so the model's first decision was taken on a state half
a step away from the one the comparator saw. The model now starts from the state at that
rising edge (conv_post.py prints it as state_decided_mv), and on the same three
conversions the counts agree exactly at tt, slow and fast.

Echoed figures split by ngspice's notes
---------------------------------------

The first calibration check on three samples stopped on "no draw echoed for x127 factuo",
although the transient had finished. The model bench's helpers sent ngspice's stdout and
stderr to one log, and a gmin-stepping note on stderr, which is not buffered, landed inside
an echoed line of the buffered stdout. The same could break any figure that the model
bench reads from its logs. Each run now writes stderr to a file of its own, which is still
searched for errors, and the figures are read from stdout alone.

Figures of one sample from two decks
------------------------------------

Every place that uses a mismatch sample was read for figures of one sample taken from two
decks. The trim bench takes the untrimmed offset, the chosen code, the residual at the
corner's temperature and the cold-to-hot residual from one run of one deck, and the
datasheet's offset curves and trim steps come from those runs. `make mc` and the crossing
runs report each sample's trim figures from the same deck, and their conversions only as
counts, which nothing compares with the trim bench's samples. The calibration check was the
only place that compared two decks, its DC table against its conversions. Every deck that
judges the OTA's offset now instantiates it first (alkor_mod first in alkor_top, the OTA
first in alkor_mod, in the trim deck and in the calibration check's decks), and the check
compares the drawn width, length, threshold shift and mobility factor of every OTA
transistor between its decks, failing where they differ. A test expands the trim deck, the
calibration check's deck and the conversion bench with one seed and requires the same
draw, and a deck with the bias first must draw another.

Comparator port labels off metal
--------------------------------

The first comparator layout labelled vdd and vss on the metal1 of its tie rings, and
Magic moved both labels onto the contact layers beneath, where they no longer count as
ports on metal. Both now sit on the metal3 supply tracks in the top cell.

Comparator metal spacing at short gates
---------------------------------------

With 0.13 um and 0.2 um fingers, a gate via beside the source and drain risers broke the
metal2 spacing, and the first clock via left a metal1 notch. Each transistor now takes its
gate contacts on one side only, 0.3 um out from the gate head, with the risers on the other
side. Two short set tracks also fell under the metal3 minimum area once the spines moved
inward, and every track is now at least 0.75 um long.

Comparator kick unequal between decisions
-----------------------------------------

The first extracted comparator left 16.6 uV on its inputs after one decision and 18.5 uV
after the other. inp and inn ran on tracks at different heights, and the extraction's
sidewall coupling, which reaches several um, saw the drain tracks above and below them
differently. Running each gate net past a track at the mirrored position balanced the
tail's share but left 2.4 uV from the drains. Metal3 shields on vss above and below the
gate tracks now hide the drain tracks, and the two decisions agree within 0.02 uV.

Comparator decision nodes heavier than estimated
------------------------------------------------

With the spines outside the device rows, each decision node carried 13.8 fF against the
schematic's estimate of 3 fF, and a decision at 1 mV took 4.65 ns at the slow corner.
Spines in the gaps between the transistors brought the load to 9.1 fF and the decision to
3.65 ns, 13.7 times inside the 50 ns row. Shields between decp and decn added load and
gained nothing, so they were left out.

Kick bench without an operating point
-------------------------------------

With a clocked stand-in flip-flop as the load, the kick bench's operating point fell back
to a transient one, its inputs started 9 mV short of their levels and drifted 83 uV during
the measurement. The bench now reports a kick only where both inputs sat within 50 uV of
their levels before the edge, and where each copy decided as driven.

Repeated time point in the lin tables
-------------------------------------

A lin run stopped in its post script with "time does not rise": two time points 1e-18 s
apart were written identically at the ten digits of wrdata. The lin and conversion decks
now write their tables with fifteen digits, as the calibration check already did.

Comparator kickback in the loop
-------------------------------

The kick into the comparator's inputs grows with the input, because the input pair's gate
capacitance rises by about 2.7 fF from precharge to the decided state, about 2.5 aC for
each mV of input. At 50 mV the drawn comparator leaves 17.6 uV on inputs of 6 pF at tt
(0.11 fC), against 0.56 pC of DAC charge a clock. Its share of the loop's error was
measured with the lin bench at tt, once as built and once on a copy that moved the
comparator's inputs onto a static pair at vdd/2 and left its mean input capacitance (3.9
fF) on each output. The difference per level was below 0.001 LSB at every level: a gain of
-0.00024 LSB at 0.9 V and an offset of +0.00018 LSB with the drawn comparator, and less
with the schematic's. In the same runs the virtual grounds step together, by -2.2 mV at
each rising edge with the drawn comparator (-3.0 mV with the schematic) and back by about
2.1 mV at the falling edge, and their differential part stays within 0.12 mV and follows
the integrator state. A conversion at tt and -0.6 V with all three drawn blocks shows the
same: both virtual grounds step down by 2.3 mV together at each rising edge, and their
separation follows the DAC state (12.3 mV while the bit is high, 2.0 mV while it is low),
changing at the falling edge where the DAC switches and not at the decision.

Resistor network metal2 notch at the cal inverter
-------------------------------------------------

The first DRC of the drawn resistor network found two M2.b errors at the cal inverter's
output, where a 0.2 um wire joined the calb via stack to the drain column and left a
0.055 um notch on each side of the 0.38 um stack pad. The wire is now drawn as tall as the
pad.

Dummy resistors in LVS
----------------------

The kit's netgen setup keeps a shorted or floating dummy rhigh as a device, so a dummy at
each end of the resistor array would read as two extra resistors. signoff drops every
device whose terminals share one net before netgen, resistors included, so both dummies
are tied to vss at both ends and the schematic carries none.

Resistor body capacitance counted once
--------------------------------------

The rhigh model carries the body capacitance of each segment (19.1 fF at tt), and Magic
extracts its own, about 20 fF to vss, onto the floating node under each body, which joins
nothing. The loop therefore sees the body capacitance once. The coupling bench confirms it:
each DAC path lags by 12.9 fF extracted against the 12.7 fF that a sixth of the body
capacitance of a path predicts.

Coupling bench read low with 1 ns edges
---------------------------------------

The resistor network's coupling bench first read 2.36 fC for a known 2 fF stand-in from
cal into a virtual ground with a 1.2 V step. With gear integration, the capacitor current
at the few time points of a 1 ns edge does not integrate back to C times the step under the
measure's trapezoids. The cal edges are now 5 ns with a 0.2 ns step limit, and the
stand-in reads 2.40 fC.

Capacitance imbalance resolved to 0.01 fF
-----------------------------------------

The first extracted imbalance of the virtual grounds read 0.8 fF at every corner, because
the two capacitances of 6.13 pF passed between ac plots as variables, which ngspice writes
with six digits. The bench now reads each value from its own plot at full precision and
gives 0.801 to 0.803 fF.

cap_cmim clamped to 30 um
-------------------------

Magic's cap_cmim generator limits w and l to 30 um unless told otherwise, which would cut
the 63.2 um integrating capacitors down. The script passes wmax and lmax of 75 um, and LVS
holds the size.

Conversion stopped at a DAC edge with the network and comparator drawn
----------------------------------------------------------------------

With the resistor network and the comparator both extracted, the conversion at tt and 0 V
stopped with a time step too small at 5.502 us, the end of a falling clock edge, where the
DAC drivers switch. The step collapsed over the last 50 fs while dacn moved by 0.26 V, and
ngspice named vinp as the trouble node. The operating point of the same deck reported a
singular matrix at joints between rhigh segments and at nodes of the bias, and needed
source stepping. With 1 pF on each input pin the stop moved to 49.5 us at a node of the
trim inverters, and with either block simulated from its schematic, or the old instance
order, the first 22.5 us completed; a change anywhere moved the stop, so none of these was
a cure. A maximum step of 1 ns made it stop earlier (1.502 us). ngspice's rshunt option,
1 fS from every node to ground, removed the stop. The two conversions at tt that completed
without it (-0.6 V and +0.6 V) give the same counts with it, and corrected counts within
2e-6 counts (0.111058 and 0.111056 at -0.6 V, -0.013529 at +0.6 V). At the
virtual grounds it draws 0.45 fA against the 0.56 uA of the DAC, so it is set for every
bench of the loop and the crossing runs, beside gear and a relative tolerance of 1e-4.

Inner nodes of the loop with three blocks drawn
-----------------------------------------------

The conversion at the fast corner and -0.6 V, the worst corrected count of the whole run of
eb35b10, was rerun alone with the DAC ends, the buffered clock and the comparator outputs
saved, and its inner nodes were read over the counted window. The integrator outputs ramp
without clipping, differentially from -92 to +237 mV about an output common mode of 688 to
695 mV, with small steps at each clock edge from the comparator's kick. The virtual grounds
sit 17 mV apart in the clocks with the bit high and 3 mV apart the other way with it low, a
level that follows the integration current through the OTA's finite gain and not a spike;
their common mode moves by at most 4 mV at the clock edges. dacp and dacn reach 0 and
vref with 27 mV of overshoot at their edges, switch 0.31 to 0.41 ns after the falling
clock, and their edges lie within -134 to +71 ps of each other. Nothing here was new or
out of place, and no change followed. The same conversion with all five blocks extracted
(the cells of the whole run of 21b0552) reads the same integrator outputs, virtual grounds
and bit to a few tenths of a millivolt. The DAC ends overshoot by 18 mV, switch 0.36 to
0.46 ns after the falling clock, and their edges lie within -100 to +96 ps of each other.

Bias outputs coupled to the supply step
---------------------------------------

The first drawing of alkor_bias read 9 to 14 % of disturbance on ibias_p at the slow corner
after a 60 mV step on vdd in 1 ns, against 4.1 % for the schematic. The step drives a current
through every capacitance from ibias_p to vdd or pg, and at slow 1 fF to vdd is about 1.9 %
of the current. The long ibias_p tracks over the well carried 3.8 fF to vdd. M5 now has one
shared drain column with the port on it, in metal1 alone, which leaves 0.07 fF to vdd and
0.43 fF to pg. Capacitance from pg to quiet nodes moves the figure both ways: it lowers the
spike at the edge but raises the level that follows, because M5's gate then no longer follows
vdd fully. The pg track is kept one pitch clear of the others, and an extra pg spine was
taken out.

Bias currents 4.5 % low as drawn
--------------------------------

With the mirror devices M3 and M4 interdigitated on 2 um fingers and M5 and M6 on the
schematic's 4 um fingers, the extracted bias gave both output currents 4.5 % below the
schematic (4.646 against 4.863 uA on ibias_p at tt), although LVS matched, because it compares
total widths. The narrow-width shift of the threshold changed the mirror ratio. Every
gate-pg finger is now 4 um wide, M4 and M3 one finger each about a shared source between
dummies, and the extracted currents agree with the schematic within 0.3 % (4.863 and 5.130
against 4.863 and 5.145 uA). M7 and M8 are drawn on 1 um fingers where the schematic draws
2 um ones; the ratio holds because every finger of the pair has the same width.

Start-up devices against the metal1 rules
-----------------------------------------

The kit generator's gate bars on the 0.15 um wide start-up PMOS M10 to M12 come within
0.12 um of their source and drain pads (M1.b), and the pads are under the metal1 minimum
area. These three devices are drawn without gate bars, with one poly contact at the middle
of each 50 um gate, and their pads are grown. Unjoined resistor heads were grown to the
metal2 minimum area for the same reason, and a short nb spine on metal4 was replaced by a
join in metal3.

DAC driver bodies on vref
-------------------------

The first drawing of alkor_dac placed the driver PMOS M13P and M14P in the vdd well, but
their bodies are on vref in the schematic, and LVS found it. Each driver now sits in a well
of its own on vref, 0.62 um from the vdd well, with its ties on the vref risers. Gate risers
shorter than 0.72 um broke the metal2 minimum area and now run on past their tracks.

DAC edge skew over the schematic's
----------------------------------

The first drawings of alkor_dac skewed the dacp and dacn edges by more than the schematic.
The skew follows the delay of the small clock inverter M1 from clkb to clkd, because an edge
that must pass the slave's PMOS pass gates waits for clkd, while the other needs only clkb.
The schematic estimated 2 to 3 fF on clkb, clkd, slave, slaveb and the predriver nets, and the
extraction of the first drawings gave 7.5 to 12.5 fF on each, with the clocks on long metal3
channel tracks, metal2 risers and metal4 spines. The row's limit is the schematic's worst
figure with its estimated wire loads (302 ps at slow, so 303 ps), so that the drawing adds
none.

.. list-table::
   :header-rows: 1

   * - Drawing
     - clkb
     - clkd
     - slave
     - slaveb
     - Skew at slow
   * - clkb and clkd tracks side by side (5.0 fF between them)
     -
     -
     -
     -
     - 550 ps
   * - channel reordered so that the clocks never sit together, tracks 1 um apart
     - 11.3 fF
     - 10.0 fF
     - 11.8 fF
     - 12.5 fF
     - 365 ps
   * - clock gates joined in pairs in each row, clock tracks beside the rows
     - 6.8 fF
     - 8.0 fF
     - 13.6 fF
     - 13.9 fF
     - 346 ps
   * - data tracks and spines packed 0.55 to 0.6 um apart outside the rows
     - 7.2 fF
     - 5.7 fF
     - 13.8 fF
     - 14.9 fF
     - 441 ps
   * - outer inverters and drivers 2 um further out, spines 1 um or more apart, slaveb on the inner track
     - 7.1 fF
     - 5.8 fF
     - 12.8 fF
     - 11.1 fF
     - 271 ps

Pairing the clock gates alone left clkd between data tracks and the clock spines 1.5 um from
the master spines. Packing the data wiring close coupled d to master by 3.5 to 4.7 fF and
slave to slaveb by 1.6 fF, which slowed the latches more than the lighter clocks helped. The
order of the outside tracks moved up to 100 ps between the two decisions, because slaveb also
drives the bit inverter. The last drawing skews the edges by 166, 271 and 110 ps at tt, slow
and fast, and its two decisions at slow are nearly balanced (-271 and +259 ps). Its metal1
joins of the clock gate pairs first left a 0.105 um notch against the gate contact pads
(M1.b) and were filled down to the pads. In both decisions the rising end is the late one, so
the skew mostly delays the DAC pulse as a whole, and leaves both ends low together for a
moment, a common-mode dip at the virtual grounds. A pure differential skew t moves a charge of
(vref/2)/R x t; with 800 kohm per end at tt that is 0.56 uA, so 0.01 of a count (0.56 pC)
needs about 10 ns.

First conversion after power-up read 5.33 counts off
----------------------------------------------------

A chip powered before its clock runs holds the flip-flop's last bit, and the DAC drives the
integrator into its clip on that bit's side. In the operating point with the clock stopped,
at the slow corner and +0.6 V with a zero held, the integrator outputs sit at 0.025 V and
1.080 V and the virtual grounds at 0.075 V and 0.825 V, the mean of their input and DAC
voltages, so the capacitors hold 1.80 V of state against the 1.06 V that the outputs can
swing. The first decision changes the bit, and the loop then returns by (1 - vind/vref)/2 of
a count charge a clock, 18 mV at slow, so the bit changed again only at the rising edge at
35.75 us. The controller counted from the edge at 17.75 us, after its 32 discarded clocks,
and the first conversion read 112 against 106.67 (+5.33 counts). With a one held it read
-5.33 counts at -0.6 V, and the other four cases at slow held within +-0.67 counts. These
are runs of the conversion bench with this start at the slow corner, with the controller of
5a9a419. The bench had started every conversion from a discharged integrator and never met
the case.

A count that starts before the bit has changed since reset, since the search or since an
over-range conversion now starts again at the bit's first change. The first clock of the
wait is not compared, because its bit may still be the one held while the clock was stopped.
In the run of .ci/run on a fresh clone of 2d52a8b the same six cases at slow read within
+-0.67 counts, the count starting again at the edge at 36.25 us on the slow side. At tt the
slow side counts from the edge at 25.25 us, and at the fast corner, where a count charge is
315 mV, the bit changes within the 32 discarded clocks. At 0 V, where the loop returns as it does with cal
high and no differential input, the bit changes within them at every corner, so the 32
clocks that each step of the offset search discards cover the same return.

The model clips its state at the output swing, so it leaves out the charge that the virtual
grounds store while the outputs are clipped. With the typical parameters it returns from its
clip at +0.6 V in 37 clocks of the wait, where the transistors at tt take 47.

The waveforms of the slow run at +0.6 V with a zero held were read (integrator outputs,
virtual grounds, bit and DAC ends). The virtual grounds come within 10 mV of each other by
9.6 us, while the outputs are still on the rails. outp leaves its rail at 8.2 us and outn at
11.1 us, the state falls at 19 mV a clock, and the bit and the DAC ends hold without a glitch
until the state crosses zero at 35.15 us. Over the return the common mode of the outputs
wanders from 560 to 610 mV and that of the virtual grounds from 437 to 474 mV. In the
counted window the virtual grounds sit at most 9.5 mV apart with their common mode at 446 to
452 mV, and the outputs span -83 to +17 mV differentially about an output common mode of 566
to 571 mV.
