# havenslope

havenslope is a single-slope column ADC hard macro for a CMOS image sensor on SKY130. It converts a rail-to-rail
column voltage to 8 bits at a 1.4 to 1.6 V supply from 0 to 85 C, with an LSB of (VDD - 40 mV)/256. Its comparator
has a floating-gate nfet_01v8_lvt input pair whose offset is cancelled capacitively: at each auto-zero the gates are
preset, then a loop from the first gain stage's output onto a hold capacitor stores the correction on each gate
through a small coupling capacitor. A SystemVerilog sequencer runs wake-up, auto-zero, the ramp count and the latch.

Every analog block is a transistor circuit on the sky130A kit and the sequencer is RTL simulated inside ngspice. The
comparator core (the preamp) is drawn by a klayout.db script, checked in KLayout and Magic, and every column bench
simulates its extracted netlist. The column holds its rows at the three corners of the specification and at the
crossings of its ranges that we run. The model, the logic bench and the logic flow are not built yet;
`signoff/pending` lists each open part.

## Block diagram

```
 vin --10k--[TG]--+ plate_col                          vdd
 vaz -------[TG]--+   |C          Cbias|                |
                      +------ g_col ---+---- M1 \         pfet mirror
 hold --- Cos --------+  (preset pfet to vpre)   >-- o1 --[inv1]-- o2 --[inv2]-- o3 --[latch]-- cmp --> sequencer
 hold_ref - Cos ------+                          /        (starved)  |   (starved)       (clocked)
                      +------ g_ramp --+---- M2 /                    |
 vaz -------[TG]--+   |C          Cbias|       tail (nbias)          |
 ramp --1k--[TG]--+ plate_ramp                                       |
                                                     o2 --[loop TG]--+-- hold (Chold)
 vtrip: replica of inverter 2 with its input on its output; presets hold and hold_ref
 bias: res_high_po string from vdd with taps vpre and vaz, into an lvt diode (nbias), pbias branch, PD switches
 sequencer (SystemVerilog, dvdd): wake-up timer, phases, 9-bit counter, code register, valid, ready
```

| block | file |
|---|---|
| bias | circuits/bias.spice |
| preamp (floating-gate pair, mirror, C, Cbias, Cos, preset switches), drawn | circuits/preamp.spice, scripts/draw_preamp.py |
| inverter 1 (current-starved, its switch at the mirror's current density) | circuits/gain_stage.spice |
| inverter 2 (current-starved, small) | circuits/second_stage.spice |
| hold preset reference (replica of inverter 2) | circuits/trip_reference.spice |
| auto-zero switches, Chold, Chold_ref | circuits/az_switches.spice |
| latch | circuits/latch.spice |
| comparator and whole column wiring, with the kit's sky130_fd_sc_hd__buf_2 control buffers | circuits/comparator.spice, circuits/adc.spice |
| sequencer | rtl/sequencer.sv |

## Ports

| port | dir | description |
|---|---|---|
| vdd, dvdd, vss | supply | analog 1.4 to 1.6 V; logic at the same voltage within 50 mV; common ground |
| vin | in | column voltage, 0 to vdd |
| ramp | in | shared ramp. It sits at 20 mV, starts to rise on the 67th rising clock edge after the edge that samples start (that edge counted as 0), reaches vdd - 20 mV 256 clocks later and holds there for at least 4 clocks. |
| clk | in | 50 MHz |
| rst_n | in | asynchronous assert, synchronous release; the macro restarts from power-down |
| pd | in | synchronous, high = power-down |
| start | in | synchronous; sampled while ready and idle. Held high, it starts back-to-back conversions every 328 clocks, so each conversion's ramp starts 67 edges after its own start edge. |
| code[7:0], valid, ready | out | valid rises with a new code and falls at the next start; code holds through power-down |

A conversion takes 328 clocks (6.56 us): one clock to sample start, 8 of preset, 48 of auto-zero, 10 of settling and
260 of ramp and count, and one to register the code. ready rises 128 clocks after pd falls.

## Results

"whole run" is `signoff run signoff/havenslope.toml` of 2026-12-25 on commit 8bf281f, whose circuits, benches and
rows are those of this tree, and "core run" is `signoff run signoff/preamp.toml` of the same day. Both simulate the
preamp from its extracted layout (capacitance only) and every other block from its schematic, with junction areas and
estimated wire loads. signoff labels the whole run's rows "on the schematic" because of those other blocks; the run
folders' cells.spice says "preamp, extracted by Magic". The crossings are ff_hot_low_highrc (ff, 85 C, 1.4 V, res and
cap high), fs_hot_low (fs, 85 C, 1.4 V) and sf_cold_low (sf, 0 C, 1.4 V). No figure is from the model yet.
`.ci/run` in a fresh clone of commit 04d063e on 2026-12-25 gave the same figures in both configurations to the
printed digit, in 17.9 minutes of wall time and 121 CPU minutes on 8 cores. `signoff/pending` lists every open row
with its reason.

| row | figure | limit | corner | value | run |
|---|---|---|---|---|---|
| convert_error | convert.max_abs_error_lsb | at most 4 LSB | tt | 1.00 LSB (codes 65 and 193 for 64 and 192), met | whole run |
| convert_valid | convert.valid_edges | 2 | tt | 2, met | whole run |
| levels_error | levels.max_error_lsb | at most 1 LSB | tt, slow_cold, fast_hot and the crossings | 0.0007 LSB at the first five, 0.60 LSB at sf_cold_low, met | whole run |
| levels_offset | levels.common_offset_lsb | within 3 LSB | the same | +1.00 LSB at the first five, +0.40 LSB at sf_cold_low, met | whole run |
| residual_low | offset.residual_low_mv | within 3 mV, 30 samples | slow_cold | -0.03 to 1.45 mV, met | whole run |
| residual_mid | offset.residual_mid_mv | within 3 mV, 30 samples | slow_cold | -0.34 to 0.35 mV, met | whole run |
| residual_high | offset.residual_high_mv | within 3 mV, 30 samples | slow_cold | -1.33 to 0.00 mV, met | whole run |
| raw_offset (stretch) | offset.raw_offset_mv | printed | slow_cold | -27.4 to 21.1 mV | whole run |
| loop_margin | azloop.phase_margin_deg | at least 50 degrees | tt / slow_cold / fast_hot | 72.0 / 66.4 / 71.5 degrees, 74.4 to 77.0 at the crossings, met | whole run |
| wake_ready | wakeup.ready_us | at most 4 us | every corner | 2.57 us, met | whole run |
| wake_code | wakeup.code_shift_lsb | at most 1 LSB | every corner | 0 LSB, met | whole run |
| pd_current | powerdown.analog_current_ua | at most 0.5 uA | fast_hot | 0.108 uA settled, met | whole run |
| supply_current | power.analog_current_ua | at most 80 uA | tt | 33.1 uA, met | whole run |
| logic_current (stretch) | power.logic_current_ua | printed | tt | 0.90 uA, control buffers only | whole run |
| delay_spread (stretch) | delay.spread_ns | at most 10 ns | every corner | 4.5 to 5.7 ns, met | whole run |
| core_headroom | headroom.min_margin_mv | at least 0 mV | tt / slow_cold / fast_hot | 165.7 / 122.6 / 210.2 mV, met | core run |
| model_codes, model_offset, model_inl | model.* | 1 LSB, printed, 0.5 LSB | 1.4 V, every corner | not built | none |
| model_agreement | agreement.max_diff_lsb | at most 1 LSB | tt | not built | none |
| logic_bench, logic_reset | logic.* | 0, 0 | none | not declared; `make test` prints failures = 0 and reset_unknown_outputs = 0 | `make test` |
| flow_setup, flow_hold, flow_violations | flow.* | 0 ns, 0 ns, 0 | flow corners | not built | none |

The project's own rows, from the same runs:

| row | figure | limit | corner | value | run |
|---|---|---|---|---|---|
| loop_point_gates | azloop.op_distance_gates_mv | at most 1 mV | every corner | 0.061 mV at most, met | whole run |
| loop_point_outputs | azloop.op_distance_outputs_mv | at most 50 mV | every corner | 0.85 mV at most, met | whole run |
| loop_step_agreement | azloop.margin_difference_deg | at most 5 degrees | every corner | 1.2 to 4.1 degrees, met | whole run |
| wake_settled_error | wakeup.settled_abs_error_lsb | at most 4 LSB | every corner | 1.00 LSB at most, met | whole run |
| residual_crossings | offset.residual_high_mv | within 3 mV | sf_cold_low / fs_hot_low | -0.99 / -0.75 mV, met | whole run |
| pd_current_low_supply | powerdown.analog_current_ua | at most 0.5 uA | ff_hot_low_highrc | 0.091 uA settled, met | whole run |
| core_headroom at the crossings | headroom.min_margin_mv | at least 0 mV | sf_cold_low / ss_cold_lowrc | 72.8 / 113.2 mV, met | core run |

The drawn core is 5307.6 um2 (preamp.area_um2 of the core run); its picture is `doc/figures/preamp_layout.png`.

## Set-up

The project needs ngspice 45 with d_cosim, Icarus Verilog (iverilog, vvp), Python 3, GNU make, the sky130A kit in
$PDK_ROOT, a Python with the klayout module ($PYTHON_EXE, for `make layout`), and `signoff`, the sign-off command
installed on the machine, which runs KLayout, Magic and netgen for the drawn core. `signoff run` ends with one verdict
line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

    make help            # every target
    make demo            # two conversions at tt at the centres of codes 64 and 192, with the ideal codes and a verdict
    make demo VIN=0.5    # both conversions at 0.5 V
    make layout          # draws the preamp into build/gds/preamp.gds
    make test            # unit tests of the figure scripts and the headroom replicas, the sequencer testbench and its reset test

CI runs `.ci/run`: it builds the co-simulation and the layout, runs `signoff run` on each configuration in `signoff/`
(`havenslope.toml`, kind models, the whole column; `preamp.toml`, kind analog, the drawn core alone), prints
`signoff/pending` and runs `make test`. `make crossings` and `make offset-samples` run what CI does not (below).

## Files

- `circuits/`: one block a file, hand-written SPICE, with the reason for each size beside the device.
- `rtl/sequencer.sv`: the sequencer; `benches/cosim/` wraps it for d_cosim.
- `benches/`: plain ngspice decks; `benches/include/` holds what they share: the list of circuit files, the whole
  column with its sequencer, the column's stimulus, and the comparator bench harness.
- `scripts/figures.py`: computes each bench's figures from its log and tables; its tests are in `tests/`, beside
  `tests/test_netlists.py`, which checks that the headroom bench's replicas keep the preamp's pair and tail sizes.
- `scripts/draw_preamp.py`: draws the preamp with klayout.db; `scripts/plot_layout.py` draws its picture,
  `doc/figures/preamp_layout.png`. `tests/faults/` holds the planted faults.
- `scripts/plot_datasheet.py`: draws `doc/figures/*.png` from a whole run's folder (needs matplotlib; CI does not run
  it).
- `signoff/havenslope.toml`: the benches, the leaf cells (the preamp from its layout), three crossings as corners
  and the project's own rows and faults; it includes the specification's limits in `signoff/havenslope.limits.toml`.
  `signoff/preamp.toml` judges the drawn core alone and includes `signoff/preamp.limits.toml`.
  `signoff/extra/crossings.toml` adds the other crossings for `make crossings`. `signoff/pending` lists what is not
  met or not built, with the reason.
- `doc/datasheet.rst`, `doc/design_review.rst`, `doc/design_notes.rst`.
