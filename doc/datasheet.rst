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
     - 50 MHz
   * - rst_n
     - input
     - asserted asynchronously and released in step with clk by a synchroniser outside the macro, which then
       restarts in power-down
   * - pd
     - input
     - synchronous, high for power-down, which takes two clock edges. A pd of one clock still completes it
   * - start
     - input
     - synchronous, sampled while ready is high and no conversion runs. Held high, it starts a conversion every
       328 clocks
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
within a quarter LSB of a 10 kOhm, 1 pF column in at most 76.2 ns (loads bench of the CI run, limit 150 ns), well
before the ramp starts.

Sources of the figures
----------------------

Every figure says where it comes from:

- *transistors*: the sky130A kit's devices in ngspice 45. The preamp (pair, tail, mirror, gate capacitors and preset
  switches) is simulated from its drawn layout, extracted by Magic with capacitance only. Every other analog block is
  simulated from its schematic with junction areas and estimated wire loads, and the control buffers from the kit's
  sky130_fd_sc_hd__buf_2 SPICE. The sequencer runs as RTL in Icarus through d_cosim, except in the logic current,
  where its routed gate netlist runs on transistors.
- *model*: the real-number model model/havenslope.sv in Icarus, with rtl/sequencer.sv inside, whose offset, delay and
  wake-up are characterised on transistors at the same corner in the same run.
- *routed sequencer*: rtl/sequencer.sv through the kit's stock OpenROAD flow (``make flow``).

The runs named below are:

- *CI run*: ``.ci/run`` of 2026-12-26 in a fresh clone of commit 8bfa85f (later commits change only the documents and the way ``.ci/run`` reads its CPU time), whose ``signoff run
  signoff/havenslope.toml`` and ``signoff run signoff/preamp.toml`` give the figures;
- *crossing runs*: ``make crossings`` of the same day on the same circuits, each block's shortest bench at the extra
  crossings of ``signoff/extra/crossings.toml``.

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
     - 0.015
     - 0.007
   * - slow_cold
     - 0
     - 0
     - 0.026
     - 0.007
   * - fast_hot
     - 0
     - 0
     - 0.019
     - 0.007
   * - fs_hot_low
     - 0
     - 0
     - 0.012
     - 0.007
   * - sf_cold_low
     - 0
     - 0
     - 0.023
     - 0.007

The limits are 1 LSB for the error and 0.5 LSB for the INL, and the common offset is held within 0.5 LSB by an own row.
Every code centre reads its own code at every corner, because the comparator decides inside the band of 20 to 40 ns
that the falling-edge latch and the latency of 70 steps give (see Offset and delay).

.. figure:: figures/transfer.png

   Transfer and INL/DNL at tt, 1.4 V (model, CI run), from ``scripts/plot_datasheet.py``.

The model agrees with the transistors. At tt the whole column (transistors, extracted preamp) and the model, both in
the agreement bench of the CI run, read the same code at the centres of codes 0, 250, 64, 192 and 128, a largest
difference of 0 LSB against a limit of 1 LSB. On transistors alone, the levels bench of the CI run reads each of the
five levels as its own code at every corner, within 0.0007 LSB after a common offset of at most 0.0001 LSB (limits 1
LSB and 3 LSB).

Offset and delay
----------------

The residual offset after auto-zero, referred to the column, lies within 3 mV in each of 30 mismatch samples at
slow_cold: -0.07 to 1.41 mV at 20 mV, -0.39 to 0.38 mV at mid-scale and -1.41 to 0.00 mV at VDD - 20 mV
(transistors, CI run). Before auto-zero the same samples read -27.4 to 21.0 mV at mid-scale. Without mismatch the
top residual is -1.09 mV at sf_cold_low and -0.75 mV at fs_hot_low.

.. figure:: figures/residual_offset.png

   Residual offset after auto-zero at the three levels, 30 mismatch samples at slow_cold (transistors, CI run);
   the dashed lines are the 3 mV limit.

Without mismatch the residual falls by about 1.5 mV across the range at every corner. The model takes this slope as its
offset against level.

.. figure:: figures/offset_level.png

   Offset after auto-zero against level, nominal device, at 1.4 V (transistors, model bench of the CI run).

A code centre reads its own code when the comparator decides 20 to 40 ns after the ramp passes the column. The delay
from the sources' crossing to o3 at mid-scale is 28.4 ns at tt, 32.2 ns at slow_cold, 24.6 ns at fast_hot, 27.7 ns at
sf_cold_low and 33.6 ns at fs_hot_low, and 24.3 to 32.9 ns at the extra crossings (delay bench, transistors, CI run and
crossing runs). Its spread across level is 5.4 to 7.0 ns (limit 10 ns, stretch). The own row delay_window asks 25.5 to
34.5 ns at mid-scale, so that the band keeps 2 ns on each side after the level spread, and fast_hot misses it by 0.9 ns.
There the lowest level decides 21.9 ns after the crossing, inside the band by 1.9 ns.

.. figure:: figures/delay.png

   Comparator delay against level at every corner (transistors, delay bench of the CI run).

Wake-up and power-down
----------------------

ready rises 2.57 us after pd falls at every corner (limit 4 us), and the first conversion after ready reads the same
code as a settled one (0 LSB shift, limit 1 LSB; transistors, CI run). The analog bias settles earlier, within 1 mV of
its final values 1.7 us after bias_en rises at tt (transistors, model bench of the CI run at 1.4 V). The model leaves
its comparator undecided until then.

In power-down the bias is off, every node is clamped to a rail or driven, the preset switches hold the gates at vpre
and the code holds. Two columns started with every node at vss and at vdd end with no analog or gate-driving node more
than 10 mV apart at slow_cold and fast_hot (CI run) and at ff_hot_low_highrc (crossing runs). The latch keeps its last
decision in its own loops and may end at either rail. The analog supply draws 0.113 uA at fast_hot once settled, the
larger of the two starts (limit 0.5 uA; transistors, CI run), and 0.093 uA at ff_hot_low_highrc (crossing runs).
With clk running, the logic draws 0.351 uA at tt (own limit 1 uA), the routed sequencer on transistors with its
net capacitance and the 15 control buffers (power bench, CI run), since the root clock gate is shut.

Loads
-----

One column's comparator adds 364 to 451 fF to its column line during a conversion, and 352 to 404 fF to the shared
ramp while it rises (transistors with the extracted preamp, loads bench of the CI run, every corner). The ramp
buffer of an array of N columns therefore drives N times about 0.4 pF. The column load is taken from the charge that
the column source delivers at two levels after the plates switch, so the switches' injection drops out. The ramp load
is the ramp source's current over its slope, less the bench's own 0.5 pF line.

After the plates switch to the column (edge 59), the plate settles within a quarter LSB of a 10 kOhm, 1 pF column in
69.9 to 76.2 ns at every corner (limit 150 ns; loads bench of the CI run), so the column may be driven up to edge 59
and must then stay steady until its crossing.

Supply current
--------------

The analog supply draws 34.6 uA at tt and 1.5 V, averaged over one conversion with its auto-zero, start edge to
start edge (limit 80 uA; transistors, power bench of the CI run). An earlier run at the other corners, ``signoff sim
signoff/havenslope.toml power --corner slow_cold,fast_hot,ff_hot_low_highrc,fs_hot_low,sf_cold_low --samples 0`` of
2026-12-25 on commit 1b5114c, read 24.1, 44.3, 27.7, 29.6 and 28.6 uA. It predates inverter 1's output clamp, whose
gate diode adds 0.25 uA and whose follower conducts while the ramp lies below the column, and was not repeated.

The logic supply draws 41.5 uA at tt over the same conversion (transistors, power bench of the CI run). Of that,
0.90 uA goes to the 15 control buffers and 40.6 uA to the routed sequencer, whose 343 cells run at
transistor level with the kit's cell SPICE, junction areas from each device's width and the extracted capacitance of
every net. A whole conversion on transistors takes too long for CI, so the power bench averages one window of each
phase and weighs them by the phases' lengths: 32.4 uA over the 67 clocks of preset, auto-zero and settling and
42.8 uA over the 261 clocks of ramp and count. The wake-up count draws 32.1 uA. Clock gating took the
conversion's logic current from 60.6 uA to this figure. The ramp window ends two clocks after a mid-scale crossing,
while the capture's clock gate shuts at the crossing, so the average reads high for a conversion that crosses earlier.
The whole conversion of ``make logic-conversion`` was not rerun on the gated netlist.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate. The noise bench runs .noise on the comparator in
its evaluation state, with the column and the ramp at the same level and the floating gates and hold nodes held at dc
by noiseless servos. The preamp output's noise from 25 kHz to 10 GHz, divided by the gain from the column, gives
0.39 to 0.51 mV rms referred to the column (0.43 mV at tt), about 0.08 LSB. Auto-zero cancels what lies below about
1/(2 pi 6.56 us), and integrating from 1 kHz instead changes the result by under 1 %. The kT/C that auto-zero leaves on
the two 1 pF hold capacitors adds 22 to 25 uV through Cos/C. The column's 10 kOhm source and the ramp's 1 kOhm are
noiseless in this bench, since their noise belongs to the pixel and the ramp buffer (noise bench of the CI run,
every corner; transistors with the extracted preamp). The CI run read 0.39 to 0.53 mV rms over its five corners.

Area and layout
---------------

The comparator core (the preamp) is drawn by ``scripts/draw_preamp.py``, passes DRC in KLayout and Magic, matches its
schematic in netgen (37 devices, 11 ports), and adds 345.5 fF of wiring capacitance in extraction. It covers
5307.6 um2 (core run).

.. figure:: figures/preamp_layout.png

   The drawn preamp, from ``scripts/plot_layout.py build/gds/preamp.gds doc/figures/preamp_layout.png``: the gate
   capacitor array with its dummy ring on the left, the mirror, pair and tail rows with their dummies and the preset
   switches in the middle, and the shunt resistor on the right.

The sequencer, routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd at 50 MHz, has 343 cells (3293 um2 of
cells, about half the 6756 um2 core) on a 7316 um2 die, with no route violation and a worst slack of 1.40 ns for setup
at ss_100C_1v40 and 0.14 ns for hold at ff_n40C_1v65, each with a 5% derate (``make flow``, timed by the flow bench of
the CI run). The bias, the gain stages, the switches, the hold capacitors and the latch are not drawn yet.

Known limits
------------

- The comparator's mid-scale delay at fast_hot, 24.6 ns, lies 0.9 ns below the own row delay_window, whose window
  keeps 2 ns of the 20 to 40 ns band free on each side. Every level still reads its own code there.
- The logic draws 41.5 uA over a conversion, above the plan's aim of 20 uA, and its figure comes from phase
  windows.
- Only the preamp is drawn. signoff labels the CI run's column rows "on the schematic", because every other block is
  a schematic with estimated wire loads.
- Noise is an estimate from .noise, not from a periodic analysis.
