Checks outside CI
=================

These runs are too long for CI. Each was made once with the extracted OTA core in every
loop, on the working tree that became commit 6d0de3a, and its results are recorded here
as they came out. Where a script changed after its run, its section says so.

Model against 1024-clock conversions
------------------------------------

`make model-check` (`signoff sim signoff/alkor.toml model_1024 --corner slow`) builds the
model from its block simulations at the slow corner and runs five 1024-clock conversions
on transistors, side by side. The model then runs 1024 clocks at each level from the
state of the transistors' first counted clock, and both counts are corrected by the
integrator state at the window ends, so no quantization hides a difference. The slow
corner is where the first build showed its largest error.

.. list-table::
   :header-rows: 1

   * - Input
     - Transistors, corrected count
     - Model, corrected count
     - Difference
   * - -0.85 V
     - 29.076
     - 29.177
     - +0.101
   * - -0.6 V
     - 171.24
     - 171.29
     - +0.051
   * - 0 V
     - 512.31
     - 512.35
     - +0.039
   * - +0.6 V
     - 853.34
     - 853.37
     - +0.024
   * - +0.85 V
     - 995.51
     - 995.48
     - -0.028

The model agrees within 0.101 counts of 1024 at every level. This run started the model
from the state at the falling edge that opens the window, before the model bench moved its
start to the rising edge where the first counted bit is decided; the corrected counts do
not depend on that choice except through the model's own path, which moved the corrected
difference of the 128-clock bench by at most 0.002 counts at the three corners. The run took 29.0 minutes of
wall time and 106 minutes of CPU (user) on a machine shared with other jobs, almost all
of it in the five conversions.

Search around the model
-----------------------

`make cal` runs the whole search of alkor_ctrl (six steps of 32 discarded and 8192 counted
clocks) around the model with the parameters and trim table of each corner, as the model
bench (`make model`) wrote them, and then four conversions of a shorted input. The table
holds only the systematic offset of each corner, since the corners carry no mismatch; the
mismatch cases are in the controller bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code chosen
     - Residual at the OTA input
     - Best code of the table
     - Step counts
     - Conversions at 0 V
     - Expected
   * - tt
     - 01111
     - -0.357 mV
     - 01111
     - 4098, 4071, 4085, 4092, 4094, 4098
     - 512, 511, 512, 512
     - 511.62
   * - slow
     - 01111
     - -0.266 mV
     - 01111
     - 4098, 4078, 4088, 4093, 4095, 4097
     - 512, 512, 512, 511
     - 511.74
   * - fast
     - 01111
     - -0.471 mV
     - 01111
     - 4098, 4064, 4081, 4090, 4094, 4099
     - 511, 512, 511, 512
     - 511.50

The search picks the best code of the table at every corner. The three searches take
1.6 s of wall time together in Icarus.

Last decisions of the search on transistors
-------------------------------------------

`make cal-check` (`ALKOR_CAL_SAMPLE=24 signoff sim signoff/alkor.toml cal_check --corner
tt --samples 30`) takes mismatch sample 24 at tt, the sample of the trim bench with the
largest untrimmed offset (1.075 mV). Its DC search at 27 C chooses code 01111 with a
residual of +0.360 mV, which lies within a tenth of a step (0.714 mV) of the half-step
point, so either 01111 or 01110 may win on transistors. The check then runs 512-clock
conversions with cal high at codes 01110, 01111 and 10000, and one in conversion at 01111
with the input shorted at its pins, and converts each corrected count to an offset at
the OTA input (gain 1 with cal high, 2 in conversion).

.. list-table::
   :header-rows: 1

   * - Code
     - DC offset
     - Cal high, corrected count
   * - 01110
     - -0.371 mV
     - -1.724 mV
   * - 01111
     - +0.360 mV
     - -0.871 mV
   * - 10000
     - +1.075 mV
     - -0.273 mV

In conversion at 01111 the loop reads -0.995 mV. The count therefore sees about 1.2 mV
more negative offset than the OTA's DC offset on this sample, in calibration and in
conversion alike, and the nearest code on transistors is 10000, not 01111 or 01110. **The
check fails**: the search on transistors would choose 10000 where the DC trim bench
chooses 01111. With 10000 the conversion offset would be about -0.3 mV at the OTA input,
while the DC residual that the specification judges would be +1.075 mV, still inside its
2 mV. The source of the extra offset is not found yet, and the check stands as a miss in
signoff/pending. At the typical corner without mismatch, the model bench's +0.6 V
conversion, whose model takes the DC offset, agrees with the transistors within 0.013
counts of 128, so the difference comes with mismatch.

The first run, with the DC searches of all 30 samples and the three cal-high conversions
of sample 24, took 6.9 minutes of wall time and 19.1 minutes of CPU (user). The second,
which added the conversion at 01111 and gave the table above, took about 9 minutes of wall
time, and its CPU time was not recorded.
After these runs the check's script was changed to start its decks through the model
bench's helpers. Its DC part was run again on all 30 samples, and on each it gave the code
and the residual that the trim bench gives in the whole run of 6d0de3a (within 0.1 uV),
and on sample 24 the code and residual above; the transients were not run again.
