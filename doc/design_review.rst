Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete failing case, and
the plan was changed for each. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A search that decides each bit by the sign of the count alone can end one whole step
       below zero. An offset of +4.24 mV at the fast corner ends at code 01001 with -0.77 mV
       at 27 C, and the trim grows with the thermal voltage (1.26 times at 105 C), giving
       -2.07 mV.
     - high
     - A sixth step compares the result with the next code up and keeps the one nearer
       zero. Untrimmed offset is held small by device area, and the drift is booked as
       0.26 times the trim.
     - trim bench at every corner over 30 mismatch samples (offset_trimmed); the search
       module's tests cover both sides of each decision edge
   * - 2
     - With the input off the virtual grounds, one count in 2048 clocks is 0.88 mV, more than
       the 0.77 mV step, so the last bit is decided by noise of one count and the residual at
       105 C can reach 2.15 mV.
     - high
     - 8192 clocks a step (0.22 mV a count), six steps in 24.7 ms. The model's offset gain
       is 1 in calibration and 2 in conversion.
     - alkor_ctrl (CAL_CLOCKS = 8192); its controller bench is pending
   * - 3
     - The search starts from whatever the integrator holds. After an over-range input it
       is clipped, which adds about 3.6 ones to the first count at the slow corner, and a
       wrong first bit is never recovered.
     - medium
     - 32 clocks are discarded after cal is set, after each trim change and after cal is
       cleared.
     - alkor_ctrl (DISCARD_CLOCKS); its controller bench is pending
   * - 4
     - The CMFB loop cannot be broken from the OTA ports, and the open-loop benches have no
       DC point, because the trim has no zero code and Cint blocks DC.
     - high
     - alkor_ota has its own sense inputs senp and senn. ota_ac closes the differential loop
       at DC only. stb places 10 Mohm across each Cint and holds both DAC ends at vref/2.
       Both print their DC output levels.
     - ota_ac and stb at every corner (ota_gain, pm_differential, pm_common_mode)
   * - 5
     - A start-up figure judged on vcm against vdd/2 measures the supply ramp itself, and a
       crossing measure can miss at the slow corner where 1.08 V is the ramp's last point.
     - medium
     - The reference time is 100 us x 1.08/vdd, and the bias counts as settled when its
       currents are within 5% of their DC value at the instantaneous supply.
     - startup bench at every corner (startup)
   * - 6
     - rhigh's -2300 ppm/K was left out. RC falls to 2.25 us at the fast corner, and a beta
       multiplier on rhigh doubles its current.
     - medium
     - Cint is 12 pF a side in two cap_cmim devices. RC spans 2.7 us to 7.7 us. The bias
       resistor is chosen with its coefficient in view.
     - conv at every corner; ota_ac, stb, startup, comp, lin and trim at six crossing
       corners outside CI (Crossing corners)
   * - 7
     - The trim step assumed a gm/I that the input pair cannot reach (the PMOS slope is 75
       to 87 mV per decade), so 0.1 uA units would give a 0.85 to 1.36 mV step.
     - medium
     - The unit current is set from the simulated gm1 (gm1 x 0.77 mV / 2).
     - trim bench prints the measured step at every corner (trim_step_mv)
   * - 8
     - The fault that must move a model figure would rerun a transistor conversion at three
       corners, and the conversion time was a guess.
     - medium
     - That fault is a command of its own at tt. The first build timed one conversion.
     - .ci/run prints its wall time; the README gives the measured conversion time

Second review
-------------

A second reading of the plan, again without simulation, gave six more cases. Each was
run on the shortest bench that shows it, and each one that held is below with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Nothing fixed the direction of the trim. If the OTA steered the trim one way and the
       controller assumed the other, every decision would go the wrong way and the code
       would end at 0 or 31, leaving about 12 mV, while the controller, trim and
       conversion benches all passed.
     - high
     - A higher code raises the count: at equal inputs it lowers v(outp) - v(outn). The OTA,
       the controller and the trim search all follow this.
     - trimdir at every corner (trim_direction): the modulator front end with cal high
       gives a low comparator decision at code 0 (+282 mV at the integrator outputs, tt)
       and a high one at code 31
   * - 10
     - The trim current scales with the thermal voltage while threshold offset does not,
       so a code chosen at -40 C leaves 0.62 times the trimmed offset at 105 C. With the
       planned 2.5 mV of offset this reaches 2.6 mV.
     - medium
     - No change to the trim. The untrimmed offset of this OTA is held near 1 mV by device
       area, so the drift stays well inside the limit.
     - trim at every corner over 30 samples (offset_cold_to_hot: code chosen at -40 C,
       judged at 105 C)
   * - 11
     - Calibration opened the input switches instead of shorting the input. With 0.9 V and
       0 V on the inputs at the fast corner, the open switch on the low side has 0.45 V
       across it and leaks through Rdac. The calleak bench at the fast corner, run once on
       a scratch copy of alkor_rnet without the short, reads 26 nA, which the search would
       trim in as 10.4 mV of offset.
     - high
     - A switch joins the inner ends of the two input resistors while cal is high, so the
       open switches have no voltage across them. The leakage falls to a few fA.
     - calleak at every corner (cal_leakage)
   * - 12
     - A start-up criterion judged only against the bias's own DC sweep would pass a bias
       that never starts, because the zero-current solution agrees with itself.
     - high
     - A current counts as settled only above half its value at full supply, and the DC
       reference is swept down from the live operating point at full supply. A dead bias
       reads 1000 us.
     - startup at every corner; its tests include a bias that never starts
   * - 13
     - An OTA gain bench that closes the loop through the outputs puts the input common
       mode at vdd/2 instead of the modulator's 0.45 V, so the gain is judged at a bias
       the loop never has.
     - medium
     - ota_ac closes only the differential loop at DC, through 10 Mohm to inputs held near
       vref/2, and prints the input common mode.
     - ota_ac at every corner (ota_gain, ota_input_common_mode)
   * - 14
     - After an over-range input the integrator stays clipped, and without a reset the next
       conversion starts with about 41 extra ones at the slow corner, a reading 7 counts
       high with valid asserted and overrange low.
     - medium
     - After a conversion that ends over range, alkor_ctrl discards 32 clocks, and a count
       that starts before the bit has changed since then starts again at its first change
       (row 34).
     - controller bench, steps from over range to +0.6 V and +0.85 V

Review of the first build
-------------------------

The first build's netlists and the waveforms of one conversion at -0.6 V at each corner
(integrator outputs, virtual grounds, bit and DAC ends) were read, and the plan of the
next steps was checked against them by hand calculation. The cases below held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The OTA compresses at every clock with a large integrator current. At -0.6 V with
       the bit high the virtual grounds sit 31 mV apart at tt and 47 mV at the fast corner
       for the whole clock, against about 15 mV for a linear OTA, and their common mode
       falls by 40 mV to 50 mV. The output branches carry 2 uA to 3 uA against 1.9 uA to
       3.7 uA of integrator current, and the CMFB loop crosses over below the clock.
     - high
     - Rin = Rdac = 800 kohm with Cint = 6 pF a side halves the current at the same RC.
       The output branches carry 5 uA at tt, 3.9 to 4.6 times the full-scale integrator
       current at every corner, and the CMFB loop crosses over at 2.2 MHz to 4.6 MHz.
     - lin at every corner (lin_inl), conv at every corner (count_corrected); the
       waveforms before and after are in the design notes
   * - 16
     - A test that compares two bit patterns at 0 V cannot see this error, because every
       clock at 0 V carries the same current and a per-clock error cancels in the
       difference. A model term per transition would also put its largest error at
       mid-scale, where the transistors show none.
     - high
     - lin drives the front end with the loop's own periodic pattern at seven levels of
       simple-fraction density (0, +-1/3, +-2/3, +-8/9 of full scale) and reports the
       integrator drift per period as the count error at each level.
     - lin at every corner, and its tests on waveforms of known drift
   * - 17
     - Tripling the output branch current at unchanged lengths costs 5 dB to 11 dB of
       gain and takes the fast corner below 55 dB.
     - high
     - The integrator current was halved first. The input devices went to 1 um, which
       raises the resistance at the folding nodes, and the NMOS cascodes to 3 um. The
       schematic's gain is 61.5, 63.0 and 60.2 dB at tt, slow and fast.
     - ota_ac at every corner (ota_gain), on the extracted OTA
   * - 18
     - The model's INL is never checked where the error is. At tt and fast the 128-clock
       counts are the ideal ones rounded, a single 1024-clock conversion carries one LSB
       of quantization, and the agreement row allows one count in 128.
     - high
     - conv prints the integrator state at the first and last counted clock and the count
       corrected by their difference in units of the charge of one count, which carries
       no quantization. The model bench compares corrected counts.
     - conv at every corner (count_corrected); the model bench is pending
   * - 19
     - A calibration run on transistors with a shortened count per step cannot reproduce
       the DC trim code, because at 1024 clocks a step one count is 1.76 mV, 2.4 trim
       steps.
     - medium
     - Corrected conversions with cal high at the chosen code and at its two neighbours,
       run side by side outside CI, check the search's last decisions.
     - make cal, pending with the controller bench
   * - 20
     - CI time: lin at every corner, the model bench and the drawn core's checks add about
       ten conversion-sized transients.
     - medium
     - lin runs 12 to 36 clocks a level, 150 clocks in all (2.4 CPU minutes at tt). The
       circuit fault is aimed at the start-up bench. The model bench's conversion is its
       only long run.
     - .ci/run prints its wall time, recorded in the README
   * - 21
     - calleak read zero by construction, because ideal sources held every node of
       alkor_rnet at its ideal value.
     - low
     - The OTA holds the virtual grounds through 10 Mohm across each Cint. The bench
       judges the change of the offset at the OTA input between a full-scale and a
       shorted input with cal high, with the gain from offset to output measured in the
       same run by a 1 mV test offset.
     - calleak at every corner (cal_leakage), and its tests with known leaks
   * - 22
     - Long transients stop. A 1024-clock conversion at slow and -0.6 V stopped with a time
       step too small at 124.751 us, on a rising clock edge, and the bypass capacitors of
       the first build had only moved the stop past the end of the 128-clock conversion.
       The model bench and the checks outside CI need long runs.
     - high
     - The failing node was the clock pin, which the benches left unloaded: it followed the
       source's ramp so exactly that the time step grew into the clock buffer's switching,
       where Newton failed. The pin now carries the 1 pF of a clock net; the tolerances are
       unchanged.
     - the crossing runs (make crossings) keep one 1024-clock conversion at slow and
       -0.6 V, which completes; its count and CPU time are in Crossing corners

Review of the controller
------------------------

The controller's reset was read against the stock flow and the reset test before either
was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The asynchronous reset of alkor_ctrl loaded state and cal from the input cal_en.
       A reset value that follows an input is an asynchronous load, which the flow maps
       poorly, and the outputs after reset then depend on the level of cal_en.
     - medium
     - Every register resets to a constant, and the state START takes cal_en on the
       first clock after reset. The port list is unchanged, and the conversion starts one
       clock later.
     - controller bench and reset test (controller_bench, controller_reset); the flow
       (flow_setup_slow, flow_setup_fast, flow_hold_slow, flow_hold_fast, flow_violations)

Review of the signed-off build
------------------------------

The build that first ended SIGNOFF PASS was read against its CI report, the leaf
netlists, the conversion waveform of the datasheet and the records of the checks outside
CI, and the plan of the next step was checked against them. The cases below held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - ngspice draws a sample's mismatch in the order in which it expands the instances, so
       the trim deck (bias, then OTA) and the calibration check's conversions (clock buffer,
       bias, resistor network, then OTA) simulated two different OTAs for one seed. The
       1.2 mV that the check read as an offset of the loop was the difference of the two
       draws.
     - high
     - The OTA is the first instance of every deck that judges its offset, and the check
       compares the drawn width, length, threshold shift and mobility factor of every OTA
       transistor between its DC deck and each conversion, failing where one differs. Its
       three samples are picked from the trim bench's run.
     - tests/test_draw.py; the calibration check on three samples (Checks outside CI)
   * - 25
     - The comparator's kickback is a charge per decision that no symmetry can make common
       mode, and an asymmetric layout would add offset to it.
     - low
     - The comparator is drawn mirror-symmetric with its gate tracks shielded, and its row
       holds the differential kick that one decision leaves on its inputs to the
       schematic's worst figure. Its share of gain and offset in the loop was measured with
       the lin bench (design notes, Comparator kickback in the loop).
     - comp_kick at every corner (alkor_comp configuration)
   * - 26
     - A planted circuit fault that patches only a schematic is no longer simulated once the
       block is drawn, because the loop benches read the extraction. cint_density would
       then leave the INL unchanged and the fault check would fail.
     - high
     - cint_density makes the same slip in the resistor network's schematic and in its
       layout script, and its build remakes the netlist, the layout and the merged
       extraction.
     - the faults check of signoff/alkor.toml
   * - 27
     - Drawing a block changes the devices that every loop deck expands before the OTA, so
       each sample's OTA moves again and a recorded calibration check goes stale.
     - medium
     - alkor_mod instantiates the OTA first and alkor_top instantiates alkor_mod first, so
       the OTA's draw no longer depends on which other blocks are extracted.
     - tests/test_draw.py (the conversion bench and the check's conversion must draw the
       trim deck's OTA, and a deck with the bias first must not)
   * - 28
     - A drawn block's own row must be one that its drawing can spoil. The resistors' match
       cannot move with placement (the kit's rhigh mismatch has no position term, LVS holds
       the sizes), and the comparator's decision time has a wide margin.
     - medium
     - The resistor network is judged on the capacitance imbalance of its virtual grounds
       and the charge that a DAC or cal edge couples into them, the comparator on its kick
       per decision, each from its extraction.
     - rnet_vg_imbalance, rnet_dac_charge, rnet_cal_charge (alkor_rnet configuration) and
       comp_kick (alkor_comp configuration) at every corner

Review of the plan for the remaining blocks
-------------------------------------------

The plan that draws the rest of the core was read against the signed-off build, its CI
times and the kit's resistor layers, before the resistor network and the comparator were
drawn and again before the DAC drivers and the bias.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Four blocks drawn with DRC and LVS clean, the calibration check on three samples and
       a fresh CI run of about 30 minutes are too much work to verify in one step.
     - medium
     - The resistor network and the comparator were drawn first, with the calibration
       check. The DAC drivers and the bias followed, and the assembled macro comes after
       them.
     - the order of the work; each step ended with a green CI run on a fresh clone
   * - 30
     - layout/resistor_implants.py added nSD over every resistor body, so the bias's rppd
       would read as rhigh in LVS and in the extraction.
     - medium
     - nSD goes on rhigh bodies only and EXTBlock on both kinds, told apart by the cell
       names of the kit's generators. A resistor of neither kind stops the script.
     - LVS of the drawn bias (alkor_bias configuration); tests/test_resistor_implants.py
   * - 31
     - Two more drawn blocks, a five-block macro with DRC, LVS, an abstract and a row of
       its own, and about 75 minutes of runs that must follow one another do not fit one
       step.
     - high
     - The DAC drivers and the bias are drawn together. The macro, its abstract and its
       row come after them.
     - the order of the work
   * - 32
     - 200 CPU minutes on 8 cores would not keep CI inside its 120 minutes on a 2-core
       machine. 37 minutes of wall time per 70 CPU minutes held to 2 cores gives 87 to 103
       minutes for 165 to 195 CPU minutes, plus about 8 minutes of set-up.
     - medium
     - CI is kept within about 150 CPU minutes on 8 cores, the fingers of every extracted
       block are merged, and once every block is extracted one run of .ci/run held to 2
       cores is recorded.
     - .ci/run prints its wall and CPU time; both runs are in the README
   * - 33
     - The bias's drawing can spoil neither its start-up (48 us of margin, 0.5 pF already
       on its nodes) nor its currents (the extraction adds capacitance only, and LVS holds
       the sizes), so neither would make a row of the drawn block.
     - medium
     - The bias is judged on the disturbance of ibias_p, ibias_n and vcm after a fast step
       on vdd, against the schematic's, which its wiring capacitance can move. The currents
       proved movable all the same: LVS holds total widths and not finger widths, and a
       first drawing on narrower mirror fingers gave both currents 4.5 % low (design notes,
       Bias currents 4.5 % low as drawn). The mirror fingers now have the schematic's width.
     - bias_step_ibias_p, bias_step_ibias_n and bias_step_vcm (alkor_bias configuration) at
       every corner

Review of the start from power-up
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Powered with its clock stopped, the integrator starts clipped, and the first
       conversion read +5.33 counts at the slow corner.
     - high
     - A count restarts at the bit's first change after reset.
     - count, count_held_one, controller bench
