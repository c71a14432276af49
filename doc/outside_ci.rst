Checks outside CI
=================

These runs are too long for CI, and their results are recorded here as they came out.
The first two sections were run once with the extracted OTA core in every loop, on the
working tree that became commit 6d0de3a; the last was run on commit eb35b10, with the OTA,
the resistor network and the comparator extracted. Where a script changed after its run,
its section says so.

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

`make cal-check` runs the trim bench at tt on 30 mismatch samples and lets
benches/cal_pick.py take three samples from its table: the largest positive and the largest
negative untrimmed offset, and the sample whose DC residual at the chosen code lies nearest
half a step. The check (`signoff sim signoff/alkor.toml cal_check --corner tt --samples
30`) then runs the DC search of all 30 samples at 27 C, and on the three picked samples
512-clock conversions with cal high at the chosen code and its two neighbours, and one
conversion at the chosen code with the input shorted at its pins. Each corrected count is
turned into an offset at the OTA input (gain 1 with cal high, 2 in conversion). The OTA is
the first instance of every deck, and the check compares the drawn width, length, threshold
shift and mobility factor of every OTA transistor between the DC deck and each conversion;
all three samples drew the same OTA in every deck (draw_shared = 1).

The run on commit eb35b10 picked these samples:

.. list-table::
   :header-rows: 1

   * - Sample
     - Why
     - Untrimmed offset
     - DC code
     - DC residual
     - Step
   * - 21
     - largest positive offset
     - +1.372 mV
     - 01110
     - -0.183 mV
     - 0.718 mV
   * - 22
     - largest negative offset
     - -0.647 mV
     - 10001
     - +0.053 mV
     - 0.711 mV
   * - 23
     - residual nearest half a step
     - +0.406 mV
     - 01111
     - -0.358 mV
     - 0.742 mV

Offsets at the OTA input, from the DC deck and from the corrected counts with cal high:

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - DC offset
     - Cal high, corrected count
   * - 21
     - 01101
     - -0.913 mV
     - -0.934 mV
   * - 21
     - 01110
     - -0.183 mV
     - -0.170 mV
   * - 21
     - 01111
     - +0.530 mV
     - +0.544 mV
   * - 22
     - 10000
     - -0.647 mV
     - -0.636 mV
   * - 22
     - 10001
     - +0.053 mV
     - +0.065 mV
   * - 22
     - 10010
     - +0.800 mV
     - +0.826 mV
   * - 23
     - 01110
     - -1.068 mV
     - -1.132 mV
   * - 23
     - 01111
     - -0.358 mV
     - -0.369 mV
   * - 23
     - 10000
     - +0.406 mV
     - +0.397 mV

The two columns differ by at most 0.064 mV, a tenth of a trim step, and on every sample the
corrected counts choose the code that the DC search chooses (code_transistors equals
code_dc, agree = 1). Sample 23 lies within a tenth of a step of the half-step point
(half_step_tie = 1), so either neighbour would have been allowed there; the counts still
chose 01111. The conversions at the chosen code with the input shorted read -0.169 mV,
+0.062 mV and -0.431 mV at the OTA input on samples 21, 22 and 23, within 0.074 mV of
their DC residuals. **The check passes** on all three samples.

The run took 28.8 minutes of wall time and 125.7 minutes of CPU (user and system, under
`/usr/bin/time`), on a machine shared with a whole run of `signoff/alkor.toml`, so the
wall time is longer than alone. Almost all of the CPU went into the twelve 512-clock
conversions.

An earlier check took the DC table from a deck with the bias first and the conversions from
one with the clock buffer, bias and resistor network first, so it compared two different
OTAs of one sample and read 1.2 mV of loop offset on sample 24 that was the difference of
the two draws (design notes, Loop offset beyond the OTA's on a mismatch sample).
