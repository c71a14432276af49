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

All devices are sg13_lv transistors and the kit's rhigh, rppd and cap_cmim. The leaf
blocks are xschem schematics in `xschem/`, the modulator and the top level are SPICE in
`spice/`, and the controller is SystemVerilog in `rtl/`. The design review and the design
notes are in `doc/`. The datasheet is not built yet.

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

The controller discards 32 clocks after reset and after every change of cal or of the
trim code, and 64 clocks after a conversion that ends over range, so that a clipped
integrator has recovered before the next count. With cal_en low the trim code stays at
10000. The offset search raises the code when the count lies below half, because a
higher code raises the count.

## Results

Every figure below comes from the schematic with estimated wire loads (no layout is drawn
yet), simulated by `signoff` on the run named beside it. The rows are the specification's.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 128-cycle count error at -0.6, 0, +0.6 V | within +-2 counts | +0.67, 0, -0.67 | +1.67, 0, +1.33 | +0.67, 0, -0.67 | conv |
| Supply current, vdd and vref, converting | at most 200 uA | 54.5 uA | | | conv |
| OTA DC gain | at least 55 dB | 60.3 dB | 62.5 dB | 57.6 dB | ota_ac |
| Differential loop phase margin | at least 55 deg | 80.3 deg | 80.9 deg | 79.9 deg | stb |
| CMFB loop phase margin | at least 55 deg | 106.1 deg | 104.5 deg | 108.8 deg | stb |
| Bias settled after the supply reaches 1.08 V | at most 10 us | -40.9 us | -43.4 us | -38.2 us | startup |
| Residual offset after trim, 30 samples, worst | at most 2 mV | 0.36 mV | 0.42 mV | 0.68 mV | trim |
| Offset before trim, 30 samples, worst | reported | 1.64 mV | 1.66 mV | 1.62 mV | trim |
| INL, DNL, model agreement | | not built | | | model |

Rows of the project's own, from the same runs:

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Residual offset at 105 C, code chosen at -40 C, 30 samples | at most 2 mV | 1.30 mV | 1.18 mV | 0.76 mV | trim |
| Trim step at the OTA input, 30 samples | | 0.69 to 0.75 mV | 0.50 to 0.56 mV | 0.93 to 0.99 mV | trim |
| Comparator decision at 1 mV overdrive | at most 50 ns | 0.80 ns | 2.20 ns | 0.51 ns | comp |
| Trim direction (code 31 raises the count) | pass | pass | pass | pass | trimdir |
| Calibration leakage as offset, full-scale input | at most 100 uV | 0.00001 uV | 0.000002 uV | 0.002 uV | calleak |
| Input common mode of the gain bench | 0.44 to 0.46 V | 0.453 V | 0.453 V | 0.453 V | ota_ac |

The runs are the benches of `signoff run signoff/alkor.toml`, each named in the last
column. The slow and fast conversions and the 30-sample trim figures come from one whole
run of that command. The figures of ota_ac, stb, calleak and trimdir come from
`signoff sim signoff/alkor.toml BENCH --corner CORNER` after their last change. Model,
controller bench and flow rows are not built yet and stand in `signoff/pending`.

## Use

A fresh clone needs no set-up beyond the tools below. Two commands do everything:

```
make typ      # converts -0.6, 0 and +0.6 V at 27 C and prints the three counts
make check    # the project's tests, then signoff run on every configuration in signoff/
```

`make netlist` writes the leaf netlists from xschem into `build/netlist/`, and `make rtl`
compiles the controller for the conversion bench. `make corners` runs every bench at the
three corners, and `make mc` runs the trim bench over 30 mismatch samples and the
conversion over 3. `make layout` draws the OTA core with Magic into
`build/layout/alkor_ota.gds`, `make pex` extracts it into `build/extracted/alkor_ota.spice`,
and `make layout-png` redraws `doc/alkor_ota_layout.png`. `make model`, `make cal` and
`make datasheet` are not built yet and stop with an error.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine (`signoff help`) |
| ngspice 45 with XSPICE d_cosim and OSDI | every bench |
| Icarus Verilog 13 (iverilog, vvp, ivlng) | the controller inside the conversion bench |
| xschem | netlists of the leaf blocks |
| Magic 8.3 | the OTA core layout from the kit's device generators |
| KLayout | the layout picture in `doc/` |
| Yosys with read_slang | synthesis check of the controller |
| Python 3 with pytest and the klayout module | the trim bench, the schematic generators, the layout rule checks and the tests |
| IHP SG13G2 PDK under `PDK_ROOT` | device models and standard cells |

`.ci/run` installs pytest and klayout into `build/venv` and checks that the other tools are present.

## Sign-off

`signoff run signoff/alkor.toml` judges every row over the corners and mismatch samples.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints: unmet rows with
their reason and parts of the specification that are not built yet.

## CPU time

One conversion bench run (alkor_top with the controller in d_cosim, 82.5 us of transient
from a settled operating point) takes 6 to 10 minutes of CPU on one thread at tt. In
`make typ` the zero input, whose comparator toggles at every clock, took about 9.5
minutes, and three runs at tt under `signoff sim -j 3` took 20 minutes of CPU together. A
whole `signoff run signoff/alkor.toml` took 14.4 minutes of wall time and 79 minutes of CPU
on 8 cores, and `.ci/run` on a fresh clone took 1,004 s.
