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
within a quarter LSB of a 10 kOhm, 1 pF column in at most 77 ns (loads bench of the whole run, limit 150 ns), well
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

- *CI run*: ``.ci/run`` of 2026-12-25 in a fresh clone of commit XX_COMMIT, whose ``signoff run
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
the first and the last (endpoint fit). Whole run, model at vdd = dvdd = 1.4 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest error after the common offset (LSB)
     - Common offset (LSB)
     - INL (LSB)
     - DNL (LSB)
   * - tt
     - 0.996
     - +0.996
     - 0.007
     - 0.007
   * - slow_cold
     - 0.996
     - +0.996
     - 0.029
     - 0.007
   * - fast_hot
     - 0.996
     - +0.996
     - 0.018
     - 0.007
   * - ff_hot_low_highrc
     - 0.996
     - +0.996
     - 0.135
     - 0.118
   * - fs_hot_low
     - 0.996
     - +0.996
     - 0.124
     - 0.118
   * - sf_cold_low
     - 0.754
     - +0.246
     - 0.017
     - 0.007

The limits are 1 LSB for the error and 0.5 LSB for the INL. At most corners every centre reads k + 1, because the
comparator decides 1.6 to 2.3 clocks after the ramp crosses the column. Code 255 cannot read 256, so its error is 0
and the largest error after removing the mean is exactly 255/256 LSB. The transfer itself is straight to within the
search's resolution. At ff_hot_low_highrc and fs_hot_low the delay exceeds 2 clocks, so the first transition moves
to the foot of the ramp and code 1 is 0.88 LSB wide. At sf_cold_low the delay is about 1.45 clocks and the centres
read k or k + 1.

.. figure:: figures/transfer.png

   Transfer and INL/DNL at tt, 1.4 V (model, whole run), from ``scripts/plot_datasheet.py``.

The model agrees with the transistors. At tt the whole column (transistors, extracted preamp) and the model, both in
the agreement bench of the whole run, read 1, 251, 65, 193 and 129 at the centres of codes 0, 250, 64, 192 and 128,
a largest difference of 0 LSB against a limit of 1 LSB. On transistors alone, the levels bench of the whole run reads
the same five levels within 0.0007 LSB of their common offset of +1.00 LSB at tt, slow_cold, fast_hot and the hot
crossings, and within 0.60 LSB of +0.40 LSB at sf_cold_low (limits 1 LSB and 3 LSB).

Offset and delay
----------------

The residual offset after auto-zero, referred to the column, lies within 3 mV in each of 30 mismatch samples at
slow_cold: -0.03 to 1.45 mV at 20 mV, -0.34 to 0.35 mV at mid-scale and -1.33 to 0.00 mV at VDD - 20 mV
(transistors, whole run). Before auto-zero the same samples read -27.4 to 21.1 mV at mid-scale.

.. figure:: figures/residual_offset.png

   Residual offset after auto-zero at the three levels, 30 mismatch samples at slow_cold (transistors, whole run);
   the dashed lines are the 3 mV limit.

Without mismatch the residual falls by about 1.5 mV across the range at every corner, from +0.74 to +1.04 mV at the
centre of code 0 to -0.58 to -0.96 mV at the centre of code 253 (transistors, characterised by the model bench of the
whole run at 1.4 V). The model takes this slope as its offset against level.

.. figure:: figures/offset_level.png

   Offset after auto-zero against level, nominal device, at 1.4 V (transistors, model bench of the whole run).

The comparator delay at the ramp's slope, from the plates' crossing to o3, is 31.0 to 35.9 ns at tt and 24.9 to
45.3 ns over every corner, with a spread across level of 4.5 to 5.7 ns (limit 10 ns, stretch; transistors, whole run).
The model bench measures it at 1.4 V from the static decision point instead: 35.2 to 36.0 ns at tt, 28.5 to 44.0 ns
over every corner.

.. figure:: figures/delay.png

   Comparator delay against level at every corner (transistors, delay bench of the whole run).

Wake-up and power-down
----------------------

ready rises 2.57 us after pd falls at every corner (limit 4 us), and the first conversion after ready reads the same
code as a settled one (0 LSB shift, limit 1 LSB; transistors, whole run). The analog bias settles earlier: nbias,
pbias, vpre, vaz and vtrip are all within 1 mV of their final values 1.41 us (fast_hot) to 2.57 us (slow_cold) after
bias_en rises (transistors, model bench of the whole run at 1.4 V). The model leaves its comparator undecided until
then.

In power-down the bias is off, every node is clamped to a rail or driven, the preset switches hold the gates at vpre
and the code holds. Two columns started with every node at vss and at vdd end with no analog or gate-driving node more
than 10 mV apart at slow_cold, fast_hot and ff_hot_low_highrc. The analog supply draws 0.111 uA at fast_hot and
0.091 uA at ff_hot_low_highrc once settled, the larger of the two starts (limit 0.5 uA; transistors, powerdown runs
of ``signoff sim``).

Loads
-----

One column's comparator adds 364 to 461 fF to its column line during a conversion, and 352 to 404 fF to the shared
ramp while it rises (transistors with the extracted preamp, loads bench of the whole run, every corner). The ramp
buffer of an array of N columns therefore drives N times about 0.4 pF. The column load is taken from the charge that
the column source delivers at two levels after the plates switch, so the switches' injection drops out. The ramp load
is the ramp source's current over its slope, less the bench's own 0.5 pF line.

After the plates switch to the column (edge 59), the plate settles within a quarter LSB of a 10 kOhm, 1 pF column in
69.9 to 77.3 ns at every corner (limit 150 ns; loads bench of the whole run), so the column may be driven up to edge 59
and must then stay steady until its crossing.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Analog supply over a conversion (uA)
     - Run
   * - tt
     - 33.1
     - whole run (limit 80 uA)
   * - slow_cold
     - 24.1
     - supply run
   * - fast_hot
     - 44.3
     - supply run
   * - ff_hot_low_highrc
     - 27.7
     - supply run
   * - fs_hot_low
     - 29.6
     - supply run
   * - sf_cold_low
     - 28.6
     - supply run

The averages run over one conversion with its auto-zero, start edge to start edge (transistors). The *supply run* is
``signoff sim signoff/havenslope.toml power --corner slow_cold,fast_hot,ff_hot_low_highrc,fs_hot_low,sf_cold_low
--samples 0`` of 2026-12-25 on commit 1b5114c, when the power bench was still a plain deck. Its column deck simulated
the same circuits as the whole run's, which read the same 33.1 uA at tt.

The logic supply draws 60.6 uA at tt over the same conversion, more than the analog column (transistors, whole run).
Of that, 0.90 uA goes to the 15 control buffers and 59.7 uA to the routed sequencer, whose 270 cells run at transistor
level with the kit's cell SPICE, junction areas from each device's width and the extracted capacitance of every net.
A whole conversion on transistors takes about half an hour, so the power bench averages one window of each phase
and weighs them by the phases' lengths: 58.5 uA over the 67 clocks of preset, auto-zero and settling, 60.1 uA over the
261 clocks of ramp and count. The wake-up count draws 54.0 uA. ``make logic-conversion`` of 2026-12-25 simulated one
whole conversion of the same routed netlist and read 59.98 uA and code 128, 0.4 % above the windows. It ran on the tree
of commit 48a073f, whose flow gave the same netlist and parasitics. We have not split the logic current by cell. The
wake-up count, in which only the 7-bit timer changes, still draws 54.0 uA, which points to the clock tree and the
clock pins of the 51 flip-flops as its main part.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate. The noise bench runs .noise on the comparator in
its evaluation state, with the column and the ramp at the same level and the floating gates and hold nodes held at dc
by noiseless servos. The preamp output's noise from 25 kHz to 10 GHz, divided by the gain from the column, gives
0.39 to 0.51 mV rms referred to the column (0.43 mV at tt), about 0.08 LSB. Auto-zero cancels what lies below about
1/(2 pi 6.56 us), and integrating from 1 kHz instead changes the result by under 1 %. The kT/C that auto-zero leaves on
the two 1 pF hold capacitors adds 22 to 25 uV through Cos/C. The column's 10 kOhm source and the ramp's 1 kOhm are
noiseless in this bench, since their noise belongs to the pixel and the ramp buffer (noise bench of the whole run,
every corner; transistors with the extracted preamp).

Area and layout
---------------

The comparator core (the preamp) is drawn by ``scripts/draw_preamp.py``, passes DRC in KLayout and Magic, matches its
schematic in netgen (37 devices, 11 ports), and adds 345.5 fF of wiring capacitance in extraction. It covers
5307.6 um2 (core run).

.. figure:: figures/preamp_layout.png

   The drawn preamp, from ``scripts/plot_layout.py build/gds/preamp.gds doc/figures/preamp_layout.png``: the gate
   capacitor array with its dummy ring on the left, the mirror, pair and tail rows with their dummies and the preset
   switches in the middle, and the shunt resistor on the right.

The sequencer, routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd at 50 MHz, has 270 cells (3014 um2 of cells,
half the 6026 um2 core) on a 6676 um2 die, with no route violation and a worst slack of 2.59 ns for setup at
ss_100C_1v40 and 0.14 ns for hold at ff_n40C_1v65, each with a 5% derate (``make flow``, timed by the flow bench of
the whole run). The bias, the gain stages, the switches, the hold capacitors and the latch are not drawn yet.

Known limits
------------

- The comparator decides 1.4 to 2.3 clocks after the crossing, so most code centres read one code high and the
  common offset is +0.25 to +1.0 LSB. At ff_hot_low_highrc and fs_hot_low the delay is within about 4 ns of the point
  where part of the range would read two codes high.
- The largest code error of the model meets its 1 LSB limit by 1/256 LSB, because code 255 saturates while the others
  read k + 1.
- The logic draws more than the analog column. Its figure comes from phase windows, checked once against a whole
  conversion.
- Only the preamp is drawn. signoff labels the whole run's rows "on the schematic", because every other block is a
  schematic with estimated wire loads.
- Noise is an estimate from .noise, not from a periodic analysis.
