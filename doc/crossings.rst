Crossing corners
================

The three corners of the sign-off configuration put every extreme on one side: slow is ss
devices, 1.08 V, -40 C with wcs passives, and fast is ff devices, 1.32 V, 105 C with bcs
passives. The corners between them are run once, outside CI, by `make crossings`, which is
`signoff run crossings/alkor_crossings.toml`. Each block's shortest bench runs at six
corners, and one 1024-clock conversion runs at the slow corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - typ_cold
     - tt
     - 1.2 V
     - -40 C
     - typical
   * - typ_hot
     - tt
     - 1.2 V
     - 105 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

fast_low and ss_bcs are the corners with the highest integrator current (bcs rhigh, hot)
at the lowest supply, and ff_wcs the one with the least current at the highest supply.
alkor_ota is simulated from its extracted layout with the fingers of each transistor
merged, and every other block from its schematic, as in the sign-off configuration.

Results
-------

Every figure below comes from one run of `make crossings` on 24 December 2026 on the design as
committed with this table. Every row passed, and the run ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow
     - fast_low
     - typ_cold
     - typ_hot
     - ss_bcs
     - ff_wcs
   * - OTA DC gain, dB (at least 55)
     - 62.9
     - 58.0
     - 64.3
     - 58.7
     - 57.1
     - 66.3
   * - Differential phase margin, deg (at least 55)
     - 75.4
     - 71.7
     - 72.9
     - 72.9
     - 72.7
     - 72.9
   * - CMFB phase margin, deg (at least 55)
     - 88.5
     - 82.6
     - 86.4
     - 85.4
     - 83.1
     - 87.7
   * - CMFB crossover, MHz
     - 2.18
     - 4.46
     - 2.70
     - 3.38
     - 4.41
     - 2.10
   * - Bias settled, us (at most 10)
     - -43.4
     - -48.4
     - -42.2
     - -40.1
     - -40.1
     - -41.8
   * - Bias current, uA
     - 3.17
     - 6.92
     - 3.79
     - 6.21
     - 6.53
     - 3.61
   * - Comparator decision at 1 mV, ns (at most 50)
     - 2.20
     - 0.74
     - 0.84
     - 0.77
     - 1.39
     - 0.50
   * - Comparator sign and DAC levels
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - lin_inl, LSB (at most 0.5)
     - 0.037
     - 0.135
     - 0.036
     - 0.085
     - 0.141
     - 0.024
   * - Even part of the transfer error at +-8/9, LSB
     - 0.33
     - 0.54
     - 0.34
     - 0.54
     - 0.54
     - 0.34
   * - Peak virtual-ground separation, mV
     - 11.4
     - 20.9
     - 11.9
     - 17.0
     - 22.7
     - 9.5
   * - Peak virtual-ground common-mode excursion, mV
     - 7.4
     - 3.6
     - 15.8
     - 5.7
     - 5.1
     - 28.6
   * - Residual offset after trim, 5 samples, worst, mV (at most 2)
     - 0.28
     - 0.41
     - 0.20
     - 0.40
     - 0.39
     - 0.14
   * - Offset before trim, 5 samples, worst, mV
     - 0.71
     - 1.05
     - 0.72
     - 1.02
     - 1.08
     - 0.71
   * - Trim step, 5 samples, mV
     - 0.51 to 0.53
     - 0.90 to 0.92
     - 0.53 to 0.56
     - 0.89 to 0.91
     - 0.89 to 0.92
     - 0.53 to 0.56

The lowest OTA gain is 57.1 dB at ss_bcs, 2.1 dB above the limit, and 58.0 dB at
fast_low. Both are hot and at 1.08 V, where the NMOS cascodes have the least headroom.
They meet the limit but not the 3 dB of margin that the three sign-off corners keep (4.9
dB at fast), and the ss_bcs corner is a row of its own (hot_low) in the OTA's own
configuration, so a change that takes it below 55 dB fails CI. The gain bench's input common
mode reads 0.468 V at ff_wcs, 8 mV above the window of its row in the sign-off
configuration, because the bench's 10 Mohm feedback from an output common mode of 0.78 V
pulls the inputs up. The modulator's own input common mode is set by the input and DAC
resistors and is not affected.

Long conversion
---------------

A 1024-clock conversion at slow and -0.6 V (conv1024: 530 us of transient, the controller
compiled for 1024 clocks) completes. It counts 171 ones against an ideal 170.67, and the
count corrected by the integrator state at the ends of the window is 171.24, 0.57 counts
above the ideal. The lin bench at the same corner predicts 0.62 LSB at -0.6 V. The run
took 19.7 minutes of wall time on one thread, so at most 19.7 minutes of CPU.
No rhigh vmax warning was printed.

The whole `make crossings` took 20.4 minutes of wall time and 33.9 minutes of CPU on 8
cores, and an earlier run of the same configuration without mismatch samples at five of
the corners gave the same figures.
