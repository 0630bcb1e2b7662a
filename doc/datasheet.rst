havenslope datasheet
====================

havenslope is a single-slope column ADC hard macro for a CMOS image sensor on the sky130A kit. It converts a column
voltage anywhere from 0 to VDD to 8 bits at a supply of 1.4 to 1.6 V, from 0 to 85 C. The LSB is (VDD - 40 mV)/256,
5.31 mV at 1.4 V. Every column of an array has its own macro, and all columns share one ramp.

The comparator compares the column with the ramp through a floating-gate nfet_01v8_lvt pair. Each gate sums its input
through C and VDD through Cbias, with C about a quarter of the gate's total capacitance, so the pair and its tail stay
saturated from 0 to VDD without a complementary pair. At every conversion the gates are preset, then an auto-zero loop
from the first gain stage's output stores the correction on a hold capacitor that drives each gate through a small
Cos. The correction stays on the gates during the ramp, and the preset switch holds them through power-down.

Block diagram
-------------

::

    vin ---[TG]--+ plate_col                                      vdd
    vaz ---[TG]--+     |C        Cbias|                            |
                       +---- g_col ---+--- M1 \                   pfet mirror
    hold ---- Cos -----+ (preset to vpre)       >-- o1 --[inv1]-- o2 --[inv2]-- o3 --[latch]-- cmp
    hold_ref  Cos -----+                        /                 |
                       +---- g_ramp --+--- M2 /                   +--[loop TG]-- hold (Chold)
    vaz ---[TG]--+     |C        Cbias|      tail (nbias)
    ramp --[TG]--+ plate_ramp

    bias: res_high_po string with taps vpre and vaz, lvt diode (nbias), pbias branch, power-down clamps
    vtrip: replica of inverter 2 with its input on its output; presets hold and hold_ref
    sequencer (sky130_fd_sc_hd, dvdd): wake-up timer, phases, 9-bit step counter, code register,
    latch clock gate; it drives every switch through one kit buffer each

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, dvdd, vss
     - supply
     - analog supply of 1.4 to 1.6 V, logic supply within 50 mV of it, and the common ground
   * - vin
     - input
     - column voltage, 0 to vdd
   * - ramp
     - input
     - shared ramp, at 20 mV until the 67th rising clock edge after the edge that samples start, then rising to
       vdd - 20 mV over 256 clocks and held there for at least 4 clocks
   * - clk
     - input
     - 50 MHz, high for 44 to 50% of the period (see Interface timing)
   * - rst_n
     - input
     - low resets the macro, at any time and in any phase, asynchronously; released 0 to 8 ns after clk rises (see
       Interface timing). The macro restarts in power-down, or wakes if pd is low
   * - pd
     - input
     - high for power-down, which takes two clock edges. A pd of one clock still completes it. Changes 0 to 8 ns
       after clk rises
   * - start
     - input
     - sampled while ready is high and no conversion runs. Held high, it starts a conversion every 328 clocks.
       Changes 0 to 8 ns after clk rises
   * - code[7:0]
     - output
     - result, valid from the rising edge of valid and held through power-down
   * - valid
     - output
     - rises with a new code and falls at the next start
   * - ready
     - output
     - rises 128 clocks after the first clock edge that samples pd low

Timing
------

A conversion takes 328 clocks (6.56 us at 50 MHz). Edge 0 samples start. The gates are preset until edge 9, the
auto-zero loop is closed from edge 10 to edge 57, the plates move from vaz to the column and the ramp on edges 58
and 59, and the ramp starts on edge 67. The latch is clocked from edge 68 and samples the comparator on the falling
edge of its clock, half a clock before the rising edge that registers it. The first crossing that the sequencer sees
sets the code, which is the step of that edge less 70, saturated to 0 and 255. A level at the centre of code k
therefore reads k when the comparator decides 20 to 40 ns after the ramp passes the column. Edge 327 loads the code
and raises valid, and edge 328 starts the next conversion if start is high.

Power-down takes two edges, break before make. The first edge that samples pd high opens plate_sig and the loop and
stops the latch clock. The second closes plate_az and the hold presets whatever pd does by then, and closes the
preset and opens the bias if pd is still high. Idle closes the preset one edge after plate_az and the hold presets,
so a pd of one clock leaves every plate and hold node on a switch. Only the clocks of registers that change are
running. In power-down the root clock gate is shut, so a running clk reaches only that gate.

The diagram below comes from an Icarus run of the sequencer (``scripts/plot_timing.py doc/figures/timing.png``,
which runs ``doc/timing/timing_trace.sv``).

.. figure:: figures/timing.png

   Wake-up from power-down (top) and one conversion of a mid-scale column (bottom), in rising clock edges.

The column is not sampled. The comparator follows vin from edge 59 until the ramp crosses it, so vin must be steady
from edge 59 until the crossing of its code (at most edge 327 for code 255). After the plates switch, the plate comes
within a quarter LSB of a 10 kOhm, 1 pF column in at most 75.1 ns (loads bench of the CI run, limit 150 ns), well
before the ramp starts.

A reset may come in any phase and breaks before it makes. rst_n low opens bias_en, plate_az, plate_sig, hold_pre and
the loop, closes the preset and hold_ref_az, clears code, valid and ready and stops the latch clock, so no switch
closes as another opens. The first edge after the release closes plate_az and the hold presets, as the second edge of
power-down entry does, and raises bias_en if pd is low; ready then rises 128 clocks after the first edge that samples
pd low. While rst_n is low the plates and hold float with the bias off (logic bench, below).

Interface timing
----------------

Every input is timed against clk's rising edge at the pins. The routed sequencer is timed by OpenSTA at
ss_100C_1v40 and ff_n40C_1v65 with a 5% derate and 0.1 ns of clock uncertainty, with a buf_2 driving each input and
10 fF on each output (``make interface-timing`` on the routed netlist of ``make flow``).

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Value
     - Source
   * - pd, start: change after clk rises
     - 0 to 8 ns (setup 12 ns, hold 0 ns)
     - the SDC's input window. Slack in that window: setup 2.21 ns at ss (start to step_high_gate; pd 2.27 ns),
       hold 0.35 ns at ff (pd), routed sequencer
   * - rst_n: assertion
     - any time, asynchronous
     - outputs and controls take their reset values without a clock (reset test, logic bench)
   * - rst_n: release after clk rises
     - 0 to 8 ns
     - recovery slack 11.49 ns at ss (12.35 ns at the flops), routed sequencer. Removal is not timed: a release
       that misses it at some registers holds them in reset one edge longer, which never closes two switches onto
       one node
   * - clk: period
     - 20 ns
     - the SDC
   * - clk: duty cycle (high time)
     - 44 to 50% of the period (8.8 to 10 ns) keeps the delay bench's five levels at least 1.1 ns of guard at both ends of the delay band; those five levels read their own codes from 37 to 55%, with no guard left at 37%, where the codes just above the lowest level read one code high at fs_hot_low, so a 37% clock fails there
     - the delay bench's five levels at the five CI corners (CI run) with the latch clock delay below; see the paragraph after this table
   * - latch clock: clk's fall to the latch's clock pin
     - 1.06 ns at tt (CI run); 0.71 ns at fast_hot, 1.22 ns at fs_hot_low, 1.74 ns at slow_cold and 1.48 ns at sf_cold_low with the latch's first schematic (corner power run, 1.02 ns at tt); its rise 0.69 to 2.00 ns
     - power bench: from clk falling through half the supply at the pin to the latch's clock pin, behind latch_clk's buf_2 loaded by the latch and 5 fF, routed sequencer on transistors
   * - code[7:0]: after clk rises
     - 1.44 ns (ff, earliest) to 4.88 ns (ss, latest)
     - routed sequencer, 10 fF
   * - valid: after clk rises
     - 1.55 to 5.07 ns
     - routed sequencer, 10 fF
   * - ready: after clk rises
     - 1.53 to 5.01 ns
     - routed sequencer, 10 fF
   * - switch controls to their buffers: after clk rises
     - 1.41 to 5.72 ns
     - routed sequencer, 10 fF

At ss the latch clock's gate latch, transparent while clk is low, borrows 1.40 ns of that phase when pd arrives at
8 ns, and the path from it to latch_clk keeps 3.43 ns; the flow's setup figure reads 0 ns for that borrowing.

The latch samples the comparator when its clock pin falls, the latch clock's delay after clk falls, and clk falls a
duty cycle D of the period after it rises. A centre therefore reads its own code when the comparator decides in the
band (20 + s, 40 + s] ns after the ramp passes it, with s = d + 20 ns (D - 0.5) and d the latch clock's delay at that
corner. The delay bench measures each decision from the ramp source, which reaches the column through the bench's
1 kOhm and 0.5 pF, so a ramp that lags more at the column moves every decision later by its extra lag. Less d, the
delay bench's five levels (the centres of codes 0, 64, 128, 192 and 253) on drawn leaves run from 21.1 ns
(sf_cold_low, top level) to 37.4 ns (fs_hot_low, lowest level), a span of 16.3 ns, so the band's 20 ns leave those
five levels at most 1.87 ns of guard at each end, at D = 46.3%, their best duty cycle. At 44% their guard is 2.3 ns
at the low end and 1.4 ns at the high end, and at 50% 1.1 ns and 2.6 ns. The five levels read their own codes for D
from 37 to 55%, with no guard left at 37%. A whole-column run outside the project's benches, not kept, shows that
codes beside the ends of that set decide outside its span, later than the lowest level at fs_hot_low and earlier than
the top level at sf_cold_low, so they keep less guard than these figures, and that at 37% the codes just above the
lowest level read one code high at fs_hot_low, so a 37% clock fails there. The extra crossings of the crossing runs
are not in this range, since their latch clock delay was not measured, and d at the corners other than tt was
measured with the latch's first schematic, whose clock pin was lighter (1.02 against 1.06 ns at tt).

Sources of the figures
----------------------

Every figure says where it comes from:

- *transistors*: the sky130A kit's devices in ngspice 45. The six analog leaves (bias, preamp, gain_stage,
  second_stage, az_switches and latch) are simulated from their drawn layouts, extracted by Magic with capacitance
  only, and the wires between them from the estimates in circuits/comparator.spice and circuits/adc.spice. The
  control buffers come from the kit's sky130_fd_sc_hd__buf_2 SPICE. The sequencer runs as RTL in Icarus through
  d_cosim, except in the logic current and the latch clock's delay, where its routed gate netlist runs on
  transistors.
- *model*: the real-number model model/havenslope.sv in Icarus, with rtl/sequencer.sv inside, whose offset, delay and
  wake-up are characterised on transistors at the same corner in the same run.
- *routed sequencer*: rtl/sequencer.sv through the kit's stock OpenROAD flow (``make flow``), read by OpenSTA in
  ``make interface-timing`` for the interface timing.

The runs named below are:

- *CI run*: ``.ci/run`` of 2026-12-26 in a fresh clone of commit 9de7001 with an empty HOME (later commits change
  only the documents and the pending list), whose ``signoff run`` of ``signoff/havenslope.toml``,
  ``signoff/column_crossings.toml`` and each leaf's configuration give the figures;
- *crossing runs*: ``make crossings JOBS=2`` of 2026-12-26 on commit 2923a7a, whose circuits and drawings are those
  of the CI run (the CI run's commit adds a label on the bias string's bottom and re-plants a fault), each block's
  shortest bench at the seven crossings of ``signoff/extra/crossings.toml``;
- *corner power run*: ``make power-corners`` of 2026-12-26 on commit f121a64, the power bench at the five CI corners
  without mismatch, on the schematic stages and latch before the leaves were drawn;
- *whole-conversion run*: ``make logic-conversion`` of 2026-12-26 on commit b887936, one conversion of a mid-scale
  level from reset on the routed netlist at tt, 49 minutes of one thread while CI shared the machine.

Corners: tt (tt, 1.5 V, 27 C), slow_cold (ss, 1.4 V, 0 C, resistors and capacitors high), fast_hot (ff, 1.6 V, 85 C,
resistors and capacitors low), and the crossings fs_hot_low (fs, 1.4 V, 85 C) and sf_cold_low (sf, 1.4 V, 0 C). dvdd
equals vdd. The model rows run every corner at vdd = dvdd = 1.4 V. The crossing runs add ff_hot_low_highrc (ff,
1.4 V, 85 C, high), ss_cold_lowrc (ss, 1.4 V, 0 C, low), ff_hot_low_lowrc (ff, 1.4 V, 85 C, low), and fast_hot and
slow_cold with dvdd 50 mV below vdd.

Transfer function
-----------------

The model converts a level at the centre of every code from 20 mV to VDD - 20 mV at 1.4 V, and searches each of the
255 transitions to 1/128 LSB. The code error is the code less the ideal code k at the centre of code k, and the common
offset is its mean over the 256 centres. INL and DNL are taken from the transitions against the straight line through
the first and the last (endpoint fit). CI run, model at vdd = dvdd = 1.4 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest error after the common offset (LSB)
     - Common offset (LSB)
     - INL (LSB)
     - DNL (LSB)
   * - tt
     - 0
     - 0
     - 0.016
     - 0.007
   * - slow_cold
     - 0
     - 0
     - 0.043
     - 0.007
   * - fast_hot
     - 0
     - 0
     - 0.016
     - 0.007

The model rows run at the three corners of signoff/havenslope.toml. At the crossings fs_hot_low and sf_cold_low the
levels bench on transistors stands in (below and in the crossing runs).

The limits are 1 LSB for the error and 0.5 LSB for the INL, and the common offset is held within 0.5 LSB by an own row.
Every code centre reads its own code at every corner, because the comparator decides inside the band of 20 to 40 ns
that the falling-edge latch and the latency of 70 steps give (see Offset and delay).

.. figure:: figures/transfer.png

   Transfer and INL/DNL at tt, 1.4 V (model, CI run), from ``scripts/plot_datasheet.py``.

The model agrees with the transistors. At tt the whole column (transistors, drawn leaves) and the model, both in
the agreement bench of the CI run, read the same code at the centres of codes 0, 250, 64, 192 and 128, a largest
difference of 0 LSB against a limit of 1 LSB. On transistors alone, the levels bench of the CI run reads each of the
five levels as its own code at every corner and at fs_hot_low, within 0.0007 LSB after a common offset of at most
0.0001 LSB (limits 1 LSB and 3 LSB). The crossing runs read the same at all seven crossings.

Offset and delay
----------------

The residual offset after auto-zero, referred to the column, lies within 3 mV in each of 30 mismatch samples at
slow_cold: -0.12 to 1.70 mV at 20 mV, -0.25 to 0.35 mV at mid-scale and -1.51 to 0.02 mV at VDD - 20 mV
(transistors, CI run). Before auto-zero the same samples read -19.9 to 21.5 mV at mid-scale. Without mismatch the
top residual is -2.33 mV at sf_cold_low and -0.81 mV at fs_hot_low, against -1.09 and -0.75 mV with the schematic
stages; the drawn inverter 1 trips 18.9 mV above the mirror diode at slow_cold, which parks o1 higher.

.. figure:: figures/residual_offset.png

   Residual offset after auto-zero at the three levels, 30 mismatch samples at slow_cold (transistors, CI run);
   the dashed lines are the 3 mV limit.

Without mismatch the residual falls by about 1.5 mV across the range at every corner. The model takes this slope as its
offset against level.

.. figure:: figures/offset_level.png

   Offset after auto-zero against level, nominal device, at 1.4 V (transistors, model bench of the CI run).

A code centre reads its own code when the comparator decides 20 to 40 ns after the ramp passes the column. The delay
from the sources' crossing to o3 at mid-scale is 29.9 ns at tt, 33.7 ns at slow_cold, 26.8 ns at fast_hot, 29.2 ns at
sf_cold_low and 35.6 ns at fs_hot_low, and 26.8 to 35.0 ns at the extra crossings (delay bench, transistors, CI run
and crossing runs). Its spread across level is 5.3 to 6.2 ns at the three corners (limit 10 ns, stretch) and 9.9 ns
at sf_cold_low, where the top level decides early. The own row delay_window asks 25.5 to 34.5 ns at mid-scale, so that
the band keeps 2 ns on each side after 3.5 ns of level spread, and fs_hot_low misses it by 1.1 ns. Each of the delay
bench's levels still decides inside the band at a 50% clock (Interface timing).

.. figure:: figures/delay.png

   Comparator delay against level at every corner (transistors, delay bench of the CI run).

Wake-up and power-down
----------------------

ready rises 2.57 us after pd falls at every corner (limit 4 us), and the first conversion after ready reads the same
code as a settled one (0 LSB shift, limit 1 LSB; transistors, CI run). The analog bias settles earlier, within 1 mV of
its final values 1.77 us after bias_en rises at tt (transistors, model bench of the CI run at 1.4 V). The model leaves
its comparator undecided until then.

In power-down the bias is off, every node is clamped to a rail or driven, the preset switches hold the gates at vpre
and the code holds. Two columns started with every node at vss and at vdd end with no analog or gate-driving node more
than 10 mV apart at slow_cold and fast_hot (CI run) and at the seven extra crossings (crossing runs). The latch keeps
its last decision in its own loops and may end at either rail. The analog supply draws 0.268 uA at fast_hot once
settled, the larger of the two starts (limit 0.5 uA; transistors, CI run), and 0.202 uA at
ff_hot_low_highrc (crossing runs). With clk running, the logic draws 0.358 uA at tt (own limit 1 uA), the routed
sequencer on transistors with its
net capacitance and the 15 control buffers (power bench, CI run), since the root clock gate is shut.

Loads
-----

One column's comparator adds 405 to 436 fF to its column line during a conversion, and 350 to 397 fF to the shared
ramp while it rises (transistors with the drawn leaves, loads bench of the CI run, every corner). The ramp
buffer of an array of N columns therefore drives N times about 0.4 pF. The column load is taken from the charge that
the column source delivers at two levels after the plates switch, so the switches' injection drops out. The ramp load
is the ramp source's current over its slope, less the bench's own 0.5 pF line.

After the plates switch to the column (edge 59), the plate settles within a quarter LSB of a 10 kOhm, 1 pF column in
73.0 to 75.1 ns at every corner (limit 150 ns; loads bench of the CI run), so the column may be driven up to edge 59
and must then stay steady until its crossing.

Supply current
--------------

Every CI corner's currents come from one run of the power bench on the current circuits, ``make power-corners``
(``signoff sim signoff/havenslope.toml power`` at the five CI corners, no mismatch), named the corner power run
below. The analog figure is the column's vdd current averaged over one conversion with its auto-zero, start edge to
start edge (limit 80 uA at tt); the logic figures are the routed sequencer on transistors, with the kit's cell
SPICE, junction areas from each device's width and the extracted capacitance of every net, plus the 15 control
buffers:

.. list-table::
   :header-rows: 1

   * - Corner
     - Analog (uA)
     - Logic, largest conversion (uA)
     - Logic, power-down with clk running (uA)
   * - tt
     - 34.6
     - 24.4
     - 0.357
   * - slow_cold
     - 25.1
     - 22.6
     - 0.374
   * - fast_hot
     - 47.1
     - 28.5
     - 0.418
   * - fs_hot_low
     - 30.8
     - 23.6
     - 0.371
   * - sf_cold_low
     - 29.8
     - 22.0
     - 0.321

The table's circuits are the schematic stages and latch before the leaves were drawn. At tt the CI run, on drawn
leaves, reads 39.3 uA analog, 25.2 uA logic, 0.358 uA logic in power-down and a latch clock delay of 1.059 ns from
clk's fall. The analog current rose by 4.7 uA with the drawn leaves, and we have not located where; the power bench
was not rerun at the other corners.

A whole conversion on transistors takes too long for CI, so the power bench averages one window of each phase and
weighs them by the phases' lengths: wake-up count, auto-zero with the loop closed, and 32 clocks of the ramp before
any crossing. The capture's clock gate opens on every ramp edge until the crossing, so the conversion whose crossing
comes last draws the most, and the windows are weighed for that conversion. In the corner power run at tt they gave
24.4 uA, of which 23.5 uA in the routed sequencer (21.0 uA in the wake-up count, 21.2 uA in auto-zero and 24.1 uA in the ramp) and 0.90 uA in
the control buffers. The whole-conversion run converts a mid-scale level on the same netlist and reads code 128. Its
routed sequencer draws 24.0 uA over the whole conversion, while the same run's windows give 23.5 uA, 1.9% less, so
the windowed figure reads about 2% low. We have not located where the difference is drawn. The breakdown by group is in the design note "Logic current by group". Clock gating and the cuts of that note took the
conversion's logic current from 60.6 uA to 41.5 uA and then to this figure.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate. The noise bench runs .noise on the comparator in
its evaluation state, with the column and the ramp at the same level and the floating gates and hold nodes held at dc
by noiseless servos. The preamp output's noise from 25 kHz to 10 GHz, divided by the gain from the column, gives
0.37 to 0.50 mV rms referred to the column (0.38 mV at tt), about 0.08 LSB. Auto-zero cancels what lies below about
1/(2 pi 6.56 us), and integrating from 1 kHz instead changes the result by under 1 %. The kT/C that auto-zero leaves on
the two 1 pF hold capacitors adds 22 to 25 uV through Cos/C. The column's 10 kOhm source and the ramp's 1 kOhm are
noiseless in this bench, since their noise belongs to the pixel and the ramp buffer (noise bench of the CI run at
tt, slow_cold and fast_hot; transistors with the drawn leaves).

Area and layout
---------------

Each analog leaf is drawn by one klayout.db script under ``layout/``, passes DRC in KLayout and Magic, and matches its
schematic in netgen. Its own configuration judges it alone, extracted by Magic, on one row at tt, slow_cold and
fast_hot (CI run):

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Row on the leaf alone
     - Worst extracted figure
   * - preamp
     - 5307.6
     - core_headroom, at least 0 mV
     - 122.6 mV (slow_cold); 72.8 mV at sf_cold_low
   * - bias
     - 8261.4
     - tap_settling, at most 2.2 us
     - 2.159 us (slow_cold)
   * - az_switches
     - 3290.9
     - hold_step_difference, within 0.4 mV
     - -0.0002 mV (fast_hot)
   * - gain_stage
     - 645.0
     - trip_to_diode, at most 20 mV
     - 18.92 mV (slow_cold)
   * - second_stage
     - 423.9
     - stage_gain, at least 5
     - 20.6 (fast_hot)
   * - latch
     - 171.1
     - latch_resolve, at most 10 ns
     - 1.274 ns (slow_cold)

The six leaves take 18,099.8 um2. The wires between them are estimates in circuits/comparator.spice and
circuits/adc.spice until the column is drawn whole.

.. figure:: figures/preamp_layout.png

   The drawn preamp, from ``layout/plot_layout.py build/gds/preamp.gds doc/figures/preamp_layout.png``: the gate
   capacitor array with its dummy ring on the left, the mirror, pair and tail rows with their dummies and the preset
   switches in the middle, and the shunt resistor on the right.

.. figure:: figures/bias_layout.png

   The drawn bias: the string of 13 units with a dummy at each end, its diode and mirror rows, and the decoupling
   units of the taps on both sides.

.. figure:: figures/az_switches_layout.png

   The drawn auto-zero switches: Chold and Chold_ref as interleaved units in a dummy ring, with the loop and hold_ref
   switches mirrored beside them.

.. figure:: figures/gain_stage_layout.png

   The drawn inverter 1 with its starving sources, switches and output clamp.

.. figure:: figures/second_stage_layout.png

   The drawn inverter 2: a pfet row over an nfet row with the buses between them.

.. figure:: figures/latch_layout.png

   The drawn latch, with the master and slave loops drawn alike.

The sequencer, routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd at 50 MHz, has 337 cells (3381 um2 of
cells, 49% of the 6944 um2 core) on a 7685 um2 die, with no route violation (``make flow``, timed by the flow bench of
the CI run). The flow's worst setup slack reads 0 ns at ss_100C_1v40, which is the latch clock's gate latch
borrowing 1.40 ns of its transparent phase; every flop and clock gate keeps 2.21 ns, and the path from that latch to
latch_clk 3.43 ns (``make interface-timing``). Hold keeps 0.14 ns at ff_n40C_1v65. Both corners carry a 5% derate.

Known limits
------------

- The comparator's mid-scale delay at fs_hot_low, 35.6 ns, lies 1.1 ns above the own row delay_window, whose window
  keeps 2 ns of the 20 to 40 ns band free on each side after 3.5 ns of level spread. Each of the delay bench's levels
  still reads its own code there. Those levels' decisions at the five CI corners span 16.3 ns, so no duty cycle keeps
  them the full 2 ns of guard at both ends of the band; 44 to 50% keeps them at least 1.1 ns (Interface timing).
- The logic draws 25.2 uA over the largest conversion at tt, from phase windows, against the analog column's
  39.3 uA; the mid-scale conversion is run whole outside CI.
- The six leaves are drawn, but the wires between them are estimates in the parent netlists until the column is drawn
  whole, and signoff labels the column's rows "on the schematic" for that reason.
- Noise is an estimate from .noise, not from a periodic analysis.
