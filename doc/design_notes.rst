Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix that went in. Figures
name the run that produced them.

Mirror device
-------------

The plan's pfet_01v8 mirror does not fit in 1.4 V. A pfet_01v8 diode of 8/4 needs 1.38 V of Vsg at 8 uA at tt, and
16/1 still needs 1.11 V at tt and 1.17 V at ss (``.op`` sweeps of a single diode, run while sizing). That leaves no
room for the pair and its tail. The mirror is pfet_01v8_lvt, which needs 0.58 V (tt) and 0.71 V (ss) at 16/1, and
each device is 32/2 so that its area (64 um2) halves the lvt device's larger mismatch coefficient. Its offset is
inside the auto-zero loop, so it shows in the raw offset and only through the finite loop gain in the residual.

Loop crossover against the o1 pole
----------------------------------

With the pair and mirror alone, stage 1's output resistance is set by the pair's and mirror's ro, so its gain is in
the hundreds and its output pole sits low. In the first comparator transient at tt the auto-zero loop rang at o2,
because the loop's unity gain came close to the o1 pole. A res_high_po shunt from o1 to the mirror diode (about
260 kOhm) sets stage 1's gain near 20 and lifts the o1 pole well above the loop's unity gain. It carries no current at
balance, so o1 still rests at the mirror diode's voltage and the trip point of inverter 1 stays as planned.

Comparator delay
----------------

In the first comparator transient at tt the decision came about 200 ns after the ramp crossed the column, a
52 mV shift at the ramp's slope. The inverters' switching devices were large (l = 2), so o1 drove a large gate
capacitance. Making inverter 1's input small (pfet 2/1, nfet 0.42/0.5) cut the shift to about 16 mV, about 55 ns
of delay.

After the first comparator transient the delay was still about 42 ns at tt, and the levels bench put every code one
LSB high, because the decision landed past the second sampling edge. Doubling both starving currents (pfet 12/2,
nfet 2/2) and lengthening the o1 shunt to l = 560 (stage gain about 30) brought the delay to 22 ns at tt, 21.6 ns at
slow_cold and 28.9 ns at fast_hot in the scratch comparator deck, and the levels bench at tt then gave exact codes.
Both runs were made with the gain stage that the next note replaces.

Plate switch leakage in power-down
----------------------------------

The first plate switches were transmission gates of 60 um nfet and 120 um lvt pfet at l = 0.35. In power-down the
column can sit at 0 V while the plate is at vdd, and an lvt pfet of that length leaks about 0.2 uA/um at fast_hot
with Vgs = 0. The powerdown bench at fast_hot drew 1.6 uA against 0.5 uA. The pfets are now 24/1 (27 nA off at
fast_hot) and the nfets 32/0.35, which carry the lower two thirds of the range. The worst on-resistance, 9 kOhm near
0.8 V at ss, 0 C and a 1.35 V control swing, delays the plate by about 3 ns and moves no code.

Offset that grows toward the top of the range
---------------------------------------------

The first offset run (tt, 30 mismatch samples, gain stage with a 1/0.5 pfet switch and a 12/2 pfet starving source)
gave residuals of 0 to 2.3 mV at 20 mV and 0.2 to 1.1 mV at mid-scale, but 2.6 to 5.4 mV at VDD - 20 mV, and the
delay bench at tt gave 22 to 24 ns at four levels but 32.6 ns at the top one (spread 10.5 ns against 10).

Cause: at the top of the range both gates sit about 0.18 V higher, so the tail node rises and the pair's drain-source
voltages shrink to 0.15 to 0.2 V. M1's drain is the mirror diode d1, while M2's drain is o1, which the loop parks at
inverter 1's trip point. The two drains differed by 0.10 V at tt (o1 0.80 V, d1 0.90 V), so near the top M2 ran
closer to its saturation edge than M1, and their output conductances no longer matched. The trip point of the gain
stage stood about 0.70 V below vdd at every corner, while the mirror diode's Vsg moves from 0.60 V at tt to 0.71 V at
slow_cold, so the two could not agree at both corners.

Attempts, each a nominal run of a three-level copy of the offset deck (residual at 20 mV, mid-scale, VDD - 20 mV):

.. list-table::
   :header-rows: 1

   * - inverter pfet switch, pfet starving source
     - tt (mV)
     - slow_cold (mV)
     - note
   * - 1/0.5, 12/2 (first cut)
     - 0.64, 0.51, 3.57
     - 0.08, -0.34, -1.57
     - o1 0.10 V below d1 at tt, 0.01 V above at slow_cold
   * - 3/0.5, 12/2
     - 0.99, 0.69, 1.21
     - 0.28, -0.23, -3.05
     - o1 raised at both corners; slow_cold worse
   * - 8/2, 24/2
     - 0.77, 0.58, 2.66
     - 0.58, 0.21, 0.01
     - delay 70 to 93 ns at tt
   * - 1/0.5, 48/2
     - 1.16, 0.85, 1.19
     - 0.19, -0.30, -2.91
     - delay 20 to 21 ns at tt
   * - 1/0.5, 48/2, mirror 32/1
     - 1.71, 1.38, 2.30
     - 0.18, -0.16, 0.39
     - 5.0 to 6.1 mV at all three levels at fast_hot
   * - 2/1, 48/2 (chosen)
     - 0.45, 0.28, 2.63
     - 0.21, -0.16, -0.33
     - fast_hot 1.47, 1.15, 2.02; delay 29 to 38 ns at tt, 31 to 33 ns at slow_cold

Fix: the pfet starving source is 48/2, seven times the nfet starving current, so at the trip it drops only tens of
millivolts and the trip is set by the switch alone; the switch is 2/1, long enough that its Vsg follows the mirror's
over process and temperature. The loop keeps 73 to 78 degrees of margin at the three corners in the scratch azloop
runs. The top residual still follows the o1 to d1 difference at about 45 mV per volt, so a residual of 2 to 3 mV at
the top remains at tt and fast_hot; the residual rows are judged at slow_cold, where the nominal residual is within
0.4 mV at all three levels. The sizes of this note were replaced after the review of the first cut, see "Pair and tail
headroom at sf, 0 C, 1.4 V" below.

Delay bench at the top level
----------------------------

The delay bench first placed its top level at the centre of code 255. There the ramp stops 2.9 mV above the column,
so the comparator decided on a static overdrive, and at tt it did not decide within 0.8 us. The top level is now the
centre of code 253, whose crossing leaves the ramp moving for 2.5 clocks, longer than the 40 ns the timing budget
allows a decision.

Raw offset window
-----------------

The first offset run searched for the raw offset within +/-40 mV of mid-scale, and one tt sample in 30 lay beyond it,
so its measure found no crossing. The raw window is now +/-100 mV at 20 mV/us, which leaves about 1.2 mV of delay error
on a stretch figure.

Loop-gain operating point at slow_cold
--------------------------------------

In the first whole run at slow_cold, azloop's operating point put o2 176 mV away from the settled transient, and its
log showed that Newton's method, gmin stepping and source stepping had all failed before ngspice's transient fallback
found a point. The gate servos filter their error over 1e6 s so that they are inert in the ac run, which also leaves
them inert in that fallback, so both gates rested at vpre. The bench now sets the pins' offsets and an initial guess
(.nodeset) for the gates, o1, o2 and hold from the settled transient and reads the deck again before the operating
point. In the azloop run at the three corners (``signoff sim``, 2026-12-25) every operating point then converged
directly, within 0.013 mV of the transient at the gates and o1 and 0.9 mV at o2. The margin at slow_cold read
73.0 degrees, the same as before the fix, so that earlier figure had not been misled far.

Switch leakage at 85 C and 1.4 V
--------------------------------

At the review, levels at ff, 85 C, 1.4 V read code 255 as 254, and at fs, 85 C, 1.4 V as 249. During the ramp the
plate auto-zero pfets (pfet_01v8_lvt 16/0.35) sat at Vgs of about 0 with the plate near vdd and vaz at 0.72 V, and
the preset pfets (lvt 0.55/0.35) held the gates against vpre with Vgs of a few hundred millivolts at most. An
operating-point deck of the single devices (run at each corner while sizing, not kept) gave, with dvdd at 1.35 V:

.. list-table::
   :header-rows: 1

   * - device, bias
     - ff, 85 C
     - fs, 85 C
     - ss, 0 C
   * - plate pfet_01v8_lvt 16/0.35 off, 1.38 V to 0.72 V
     - 2.0 uA
     - 4.3 uA
     - 77 pA
   * - plate pfet_01v8 16/0.35 off, same bias
     - 1.5 pA
     - 1.2 pA
     - 0.02 pA
   * - plate nfet_01v8_lvt 8/0.15 off, 0.72 V to 20 mV
     - 1.5 nA
     - 86 pA
     - 1 pA
   * - preset lvt 0.55/0.35 off, gate node 0.15 V above vpre
     - 0.50 nA
     - 2.6 nA
     - 0.4 pA
   * - preset lvt 1/2 off, gate node 0.2 V above vpre
     - 8 pA
     - 33 pA
     - 0.4 pA
   * - plate nfet_01v8_lvt 8/0.15 on, passing 0.72 V
     - 2.5 kOhm
     - 14 kOhm
     - 60 kOhm
   * - preset lvt 1/2 on, passing 1.0 V
     - 61 kOhm
     - 60 kOhm
     - 96 kOhm

Fix: the plate auto-zero nfets carry vaz alone and are 16/0.15 (half the on-resistance of 8/0.15). Their pfets are
pfet_01v8 1/0.5, which cannot pass vaz at ss and 0 C but hold the plates at vdd in power-down. The preset pfets are
lvt 1/2. A regular pfet does not serve as the preset, because at ss and 0 C pfet_01v8 0.55/0.35 passing 1.0 V showed
0.5 MOhm.

In a scratch copy of the convert bench at slow_cold with dvdd at 1.35 V (code 250, then code 0), the plates were within
3 uV of vaz at the end of auto-zero. At the end of the second conversion's preset both gates sat 10.3 and 10.8 mV below
vpre, because the plates' return to vaz had just kicked vpre up by 11 mV, while the gates differed by 0.5 mV. The
auto-zero removes that difference, and the common part moves the headroom by a few millivolts. The same run at ss, 0 C
with low passives gave 1.6 mV. Levels at both hot crossings then read every level exact or one code high, like tt
(crossing table below).

Pair and tail headroom at sf, 0 C, 1.4 V
----------------------------------------

At the review, sf, 0 C, 1.4 V put the gates near 1.15 V at the top crossing, the tail at 0.56 V and the mirror diode at
0.63 V, so M1 and M2 had Vds - Vdsat of -4 to -10 mV, and codes 240 to 250 read 3 LSB high. The window for the gates is
vdd - Vsg(mirror) - Vdsat(tail) - Vdsat(pair), about 0.43 V there, against a swing of k(VDD - 40 mV), 0.34 V. The
mirror (32/2 at 8 uA, 0.5 uA per square) took 0.77 V of Vsg, and the tail (8/2 at 16 uA) 0.13 V of Vdsat.

M2's drain is o1, which the loop parks at inverter 1's trip point and returns there at each crossing, so a lower mirror
Vsg helps M2 only if that trip point moves with the mirror diode. Each attempt below was a nominal run of a scratch
comparator deck (not kept) on the schematic at tt, slow_cold, fast_hot and six crossings (ss, 0 C, 1.4 V with low
passives; ff, 85 C, 1.4 V with low and with high passives; sf, 0 C, 1.4 V; fs, 85 C, 1.4 V; fast_hot with dvdd at
1.55 V), at three levels plus the centre of code 250, with the residual taken against the sources and Vds - Vdsat of
M1, M2 and the tail read at the crossing.

.. list-table::
   :header-rows: 1

   * - attempt
     - least margin at the top (M1 or M2)
     - least tail margin at 20 mV
     - residuals, delay
   * - first cut
     - -14 mV (sf, 0 C)
     - 86 mV
     - hot corners misread by leakage
   * - mirror 64/1, tail 32/2 from a 16/2 diode, inverter 1 switch 4/1
     - 117 mV
     - 107 mV
     - o1 88 to 210 mV below d1, residual 0.8 to 3.3 mV
   * - mirror 32/1, inverter 1 switch 8/1 at 2 uA (the mirror's density)
     - 70 mV
     - 109 mV
     - o1 within 12 mV of d1, residual up to 2.8 mV, delay 47 to 85 ns
   * - hold nodes preset from a replica of inverter 2
     - 70 mV
     - 109 mV
     - residual within 1 mV, delay 27 to 42 ns with inverter 1 at 12/1, 3 uA (chosen)

The residual of the third attempt came from o2. The loop parks o2 at the hold preset level plus the correction, and
inverter 2 trips at its own threshold, which moved with inverter 1's (the same stage) to 0.69 to 1.22 V while vaz stayed
near 0.75 V. That difference, divided by the gain after it, is both a residual and a delay.

Fix:

- mirror pfet_01v8_lvt 32/1 (0.25 uA per square), tail 32/2 mirrored from a 16/2 bias diode, every nbias mirror scaled
  with the diode;
- inverter 1 has a 12/1 switch at 3 uA, the mirror's density and length, so o1 rests within about 10 mV of d1;
- inverter 2 is its own smaller stage (second_stage, 2/1 at 4 uA) and the hold nodes are preset from vtrip, the output
  of a replica of it with its input on its output (trip_reference), so o2 rests on inverter 2's own trip point.

The final scratch run gave at least 70 mV at the top (sf, 0 C, M1 at VDD - 20 mV), at least 110 mV for the tail at
20 mV (ss, 0 C, low passives), and residuals of -0.71 to +0.78 mV at every corner. The plan's budget that inverter 2
trips within 150 mV of vaz no longer applies, because o2 now starts from vtrip.

Comparator delay after the re-budget
------------------------------------

With inverter 1 at 8/1 and 2 uA, and inverter 2 the same stage, the delay bench read 47 to 85 ns, which would move the
common offset by up to 3 LSB. Two changes brought it back inside 10 to 40 ns at most corners. Inverter 2 became a small
stage of its own, so o2 carries a 2/1 gate instead of an 8/1 one, and inverter 1 runs at 3 uA with a 12/1 switch. At
4 uA with a 16/1 switch the delay fell by a further 2 ns, but the loop margin at ss, 0 C, low passives fell to 55 degrees.

Step cross-check of the auto-zero loop
--------------------------------------

The first azloop derived a second margin from the overshoot of a 2 mV step on hold_ref. A loop with 70 degrees of
margin barely overshoots, so the figure was clamped to 0 and read as 90 degrees, and it could not fail. Fitting the
step's 10, 50 and 90% times to a two-pole closed loop instead showed a slow tail that grew with the step, 77.8, 78.8 and
81.1 degrees at slow_cold for 0.05, 1 and 4 mV (the same with reltol at 1e-5), and a run without any step showed the
auto-zero still drifting when the step came. The bench now subtracts a run without the step and uses 0.2 mV. The fit
still reads 1 to 4 degrees above the ac margin at every corner, which the own row loop_step_agreement bounds at 5.

Drawing the preamp
------------------

- levels probed the pair's operating point as @m parameters, which the extracted netlist does not have, because
  devices are renumbered. Every bench that reports the pair's and the tail's headroom now reads Vdsat from bench
  replicas that follow the core's labelled nodes (benches/include/preamp_replicas.spice). On the schematic the
  replicas' Vdsat equalled the core's own over the whole headroom sweep. The replicas have the schematic's W in one
  device, while the drawn devices are 4 um fingers, so binning may shift Vdsat slightly on the extracted view.
- The first layout wired g_ramp with 72.5 fF against 69.0 fF on g_col, about 0.35% of a gate's total. g_ramp's met2
  buses ran under the met3 trunks, its met4 trunk ran 0.2 um beside the vdd met3 trunk, and the array's met1 vss bus
  ran beside its bus. With the trunks moved and the buses equal in length the two gates carry 69.7 and 70.4 fF.
- Overlapping met4 gate trunks at a 0.9 um pitch shorted g_col to g_ramp. DRC passed it and LVS found it. The pitch
  is 1.6 um.
- Rules met while drawing that the tool notes do not list: tap contacts need 0.12 um of enclosure along the strip
  (licon.7); KLayout wants via3 0.14 um from capm (capm.5) where Magic asks 0.08 um; Magic refuses a via2 exactly
  0.1 um from capm, and 0.16 um passes; met3 pads in via stacks need 0.5 x 0.5 um for met3's minimum area; the nsdm
  gap between the pair's dummy islands must be filled (nsdm.1); met1 stubs that reach one bus from both sides make
  notches, so the tail has a bus of its own.
- ngspice's find at the last time point fails with "out of interval", so the headroom sweep runs 200 ns past its end.

Crossings
---------

After the fixes above, each block's shortest bench ran at the crossings of the specification's ranges, with the
preamp extracted from its layout. The first six rows are corners of signoff/havenslope.toml and come from the whole
run (the README names it). The last four come from ``make crossings`` of 2026-12-25, which runs
``signoff sim signoff/extra/crossings.toml BENCH --corner ... --samples 0``. Residuals are nominal (no mismatch) and
taken against the sources; "margin" is the least Vds - Vdsat of the pair and of the tail at the five levels'
crossings; delay is from the crossing of the plates to o3 at the ramp's slope.

.. list-table::
   :header-rows: 1

   * - corner
     - levels error, offset (LSB)
     - margin pair, tail (mV)
     - loop margin (deg)
     - delay, spread (ns)
     - residual 20 mV, mid, top (mV)
     - wake-up
     - power-down
   * - tt
     - 0.0004, +1.00
     - 296, 166
     - 72.0
     - 31.0 to 35.9, 4.9
     - not run
     - 2.57 us, shift 0, error 1.0 LSB
     - not run
   * - slow_cold
     - 0.0006, +1.00
     - 174, 122
     - 66.4
     - 29.3 to 34.6, 5.2
     - 30 samples in the README
     - 2.57 us, 0, 1.0 LSB
     - not run
   * - fast_hot
     - 0.0007, +1.00
     - 434, 210
     - 71.5
     - 30.7 to 36.0, 5.3
     - not run
     - 2.57 us, 0, 1.0 LSB
     - 0.108 uA, clamps within 3.9 mV
   * - ff, 85 C, 1.4 V, high
     - 0.0006, +1.00
     - 399, 164
     - 75.7
     - 39.9 to 44.4, 4.5
     - not run
     - 2.57 us, 0, 1.0 LSB
     - 0.091 uA, 4.8 mV
   * - fs, 85 C, 1.4 V
     - 0.0006, +1.00
     - 480, 129
     - 77.0
     - 39.6 to 45.3, 5.7
     - 1.05, 0.11, -0.75
     - 2.57 us, 0, 1.0 LSB
     - not run
   * - sf, 0 C, 1.4 V
     - 0.60, +0.40
     - 80, 146
     - 74.4
     - 24.9 to 30.4, 5.4
     - 0.74, -0.01, -0.99
     - 2.57 us, 0, 0.0 LSB
     - not run
   * - ss, 0 C, 1.4 V, low
     - 0.60, +0.40
     - 157, 114
     - 63.1
     - 23.8 to 31.1, 7.2
     - 0.88, -0.00, -1.10
     - 2.57 us, 0, 0.0 LSB
     - 0.0001 uA, 0.001 mV
   * - ff, 85 C, 1.4 V, low
     - 0.0006, +1.00
     - 374, 150
     - 74.0
     - 33.4 to 39.4, 6.0
     - 0.95, 0.01, -0.79
     - 2.57 us, 0, 1.0 LSB
     - 0.092 uA, 3.8 mV
   * - fast_hot, dvdd 1.55 V
     - 0.0007, +1.00
     - 434, 210
     - 71.0
     - 30.7 to 36.1, 5.4
     - 0.90, -0.06, -0.93
     - 2.57 us, 0, 1.0 LSB
     - 0.170 uA, 9.2 mV
   * - slow_cold, dvdd 1.35 V
     - 0.0006, +1.00
     - 174, 124
     - 65.1
     - 29.5 to 34.7, 5.2
     - 0.77, 0.04, -0.68
     - 2.57 us, 0, 1.0 LSB
     - 0.0001 uA, 0.001 mV

Every row of the specification holds at every crossing, and no block stopped working. Two things sit outside the
plan's budgets without failing a row. The delay reaches 45 ns at 85 C and 1.4 V, above the plan's 40 ns, and still
leaves the common offset at +1.0 LSB. At sf and ss, 0 C, 1.4 V the comparator is fast enough that the code-centre
levels read exact, so the common offset drops to +0.4 LSB and one level lands 0.6 LSB away from it. The three
crossings where the first cut failed (85 C at 1.4 V with ff and with fs, and sf at 0 C) are corners of
signoff/havenslope.toml, with own rows on the top residual and on the power-down current, and signoff/preamp.toml
judges core_headroom at sf and ss, 0 C, 1.4 V as well.

Trip reference in power-down
----------------------------

The replica of inverter 2 that sets vtrip had its bypass inputs tied off, and its power-down pull-up sat in
trip_reference, a parent that the drawn column cannot hold. Its sp then lay between the off starving pfet and the off
switch pfet. We ran the two-start powerdown bench (below) on that wiring with ``signoff sim signoff/havenslope.toml
powerdown --samples 0`` at fast_hot and slow_cold. At fast_hot leakage pulled sp to vdd within the run and no node was
apart, but at slow_cold sp ended at 1.461 V from the vss start and at 1.400 V from the vdd start (nodes_apart = 1).
Only leakage acts on sp, and at slow_cold it is too small to bring sp to one level from both starts within 20 us.

Fix: the pull-up is a device of second_stage (out to vdd, gate on pd_n), and the replica wires pd_n to bias_en and pd
to vss. Its bypass pfet now holds sp at vdd, the pull-up holds vtrip, and sn follows vtrip through the switch nfet.
The nfet bypass stays off, because with the input on the output it would conduct from vdd to vss. Inverter 2 in the
comparator gets the same pull-up on o3, which its switch already drives high in power-down. The delay bench at tt
moved by 0.04 to 0.06 ns (31.04 to 35.92 ns before, 31.08 to 35.98 ns after) and levels at tt read the same codes
(1, 251, 65, 193, 129) before and after (``signoff sim ... --corner tt --samples 0`` on both trees). After the fix
nodes_apart is 0 at every corner we ran (table below).

Power-down from two starts
--------------------------

The powerdown bench runs two copies of the column on one sequencer, with the same column and ramp sources. Every node
of one copy starts at vss and every node of the other at vdd (``.ic`` without ``uic``, so the operating point also
puts the extracted core's unnamed resistor nodes at their rail). After 20 us we compare every node of the two copies.
The node list comes from the netlist that ran, so a node added later is compared without any edit, and a node that did
not start at its rail stops the bench. ``scripts/powerdown_starts.py`` writes the ``.ic`` lines from the circuits, and
a unit test fails when they are out of date.

- The inner nodes of series stacks in the latch and the kit's cells are left out, because they may sit between two
  off devices as in any CMOS gate. The latch has eight of them; the kit's buffer has none.
- The latch's slave keeps its last decision through power-down, so s, s_n and cmp end at opposite rails from the two
  starts. They count only if one of them ends more than 10 mV from a rail.
- The closest pair is the preamp's tail, which the pair holds only in subthreshold: 3.9 mV apart at tt, 5.0 mV at
  slow_cold and 3.7 mV at sf_cold_low, both still rising by 1.2 to 1.5 mV per us at the end of the run.

Each supply's current is integrated on a bench capacitor and the table is kept at 1 us steps, so the windows are
exact while the saved data stays small. The bench reports the larger of the two starts' settled currents. It took
about 2 min of CPU time a corner on this machine, against 1 min 44 s to 1 min 48 s for the single-start bench of
40 us at fast_hot. The maximum step is 5 ns, because the clock's breakpoints set most of the steps anyway. Against a
1 ns step it gave the same figures to five digits at tt, slow_cold and fast_hot and saved 7 to 13%, and KLU saved
nothing.

.. list-table::
   :header-rows: 1

   * - corner
     - current, vss start / vdd start (uA)
     - nodes compared, apart
     - worst clamp
     - CPU time
   * - tt
     - 0.00061 / 0.00060
     - 85, 0
     - 0.02 mV
     - 1 min 55 s
   * - slow_cold
     - 0.00013 / 0.00012
     - 85, 0
     - 0.002 mV
     - 2 min 12 s
   * - fast_hot
     - 0.111 / 0.108
     - 85, 0
     - 3.9 mV (plate_ramp)
     - 2 min 5 s
   * - ff_hot_low_highrc
     - 0.091 / 0.088
     - 85, 0
     - 4.8 mV
     - 2 min 7 s
   * - fs_hot_low
     - 0.188 / 0.184
     - 85, 0
     - 11.6 mV (plate_ramp)
     - 2 min 24 s
   * - sf_cold_low
     - 0.00013 / 0.00013
     - 85, 0
     - 0.002 mV
     - 2 min 23 s

The vss start settles to a current 2% above the vdd start's at fast_hot, which the row takes. At fs_hot_low the plate
auto-zero pfet holds plate_ramp 11.6 mV below vdd against the lvt plate switch's leakage into the ramp at 20 mV, the
same from both starts. The nodes_apart row runs at slow_cold, fast_hot and ff_hot_low_highrc.

Offset samples at tt and fast_hot
---------------------------------

CI runs the offset bench's 30 mismatch samples at slow_cold only. ``make offset-samples`` of 2026-12-25 ran the same 30
samples at tt and at fast_hot, with the preamp extracted. Every residual lies within 3 mV:

.. list-table::
   :header-rows: 1

   * - corner
     - residual at 20 mV
     - at mid-scale
     - at VDD - 20 mV
     - before auto-zero
   * - tt
     - 0.08 to 1.45 mV
     - -0.23 to 0.32 mV
     - -1.38 to 0.01 mV
     - -24.1 to 24.9 mV
   * - fast_hot
     - 0.16 to 1.57 mV
     - -0.29 to 0.28 mV
     - -1.71 to -0.20 mV
     - -23.5 to 26.1 mV

The nominal residual at VDD - 20 mV was 2.6 mV at tt and 2.0 mV at fast_hot with the first cut's sizes. The residuals
now fall by about 2 mV from 20 mV to VDD - 20 mV at every corner, a slope whose cause we have not isolated. It is
0.4 LSB over the whole range.

Model crossing between input samples
------------------------------------

The model reads vin and ramp only when one of them changes, and takes them as straight lines between samples, so that
the crossing time can be interpolated. Where the ramp starts, the last sample could be many clocks old, because a flat
input sends no event, and the first ramp step then placed the crossing early and moved the 0 to 1 transition. Every
clock edge is now a sample as well, since the ramp's corners lie on clock edges. A second miss came from a 20 ns ramp
step in the model's testbench, whose falling-edge samples saw a stale staircase value and read codes one high within
0.02 LSB of a transition. The ramp step must divide 10 ns, and the testbench refuses any other.

Model code after a reset held from power-up
-------------------------------------------

The model drives its code unknown after a conversion that latched an unknown decision, and cleared that mark only on
a falling edge of rst_n. A reset held low from time zero has no falling edge, so the logic bench read an unknown code,
valid and ready during reset (two failures). The mark is now cleared on clock edges in reset too, like the sequencer's
registers, and the logic bench reads 0 failures.

Model fault that the codes did not show
---------------------------------------

The model fault must move a model figure. Inverter 2's starving nfet typed 0.8 instead of 8 raised the delay only from
35.8 to 45.4 ns at tt and 1.4 V, every code centre still read k + 1 and model_codes held, so it was not caught.
Inverter 1's wire load typed 3p instead of 3f slowed the auto-zero and moved the offsets by 3 to 4 mV, and at the top
level o3 did not fall within the delay deck's 800 ns, so the bench stopped without a number. The delay deck now runs
2 us past the crossing, and the planted fault is the same typo on inverter 2's output load, outside the loop: 557 ns
of delay at tt, and model.max_error_lsb of 25.5 LSB at tt and 26.9 LSB at slow_cold. With that much delay 0 V already
reads code 18, so the transitions of codes 1 to 18 lie below the input range and the linearity search stopped with an
error. A transition beyond the range is now placed at its end (a code of zero width), so the bench prints its figures
and model_codes fails with a number.

Icarus traps met in the model
-----------------------------

- A ``case`` on a string compiles in Icarus 13 but fails at run time, so the parameter reader uses an if/else chain.
- A function with queue arguments crashes vvp, so the offset and delay tables are fixed arrays of 64 points.
- A queue literal that holds a localparam aborts elaboration, so the logic bench fills its queue from an array.
- ``table`` is a keyword (user-defined primitives) and cannot name an argument.

Clock gate and reset in the flow
--------------------------------

OpenSTA infers no clock-gating check at the AND gate that drives latch_clk, because its output leaves the macro, and
an explicit data check from the gate's clock pin picked the wrong edges (-11 ns against the rising edge before the
launch). We rely instead on the gate latch, which is shut while clk is high, its own D check and latch_clk's output
delay, and the SDC says so. rst_n without an input delay left check_setup with an unconstrained input, so it has a zero
input delay beside its max delay and its hold false path. No hold or removal check from rst_n is timed, which is true
because only bias_en and bias_en_n change on the first edge after release.

Gate netlist run time and junctions
-----------------------------------

The routed sequencer's transistor run took twice as long as expected, because this ngspice build uses its sparse
solver unless a deck sets ``.options klu``. A 600 ns probe took 264 s of analysis without KLU and 110 s with it, and
the gate deck now sets it. The run still cannot be shorter than 6.7 us (128 wake-up clocks, then 198 steps to the
capture of a mid-scale code), which took 24 to 33 minutes at tt, so the power bench is the longest bench in CI. A
looser reltol (2e-3) and trtol (14) saved only 6 % and moved the current by 1.7 %, so they are not used. The kit's
cell SPICE has no junction areas. Adding them from each width (0.29 um of contacted diffusion a side) raised the
current by 14 %, and it reads a little high because diffusion that two devices share is counted twice.

Margin of the model's code error
--------------------------------

model.max_error_lsb reads 255/256 LSB at five of the six corners. Every code centre there reads k + 1, because the
comparator decides 1.6 to 2.3 clocks after the crossing, while code 255 saturates at 255, so its error lies a whole
LSB from the mean. The limit of 1 LSB is met by 1/256 LSB. A level-dependent delay of about 4 ns more at
ff_hot_low_highrc or fs_hot_low would move part of the range to k + 2 and fail the row. We keep the sequencer's
latency as it is, because the transistor rows (levels, convert, wakeup) hold with it at every corner, and a change
of latency would move the common offset of every bench. The note below keeps the latency and moves the latch's sample to the
falling edge instead.

Demo in a fresh clone
---------------------

``make demo`` in a fresh clone stopped because signoff found no ``build/gds/preamp.gds``, and the demo's awk then
failed on the missing post.log. With HOME unset, Magic crashed during the extraction. The demo and every target that
runs signoff now draw the preamp first, the demo prints signoff's log when a run leaves no post.log, and the Makefile
gives HOME a folder under build when it is unset or empty. In fresh clones of this branch, ``env -u HOME make demo``
and ``HOME= make demo`` each read 65 and 193 for 64.0 and 192.0, and ``HOME= make demo VIN=0.5`` read 84 twice for
83.7.

Clock gates folded by synthesis
-------------------------------

The first gated sequencer wrote the root clock gate and the gates below it as RTL latches and ANDs, with each lower
gate clocked from the root gate's output. Yosys merged every lower AND with the root one into an and3 on the clock
port, so the port drove three gates and a latch, and the clock tree's latency balancing put 17 clkbuf_2 on the raw
clock (``make flow``, first gated RTL). Those buffers switch in power-down as well. Synthesis now takes the kit's
sky130_fd_sc_hd__dlclkp_1 for each gate (the clock_gate module under ``SYNTHESIS``), and every simulation keeps the
latch and AND that the cell stands for, so the clock port drives one cell. The latch clock's gate stays an RTL latch
with its reset, because the reset test needs latch_clk known while clk is still unknown.

Latency balancing behind the root gate
--------------------------------------

With the step counter on the root gate's output and every other register one gate further down, the clock tree
synthesis balanced the two with 19 delay buffers behind the root gate, which switch on every edge of a conversion.
The step counter now has a gate of its own, enabled when the count changes, so every register sits one gate below
the root, and the flow's CTS_ARGS add ``-no_insertion_delay``. ``make flow`` then gave no delay buffers in the clock
tree and 12 clock buffers in all.

cmp in a gate's enable
----------------------

With found and result among the control registers, the enable of their gate depended on cmp, which arrives half a
period into the cycle. The gate's latch then borrowed 2.5 ns at ss_100C_1v40, and OpenSTA reported a setup slack of
exactly 0 ns, a figure that hides the real margin. The crossing capture now has its own gate, enabled while the ramp
runs before the crossing and on the edge that starts a conversion, so cmp meets flip-flops only. The flow's setup
slack at ss_100C_1v40 became 1.46 ns.

Escaped dots in the SPEF
------------------------

The flattened clock_gate module leaves nets such as capture_gate.clk, which the SPEF writes as ``capture_gate\.clk``
and the CDL bare. The power bench found nets of the SPEF that were not in the netlist and stopped. scripts/power.py
now drops the escape before a dot, and keeps the escaped brackets, which the CDL keeps too.

Power-down entry in one edge
----------------------------

The sequencer as it stood moved every switch to its power-down state on the edge that sampled pd, so plate_az and
the hold preset closed on the same edge on which plate_sig and the loop opened. The logic bench that enters
power-down at every step, with a pd of one clock and of six, counted 632 overlapping edges and 919 failures on it
(sequencer_tb, run while the bench was written). The entry now takes two edges. The first opens plate_sig and the loop and stops the latch clock, the second closes
plate_az and the hold presets whatever pd has done since, and closes the preset and opens the bias only if pd is
still high. Idle closes the preset one edge after plate_az and the hold presets. Both benches now count 0 overlaps
and 0 failures.

Logic current with gated clocks
-------------------------------

``signoff sim signoff/havenslope.toml power --corner tt`` of 2026-12-25 on the gated sequencer (346 cells, 1.16 pF of
net capacitance) gave these currents at 1.5 V, the routed netlist on transistors:

.. list-table::
   :header-rows: 1

   * - window
     - before gating
     - gated
   * - wake-up count
     - 54.0 uA
     - 33.4 uA
   * - auto-zero
     - not kept
     - 33.6 uA
   * - ramp, before a mid-scale crossing
     - not kept
     - 43.7 uA
   * - conversion average with the 15 control buffers
     - 60.6 uA
     - 42.6 uA
   * - power-down with clk running
     - not measured
     - 0.356 uA

Power-down meets its 1 uA because the clock port drives only the root gate. The conversion stays above the plan's
20 uA. Every clock of a conversion still moves the step counter, its clock tree of three clkbuf_2, the gates' own
clock pins and the decoding that reads the count, and in the ramp the crossing capture and latch_clk add about
10 uA. The ramp window ends two clocks after a mid-scale crossing, while the capture gate shuts at the crossing, so
the average reads high for any conversion that crosses before the last clock. The transistor run took 43 minutes,
above the plan's 35, because the netlist grew from 274 to 346 cells. We have not rerun the whole conversion of
``make logic-conversion`` on this netlist.

Comparator delay band
---------------------

A code centre reads its own code only when the comparator decides inside a band of one clock. With the latch on the
rising edge and a latency of 70 steps that band was (10, 30] ns from the ramp's crossing of the column, while the
delay bench read 24.9 to 45.3 ns from the plates' crossing over the corners and crossings. Every centre read k + 1 at
five corners, code 255 saturated, model.max_error_lsb sat at 255/256 LSB and ``make demo`` read 65 for code 64.

What a code sees is the delay from the sources' crossing, which adds the ramp's lag through its 1 kOhm source (1.0
to 1.8 ns) and the offset to the plates' figure. A scratch copy of the delay deck at mid-scale (not kept, ``signoff
sim`` at every corner) gave 28.6 ns at sf_cold_low, 29.0 ns at ss_cold_lowrc, 34.6 ns at tt, 43.9 ns at
ff_hot_low_highrc and 44.3 ns at fs_hot_low. The same deck showed where the time goes:

- o1 follows the ramp with no visible lag and passes its auto-zero level at the crossing.
- o2 sits 0.13 to 0.16 V above vss at the crossing, because inverter 1 pulled it down while the ramp approached, and
  must then climb to inverter 2's trip point. That trip is 0.61 V at sf_cold_low and 0.89 V at fs_hot_low, and the
  climb takes all but about 3 ns of the delay.
- inverter 2 adds 1.5 to 2.4 ns.

The band was placed before any circuit change. Of the bands that the latency and the two clock edges offer, (20, 40]
and (30, 50] ns lie nearest the window's middle of 36.5 ns. We chose (20, 40], because the window had to narrow
mostly by speeding the slow hot corners, which moves its middle down. The latch now samples on the falling edge, and
the latency stays at 70 steps. The own row delay_window holds the mid-scale delay from the sources
(delay.mid_delay_ns, to o3 at half the supply) within 25.5 to 34.5 ns, which is the band less 2 ns on each side and
less 3.5 ns on each side for the spread across level. The latch clock reaches the latch a few
tenths of a nanosecond after the clock edge, which the 2 ns guard covers together with the latch's setup.

The window then had to narrow from 15.7 ns to 9 ns, mostly by speeding the hot corners at 1.4 V. Each attempt below
is a run of the scratch mid-scale deck (delay from the sources, in ns), with azloop at ss_cold_lowrc where noted.

.. list-table::
   :header-rows: 1

   * - attempt
     - sf_cold_low, ss_cold_lowrc, tt, ff_hot_low_highrc, fs_hot_low
     - note
   * - first cut
     - 28.6, 29.0, 34.6, 43.9, 44.3
     - margin 63.1 degrees at ss_cold_lowrc
   * - inverter 1 switch 6/0.5 at 3 uA
     - 20.5, 19.7, 23.6, 27.1, 24.7
     - the shorter switch no longer matches the mirror's Vsg. With 4/0.5 and 6/0.5 at 1 and 1.5 uA o1 rested 95 to
       155 mV above the mirror diode, and at 1 uA fs_hot_low decided before the crossing
   * - inverter 1 switch 6/1 at 1.5 uA
     - 35.6, 35.8, 40.7, 50.8, 52.9
     - slower at every corner
   * - clamp on o2, a follower 1/0.5 from pbias
     - 28.7, 29.3, 31.3, 36.3, 37.7
     - margin 62.7 degrees at ss_cold_lowrc
   * - the same clamp and inverter 1 at 16/1 and 4 uA
     - 27.7, 28.7, 30.8, 36.2, 37.2
     - margin 58.0 degrees, o1 20 to 24 mV from the mirror diode
   * - the follower's gate on a pfet diode at 1/20 of pbias's current density
     - 26.3, 27.4, 26.6, 29.2, 30.7
     - the window's middle moves to 28.5 ns
   * - the same at 1/8 of pbias's density
     - 26.9, 27.6, 27.4, 30.5, 31.9
     - fast_hot (1.6 V) falls to 22.9 ns in the delay bench. Margin 62.6 degrees at ss_cold_lowrc and 76.9 at fs_hot_low, nominal
       residuals at slow_cold and fs_hot_low as before
   * - the same at 1/3 of pbias's density (chosen)
     - 27.6, 28.3, 28.4, 32.4, 33.5
     - fast_hot at 24.6 ns, margin 62.7 degrees at ss_cold_lowrc

The clamp holds o2 at pbias less a Vgs while the ramp approaches. pbias lies 0.02 V below inverter 2's trip at
sf_cold_low and 0.08 V above it at fs_hot_low, so o2 starts 0.43 V high at fs_hot_low and the clamp leaves the cold
corners as they were. A wider follower (4/0.5) or a shorter one (1/0.15) gained at most 0.2 ns at fs_hot_low, and
the wider one slowed the cold corners by 1 ns through its capacitance on o2.

A gate above pbias, from a pfet diode fed with 0.25 uA from nbias, starts o2 higher still and speeds every hot corner,
but the gap of about 9 ns between fast_hot at 1.6 V and fs_hot_low at 1.4 V stayed in every variant (9.6, 9.0 and
8.9 ns), and the row's window is 9 ns wide. We keep the diode at a third of pbias's density, which puts every level
of every corner run inside the band and misses delay_window only at fast_hot, where the row's 3.5 ns of room for the
spread exceeds fast_hot's own 2.8 ns.

With the clamp's gate on pbias and the falling-edge latch, the delay bench (``signoff sim`` at each corner, nominal)
gave:

.. list-table::
   :header-rows: 1

   * - corner
     - mid-scale, from the sources (ns)
     - five levels, from the sources (ns)
     - spread from the plates (ns)
     - within 25.5 to 34.5 ns
   * - tt
     - 31.2
     - 28.8 to 33.8
     - 5.4
     - met
   * - slow_cold
     - 33.6
     - 30.9 to 35.8
     - 5.3
     - met
   * - fast_hot
     - 28.1
     - 25.2 to 30.9
     - 5.9
     - met
   * - sf_cold_low
     - 28.7
     - 26.5 to 31.4
     - 5.4
     - met
   * - fs_hot_low
     - 37.7
     - 34.5 to 41.0
     - 6.9
     - missed
   * - ff_hot_low_highrc
     - 36.3
     - 33.7 to 38.5
     - 5.2
     - missed
   * - ss_cold_lowrc
     - 29.3
     - 25.4 to 32.4
     - 7.4
     - met
   * - ff_hot_low_lowrc
     - 32.0
     - 29.0 to 35.2
     - 6.4
     - met
   * - fast_hot_dvdd_low
     - 28.1
     - 25.2 to 30.9
     - 5.9
     - met
   * - slow_cold_dvdd_low
     - 34.4
     - 31.0 to 35.9
     - 5.3
     - met

The same circuit gave these figures in nominal ``signoff sim`` runs of 2026-12-25 (levels, azloop and model at each
corner named, the model at 1.4 V):

.. list-table::
   :header-rows: 1

   * - corner
     - levels error, offset (LSB)
     - loop margin (deg)
     - model error, offset, INL (LSB)
   * - tt
     - 0.0004, +0.0001
     - 71.9
     - 0, 0, 0.012
   * - slow_cold
     - 0.0006, -0.0001
     - 66.1
     - 0, 0, 0.027
   * - fast_hot
     - 0.0007, +0.0000
     - 71.4
     - 0, 0, 0.014
   * - sf_cold_low
     - 0.0006, -0.0001
     - 74.4
     - 0, 0, 0.015
   * - fs_hot_low
     - 0.80, +0.20
     - 76.9
     - 0.859, +0.141, 0.011
   * - ss_cold_lowrc
     - not run
     - 62.7
     - not run

azloop at the other crossings read 75.7 (ff_hot_low_highrc), 74.0 (ff_hot_low_lowrc), 70.9 (fast_hot_dvdd_low) and
64.7 degrees (slow_cold_dvdd_low). The powerdown bench at fast_hot read 0.113 uA, and ``make demo`` read 64 and 192.
At fs_hot_low the lowest levels decided 39 to 41 ns after the crossing, so codes 0 to 35 read one code high and level 1
(the centre of code 0) read 1. In the scratch deck that clamp raised the comparator's supply current at tt from 31.8
to 34.8 uA while the ramp lies below the column, which adds about 1.2 uA to a mid-scale conversion's average.

With the gate on the diode at a third of pbias's density, nominal ``signoff sim`` runs of 2026-12-25 gave the figures
below (levels at fs_hot_low and fast_hot only, the model at 1.4 V):

.. list-table::
   :header-rows: 1

   * - corner
     - mid-scale, from the sources (ns)
     - five levels, from the sources (ns)
     - loop margin (deg)
     - levels error, offset (LSB)
     - model error, offset (LSB)
   * - tt
     - 28.4
     - 26.1 to 31.1
     - 71.9
     - not run
     - 0, 0
   * - slow_cold
     - 32.2
     - 29.4 to 34.5
     - 66.1
     - not run
     - 0, 0
   * - fast_hot
     - 24.6
     - 21.9 to 27.4
     - 71.4
     - 0.0007, +0.0000
     - 0, 0
   * - sf_cold_low
     - 27.6
     - 25.4 to 30.4
     - 74.4
     - not run
     - 0, 0
   * - fs_hot_low
     - 33.5
     - 30.1 to 36.8
     - 76.9
     - 0.0006, -0.0001
     - 0, 0
   * - ff_hot_low_highrc
     - 32.4
     - 29.7 to 34.8
     - 75.7
     - not run
     - not run
   * - ss_cold_lowrc
     - 28.3
     - 24.4 to 31.5
     - 62.7
     - not run
     - not run
   * - ff_hot_low_lowrc
     - 27.9
     - 25.1 to 31.4
     - 74.0
     - not run
     - not run
   * - fast_hot_dvdd_low
     - 24.6
     - 21.9 to 27.4
     - not run
     - not run
     - not run
   * - slow_cold_dvdd_low
     - 32.9
     - 29.5 to 34.6
     - not run
     - not run
     - not run

The powerdown bench at fast_hot read 0.113 uA, ``make demo`` read 64 and 192, and the loop's margin at
fast_hot_dvdd_low and slow_cold_dvdd_low was not rerun. The diode adds 0.25 uA, and the supply current with this gate
was not measured. The power bench was not run.

delay_window stays on signoff/pending with its best figure, 24.6 ns at fast_hot against 25.5 ns, where the lowest
level decides 21.9 ns after the crossing, 0.1 ns inside the band's 2 ns guard. fast_hot_dvdd_low reads the same,
and every other corner and crossing meets the row. What is left is the 9 ns between fast_hot at 1.6 V and fs_hot_low at 1.4 V, most of it inverter 2's trip
point, which o2 must reach.

Offset bench run time
---------------------

One offset sample took 87 s of CPU at slow_cold, almost all of it in time steps of 0.06 to 1 ns, although the slow
ramps move the column by 0.02 mV in 20 ns. The comparator harness holds the latch clock low with a pulse source of
zero amplitude, and ngspice still sets a breakpoint at each of its four corners every clock, so every 20 ns the step
restarts from a fraction of a nanosecond. The stopped clock now has a period of 1 s. With steps of up to 5 ns the
same sample takes 22 s and its residuals stay within 0.02 mV of a run with 2 ns steps (0.764, 0.021 and -0.713 mV
against 0.764, 0.030 and -0.700 mV, ``signoff sim`` at slow_cold without mismatch); 20 ns steps moved the mid-scale
residual by 0.05 mV and were not taken. The residual window is now +/-5 mV, still wider than the 3 mV limit, so a
sample that can pass always crosses inside it. The model bench's offset deck shares the harness and gained the same.

Overlap count after a short reset
---------------------------------

With the falling-edge latch in the model, the logic bench counted one overlap in idle: plate_az closing as
plate_sig opened. It came from one of the random resets, which fell 5 ns after a rising edge and rose again before the
next one. The overlap count compares the switches at each rising edge with those at the edge before and leaves out
edges in reset, so a reset with no rising edge inside it left the ramp's switches as the state before, and the reset's
own move (every control at once, as an asynchronous reset does) was counted at the next edge. The count now takes the
state that a falling rst_n leaves as the one before the next edge. The random resets' times follow the seed's draws,
and the bench draws more of them to avoid ties once the latch's sampling instant moved, which is why this reset
appeared only then.

Power bench run time
--------------------

The clock-gated sequencer has 343 cells against 274 and 1.16 pF of net capacitance against 0.79 pF, and its 6.7 us
transistor run took 43 minutes at tt, over the 35 that the plan allows this one run. A reltol of 3e-3 in place of the
default 1e-3 took 31% off a 1.3 us run of the same deck (255 s against 367 s, 3264 time points against 5575) and moved
the wake-up window's average by 0.7% (33.33 uA against 33.09 uA), and method=gear was slower than both. In the next
CI run the 3e-3 deck raised ready at 2332 ns, 16 clocks early, so the power bench failed its edge check. The same
netlist at the default reltol raised it at 2652 ns, on time, in a 2.75 us copy of that deck (the earlier 346-cell
netlist at 3e-3 was also on time), so the looser tolerance let this netlist count wrong. The decks are back at the default reltol, the run is over its 35 minutes, and
the bench's limit is 70 minutes so that a loaded machine does not time it out. Fewer cells and less switching in the
sequencer are what would shorten it.

The review of the margins work (DR13) located the early ready; its run was not repeated here. The same 6.7 us deck at
reltol 3e-3, with the step bits and both step clock leaves brought out as ports, raised ready on time (2652 ns) and
then jumped from step 14 to step 31 in auto-zero. At that edge ngspice stepped 0.3 to 0.6 ns across a clock edge of
about 0.1 ns, the leaf clock rang to 1.63 V on a 1.5 V supply, and step[4] moved 2.7 ns after its clock, where the
cell's real clock-to-Q is at least 456 ps and the two leaves differ by 8 ps. OpenSTA gives 0.99 to 1.30 ns of hold
slack from step[3:0] to step[4] at ff_n40C_1v65, so the flop's transfer was smeared by the time step and not raced.
The decks keep the default tolerance, and the bench checks every control edge at its clock, which is what catches
such a miscount.

The run is now shorter without a looser tolerance. The capture's clock gate opens on every ramp edge until the
crossing, so the conversion whose crossing comes last draws the most, and the windows can all end before any
crossing. The windows run takes a full-scale column, whose cmp stays low to the end (the bench checks that it does), and stops one
clock after the ramp window, which now spans edges 72 to 103 after start (it ended two clocks after a mid-scale
crossing before). With its control edges checked at their clocks up to there, the deck ends at 4.78 us in place of
6.7 us.

Latch state in power-down
-------------------------

The first CI run after the merge read nodes_apart = 2 at slow_cold and fast_hot: the latch's m and m_n ended at
opposite rails from the two starts. latch_clk stops low in power-down, and with the latch now sampling on the falling
edge its master loop is closed while the clock is low, so it keeps whatever it held, and the slave follows it. Both
nodes are driven by the master's own loop to a rail, as the slave's were with the rising-edge latch, so nothing
floats. The node count now takes the master loop's nodes, like the slave's, as held state that may end at either
rail but not between them. The same run folders then read nodes_apart = 0 at both corners.

Crossings after the margins work
--------------------------------

``make crossings JOBS=4`` of 2026-12-25 on commit c17930d ran each block's shortest bench at the extra crossings, the
preamp extracted, without mismatch. Residuals are nominal, taken against the sources. The make target exits 1 because
delay_window misses at fast_hot_dvdd_low, as it does at fast_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - levels error, offset (LSB)
     - loop margin (deg)
     - mid-scale delay, spread (ns)
     - residual 20 mV / mid / top (mV)
     - wake-up
     - power-down current, nodes apart
   * - ff, 85 C, 1.4 V, high res and cap
     - 0.0006, -0.0001
     - 75.7
     - 32.4, 5.4
     - 0.83 / 0.04 / -0.62
     - 2.57 us, shift 0
     - 0.093 uA, 0
   * - ss, 0 C, 1.4 V, low res and cap
     - 0.0006, -0.0001
     - 62.7
     - 28.4, 7.4
     - 0.88 / -0.01 / -1.15
     - 2.57 us, shift 0
     - 0.0001 uA, 0
   * - ff, 85 C, 1.4 V, low res and cap
     - 0.0006, -0.0001
     - 74.0
     - 28.0, 6.5
     - 0.96 / 0.04 / -0.74
     - 2.57 us, shift 0
     - 0.094 uA, 0
   * - fast_hot, dvdd 1.55 V
     - 0.0007, +0.0000
     - 70.9
     - 24.7, 5.8
     - 0.91 / -0.03 / -0.87
     - 2.57 us, shift 0
     - 0.178 uA, 0
   * - slow_cold, dvdd 1.35 V
     - 0.0006, -0.0001
     - 64.7
     - 33.0, 5.5
     - 0.77 / 0.03 / -0.71
     - 2.57 us, shift 0
     - 0.0001 uA, 0

Every level reads its own code at every crossing, and no row other than delay_window misses. The loop's least margin
is 62.7 degrees at ss_cold_lowrc, against the plan's aim of 55.

``make crossings JOBS=3`` of 2026-12-26 on commit b887936, after the logic timing work, read the same figures to the
digits of this table at every crossing, and took 30 minutes of wall time on a shared machine.

CI time in a subshell
---------------------

The clean-clone CI run on commit 8bfa85f printed "wall 59.2 min, CPU 0.0 min". ``.ci/run`` piped ``times`` into awk,
and a pipeline runs its commands in subshells, whose children's CPU time starts at zero. ``times`` now writes to a
file in the script's own shell before awk reads it; a small bash run of the new lines around a Python child printed
its CPU time. The CI run of commit b887936 was the first whole run since, and printed 245.8 CPU minutes for
73.2 minutes of wall time on 8 cores. That is over the plan's aim of 150 CPU minutes, so a two-core machine would not
finish inside CI's 120 minutes. It stands on the pending list as ci_cpu_time until the benches are cut.

Logic current by group
----------------------

Before cutting the logic current we broke it down on the routed netlist of commit 2e9194c. ``make logic-power``
runs the routed gate netlist in Icarus with the kit's functional cell models through the power bench's stimulus,
dumps the activity of each window, and has OpenSTA's report_power sum it per instance at the kit's only typical
Liberty (tt, 25 C, 1.8 V), which ``scripts/logic_power.py`` then groups by instance and cell. The functional models
carry no gate delay, so glitches are missing, and the 1.8 V library reads high: scaled by (1.5/1.8)^2 its totals
were 1.21 to 1.33 times the power bench's transistor currents. The table is for proportions (uW at 1.8 V):

.. list-table::
   :header-rows: 1

   * - group
     - wake-up count
     - auto-zero
     - ramp before the crossing
     - mid-scale conversion
   * - root clock gate
     - 2.8
     - 2.8
     - 2.8
     - 2.8
   * - register clock gates
     - 5.3
     - 5.3
     - 7.0
     - 6.1
   * - clock buffers and dummy loads from CTS
     - 30.9
     - 30.9
     - 41.2
     - 35.6
   * - latch clock gate
     - 2.0
     - 2.0
     - 3.9
     - 3.5
   * - step counter
     - 24.2
     - 24.2
     - 24.3
     - 24.2
   * - crossing capture
     - 0
     - 0
     - 18.1
     - 7.3
   * - control registers
     - 0
     - 0
     - 0
     - 1.5
   * - next-state logic
     - 20.9
     - 21.6
     - 21.6
     - 21.9
   * - I/O and hold buffers
     - 0
     - 0
     - 4.1
     - 3.4
   * - total
     - 86.1
     - 86.8
     - 122.9
     - 106.3

A third of every window went to the clock tree that CTS built below the gates: three buffers on each gated clock
net, five to nine sinks each, and a clkbuf_16 dummy load on the root clock to balance a tree that has no registers
of its own. The step counter's nine flops took every edge although its upper five bits change on one edge in sixteen
or fewer. In the ramp, found and the eight result bits were clocked on every edge until the crossing while their
outputs change once. Of the next-state logic, about 5 uW was the step's incrementer, 3.3 uW the change detection
step_d != step, 3.4 uW the phase decoding and 1.6 uW the saturation of next_step, which the capture recomputed on
every edge.

Cutting the logic current
-------------------------

Four changes, each aimed at a row of the breakdown:

- CTS builds a tree for control_clk alone (27 sinks), with no dummy loads. Each other gate drives its few registers
  directly.
- The step counter takes its clock through two gates, every counting edge for its low four bits and every sixteenth
  for its high five.
- The crossing capture keeps found on the ramp's edges, and a third gate stores the step of the crossing once, on
  the edge after found rises. The code's saturation reads that stored step at RAMP_END, so it no longer follows the
  count.
- The phases, the acceptance of start and the capture window are decoded from the step register (the step before
  each edge) instead of from its incrementer.

A first flow run with the RTL changes alone kept the stock clock tree and read 34.9 uA (Liberty, scaled to 1.5 V)
over the conversion, against 49.2 uA for the same estimate of the old netlist. Limiting CTS to control_clk took it to
28.4 uA, and adding -dont_use_dummy_load alone, with the full tree, only to 34.5 uA. The input window's timing and the
root gate's fix for a reset released with pd high (both below) followed. The final netlist has 337 cells, and ``make logic-power`` on it
reads 30.4 uA over the mid-scale conversion (26.0 uA in the wake-up count, 26.3 uA in auto-zero and 30.5 uA in the
ramp before the crossing). Of its 65.7 uW at 1.8 V, the step counter takes 17.7 uW, the next-state logic 17.4 uW,
the root gate 10.5 uW (now driving its seven sinks without buffers), the register gates 10.5 uW, the latch clock
3.0 uW, the output buffers 3.3 uW and the control tree's CTS buffers 0.5 uW. The conversion's transistor figure,
from the power bench, is in the datasheet.

The flow still closes at both corners. At ss_100C_1v40 the reported setup slack is 0 ns because the latch clock's
gate latch, which is transparent while clk is low, borrows 1.40 ns of that phase when pd arrives at the end of the
input window; the path from its output to latch_clk then keeps 3.43 ns. Every flop and clock gate keeps at least
2.21 ns (step_high_gate, from start). Hold at ff_n40C_1v65 is 0.14 ns (``make flow`` and ``make interface-timing``
on the final netlist).

Reset in any phase
------------------

An asynchronous reset used to load the power-down switch state into every control register at once, so in the ramp
plate_az closed as plate_sig opened, and hold_pre closed as the loop opened. In an array every column that resets
would tie the shared ramp to vaz for the control buffers' skew. A reset must give known outputs even with the clock
unknown, so the closing switches cannot wait for a clock edge while rst_n is low. They open instead: rst_n now loads
bias_en, plate_az, plate_sig, hold_pre and the loop open, the preset and hold_ref_az closed (nothing else drives the
gates or hold_ref), and entry set, so the first edge after release runs the second edge of power-down entry. It
closes plate_az and the hold presets, sets bias_en to !pd and closes the preset if pd is high. With pd low that edge
gives the idle controls and raises bias_en, as the old reset's first edge did, so ready still rises 128 clocks after
the first edge that samples pd low. While rst_n is low the plates and hold float with the bias off, which draws no
current, and the gates stay on vpre.

The first version of this failed in the powerdown bench at fast_hot (``signoff sim signoff/havenslope.toml
powerdown --corner slow_cold,fast_hot``): the low start's current was still falling at 12 us (0.081 uA against
0.071 uA at 20 us), because plate_az and hold_pre never closed. pd is high from reset in that bench, and the root
clock gate opened only for !pd or bias_en, so the edge that completes the entry never came. The root gate now also
opens while entry is set. The logic bench had not caught it, because every reset there was released with pd low.

Both logic benches (the sequencer's own testbench and the one around the model) now reset in every phase: after
each of the 328 edges of a conversion and after 1 to 130 clocks of wake-up, released with pd low; and in idle, the
preset, auto-zero, the plates on the column and the ramp, one, two and six edges into power-down entry and with pd
low again after one, released with pd high and with pd low. Each reset is held for one clock and for six, then a
conversion or a wake-up is checked as after power-up.
The fall of rst_n and the first edge after its release are counted apart from the clock edges, as reset_overlaps,
which make test-logic and the own row logic_reset_overlaps hold at 0. A small testbench, tests/logic/overlap_test.sv,
drives the controls by hand through overlaps with known counts (a reset that closes a switch onto another, the first
edge after release, a reset within a nanosecond after an edge, a reset between two edges, an unknown control) and
checks both counts. ``make test`` on the final tree read reset_overlaps = 0, overlaps = 0 and failures = 0 in both
benches and in the four delay-band cases.

Input window
------------

The SDC timed pd and start arriving 0 to 4 ns after clk's rising edge, while every bench drove them 14 ns after an
edge and released rst_n 14 ns after edge 1, outside what was timed. We chose the window from the routed netlist.
OpenSTA at ss_100C_1v40 on the netlist of commit 2e9194c, with the maximum input delay of pd and start raised step by
step, gave these worst setup slacks from the two inputs at a flop or a clock gate. The latch clock's gate latch is
left out, because from about 5 ns on it borrows from its transparent phase and reads 0:

.. list-table::
   :header-rows: 1

   * - latest arrival
     - 4 ns
     - 8 ns
     - 10 ns
     - 12 ns
     - 14 ns
   * - old netlist
     - 4.81 ns
     - 0.81 ns
     - -1.19 ns
     - -3.19 ns
     - -5.19 ns
   * - netlist after the power cut, before the window
     - 6.27 ns
     - 2.27 ns
     - 0.27 ns
     - -1.73 ns
     - -3.73 ns

The last arrival that a 20 ns clock at this corner allows is about 10 ns, of which the hold buffers on pd and start
take 3.5 ns, since an arrival as early as the edge itself must still meet hold. We set the window to 0 to 8 ns, which
leaves an integrator room for a high-fanout tree across an array and keeps 2.21 ns of setup slack at the worst flop or
clock gate of the final netlist. rst_n is released in the same window, and its recovery is now timed from 8 ns
(11.49 ns of slack at the root gate's enable, 12.35 ns at the flops). latch_clk's output delay fell from a fifth to a
tenth of a period. That output delay only bounds the path from the latch clock's gate latch, which borrows 1.40 ns
of its transparent phase when pd comes at 8 ns. What must hold is that
the gate latch settles before clk rises at the AND that makes latch_clk, more than 3 ns later at that corner.

Every bench now drives pd, start and the release of rst_n 8 ns after a rising edge: the column decks through the
parameter input_delay in benches/include/stimulus.spice, the power bench's decks through their own copy, which a
test holds equal, and the Icarus benches through one constant in tests/logic/input_window.svh. rst_n is released
8 ns after edge 1, so edge 2 is still the first edge after release.

Whole conversion after the reset change
---------------------------------------

The first ``make logic-conversion`` on the final netlist stopped at once: signoff/extra/logic_conversion.toml gave
its bench no cells, and the power deck now loads latch_clk's buffer with the comparator's latch. The bench now lists
the latch. The second ran its 9.3 us (35 minutes) and then failed its edge check: plate_az first rose at 52.2 ns,
not at edge 462. The reset now opens plate_az and the first edge after release closes it, so the conversion's own
close is the second rise; its waveform shows the rises at 53 ns and 9253 ns. The check now counts the earlier
crossing, and a test holds the deck's measure at rise=2. The windows run has no such edge in its list.

Duty cycle and the latch clock
------------------------------

The band of 20 to 40 ns assumed that the latch samples at clk's fall. The power bench now measures the delay from
clk's fall at the pin to the fall at the latch's clock pin, behind latch_clk's kit buffer loaded by the latch and
5 fF, on the routed netlist: 1.02 ns at tt, 1.74 ns at slow_cold, 0.71 ns at fast_hot, 1.22 ns at fs_hot_low and
1.48 ns at sf_cold_low (corner power run). That is more than the "few tenths of a nanosecond" that had been written.
It moves the band later by d, and a duty cycle D moves it by 20 ns (D - 0.5). With the delay bench's levels at the
CI corners, fast_hot's top level (21.9 ns) keeps only 1.2 ns above the band's low end at a 50% clock, so 2 ns of
guard at both ends needs clk high for 38.2 to 46.1% of the period, set by fast_hot at the top and fs_hot_low
(36.9 ns at the lowest level) at the bottom. The datasheet gives 39 to 46%. A later falling edge inside the
sequencer, or a faster comparator at the hot corners, would let a 50% clock keep the guard; neither was tried here.

Drawing the leaves
------------------

Each leaf is one klayout.db script under layout/ on the primitives of layout/devices.py, and each has its own
configuration with one row on the leaf alone. Every limit was set from the schematic before the drawing and is
unchanged. The figures below are from ``signoff run signoff/CELL.toml -j 2`` of 2026-12-26 on the leaf's own branch,
extracted at tt / slow_cold / fast_hot.

.. list-table::
   :header-rows: 1

   * - leaf
     - row, limit
     - schematic
     - extracted
     - area (um2)
   * - az_switches
     - hold_step_difference, within 0.4 mV
     - 0.0000 / +0.0001 / -0.0001 mV
     - 0.0000 / 0.0000 / -0.0002 mV
     - 3290.9 (86.42 x 38.08)
   * - bias
     - tap_settling, at most 2.2 us
     - 1.709 / 2.079 / 1.434 us
     - 1.775 / 2.159 / 1.493 us
     - 8261 (96.4 x 85.7)
   * - gain_stage
     - trip_to_diode, at most 20 mV
     - 12.68 / 10.26 / 20.21 mV
     - 1.27 / 18.92 / 8.01 mV
     - 645 (28.07 x 22.98)
   * - second_stage
     - stage_gain, at least 5
     - 20.9 / 32.5 / 10.3
     - 20.4 / 32.1 / 10.2
     - 418
   * - latch
     - latch_resolve, at most 10 ns
     - 0.348 / 0.603 / 0.235 ns
     - 0.579 / 1.274 / 0.427 ns
     - 171 (17.03 x 10.05)

With the preamp's 5307.6 um2 the six leaves take 18,094 um2. The failures met while drawing:

- az_switches: gaps in psdm between the switches (psdm.1), filled; overlapping vtrip stubs broke via.2, so they share
  one via1. The first extraction was one-sided (+0.031, +0.026 and +0.037 mV), because o2 reached the loop switch on
  a shorter wire than vtrip reached the hold_ref switch. o2's wire now runs as far as vtrip's.
- bias: the capm of the decoupling units came too close to the bias_en trunk on met3, which moved to met1; a met2
  tab broke capm.11, fixed by a 1.85 um gap between rows; the diode bus broke via.2 and met1.2 until its row moved
  by 0.57 um, and nbias's clamp moved 0.4 um for met1.2. The extraction settles about 4% later than the schematic,
  mostly from met4 over the capm (about 265 fF).
- gain_stage: the schematic already misses at fast_hot by 0.21 mV, mostly the 17 mV that XM1 drops at 3 uA. The
  finger widths moved the trip by 9 to 14 mV through the narrow-width shift, so the split was chosen by simulation:
  XM2 as two 3 um fingers and the switch as two 6 um fingers keep the row at every corner both against the bench's
  single-device diodes and against the diodes as the preamp and bias draw them (four 8 um and four 4 um fingers).
  Two via1 on the in bus sat 0.1 um apart (via.2), so close stubs share one via.
- second_stage: in ran beside out's wires (0.56 fF), which inverter 2's gain multiplies. The pfet switch moved to the
  end of its row with out on its inner strip and its gate contact outward (0.19 fF). The out wires of XM7 and XM4
  came 0.125 um apart (met1.2), so XM7's strips were swapped.
- latch: the schematic as first written failed its own row. At fast_hot the master's minimum input devices tripped
  6 mV from the input inverter, so a 5 mV input never flipped it, and the master's input devices now copy the input
  inverter's. At slow_cold the master's input was too weak to push m past the loop's trip within half a clock, so the
  input inverter and the master's input stage were doubled (pfet 4 um, lvt nfet 0.84 um). The first extraction
  flipped an unresolved m at fast_hot, because the master's input nfet turned off before clk_n turned its pfets off.
  The clock inverter's pfet is now 1.68 um, so clk_n rises earlier. The latch's input now loads o3 with 6.9 fF at a
  rail and 11.6 fF at its trip, against 3.0 and 4.1 fF before.

Comparator delay on drawn leaves
--------------------------------

The plan expected the drawn leaves to slow every corner alike. With gain_stage and second_stage extracted, the latch
from its first schematic and the wires between leaves in circuits/comparator.spice, the delay bench (nominal ``signoff sim`` runs of 2026-12-26) read
31.5, 35.6 and 27.7 ns at tt, slow_cold and fast_hot and 37.2 ns at fs_hot_low, about 3 ns longer than the schematic
at every corner, so delay_window missed at slow_cold and fs_hot_low instead of fast_hot. Extracting one stage at a
time put 2.9 ns on gain_stage and 1.6 ns on second_stage at tt, most of it the climb of o2, which now carries the
drawn wiring of both stages (6.7 fF) beside the 3 fF between them.

Inverter 2's pfet switch carries the climb's end point, because its size sets inverter 2's trip, and its gate is
most of o2's load. We tried three sizes with every leaf extracted, in nominal ``signoff sim`` runs of the delay bench
of 2026-12-26. The table gives the mid-scale delay from the sources, and below it each corner's earliest and latest
level less the latch clock's delay at that corner (1.02, 1.74, 0.71, 1.22 and 1.48 ns, corner power run), which is
what must lie inside the band of 20 to 40 ns at a 50% clock.

.. list-table::
   :header-rows: 1

   * - switch
     - tt
     - slow_cold
     - fast_hot
     - fs_hot_low
     - sf_cold_low
     - earliest, latest against the band
   * - 2/1 (drawn first; latch from its first schematic)
     - 31.5
     - 35.6
     - 27.7
     - 37.2
     - 30.8
     - about 23.0 (sf_cold_low), 39.0 ns (fs_hot_low)
   * - 1/0.5
     - 28.3
     - 31.8
     - 26.0
     - 34.1
     - 27.6
     - 19.2 (sf_cold_low), 35.9 ns (fs_hot_low)
   * - 1.5/0.75 (chosen)
     - 29.9
     - 33.7
     - 26.8
     - 35.6
     - 29.2
     - 21.1 (sf_cold_low), 37.4 ns (fs_hot_low)

The smallest switch meets delay_window at all five corners, but the top level at sf_cold_low then decides 0.8 ns
before the band opens, so at a 50% clock code 253 reads one code low there. delay_window assumes 3.5 ns of spread
below the mid-scale delay, and at sf_cold_low the top level lies 6.9 ns below it, the pair's known weak point at sf,
0 C, 1.4 V. 1.5/0.75 keeps each of the delay bench's levels at every corner inside the band at 50%, by 1.1 ns at the
earliest (sf_cold_low, top level) and 2.6 ns at the latest (fs_hot_low, lowest level), and puts those levels' best
duty cycle at 46%. delay_window then misses at fs_hot_low by 1.1 ns, and stays on the pending list. The decisions at
the five corners span 16.3 ns, so no duty cycle gives the full 2 ns of guard at both ends on drawn leaves. Inverter
2's gain at its trip is 38, 47 and 21 at tt, slow_cold and fast_hot (second_stage's own run, extracted), against 62,
62 and 32 with the 2/1 switch. The smaller switch also brought two via1 on the out bus within 0.1 um (via.2), so a
stub that close to another on the same net now shares its via.

Power-down on drawn leaves
--------------------------

The powerdown bench starts every node of one column at vss and of the other at vdd, from names that
scripts/powerdown_starts.py reads in the schematics. The drawn bias had no labels on its string's inner joints, so
the extraction named them otherwise and ngspice stopped on the first ``.ic`` (xhigh.xbias.t1). layout/bias.py now
labels t1 to t12 on met1 at each joint, and the extraction keeps the schematic's names.

At slow_cold the low column's current then read 1.55 nA in the window ending at 11 us against 0.19 nA at 20 us, so
the bench refused to print it as settled. The plates, the taps and the string's bottom charge to vdd through the
string in power-down, with a time constant of about 1.1 us at slow_cold (1.383 V at 5 us, 1.3998 V at 10 us), and
the low column's current enters the settled band only after 11 us. The run now lasts 30 us. slow_cold then read
0.17 nA with no node apart, and fast_hot 0.268 uA with no node apart (nominal ``signoff sim`` runs of 2026-12-26,
6.7 and 5.2 minutes of CPU). fast_hot read 0.113 uA in the CI run on schematic stages and latch, and we have not
located which drawn leaf adds the difference. It is under the 0.5 uA limit.

The o3 fault on the wire estimate
---------------------------------

The planted o3 fault typed inverter 2's own 3 fF wire load as 3p. That load left second_stage when it was drawn, so
the fault now types the estimated o3 wire between inverter 2 and the latch in circuits/comparator.spice as 3p. On a
patched copy the model bench at tt (``signoff sim``, 2026-12-26) read delays of 496 to 505 ns, every code about
22.8 LSB high and model_centred missed, so the fault named that row. A fault reruns its row at every corner, and
the model bench costs about 5.5 CPU minutes a corner against the delay bench's 2.5, so the fault now names
delay_window, on the bench that measures the delay itself: on a patched copy the delay bench at tt (``signoff sim``,
2026-12-26) read 527.4 ns at mid-scale against the row's 25.5 to 34.5 ns.

Crossings on drawn leaves
-------------------------

With every leaf drawn and inverter 2's switch at 1.5/0.75, ``make crossings JOBS=2`` of 2026-12-26 on commit
2923a7a ran each block's shortest bench at the seven crossings of ``signoff/extra/crossings.toml`` (nominal, no
mismatch; the levels, offset and delay benches at fs_hot_low and sf_cold_low are also CI's column_crossings rows).
Residuals are against the sources, and delay is the mid-scale delay from the sources with its spread across level.

.. list-table::
   :header-rows: 1

   * - crossing
     - levels error, offset (LSB)
     - loop margin (deg)
     - delay, spread (ns)
     - residual 20 mV, mid, top (mV)
     - wake-up
     - power-down
   * - fs_hot_low
     - 0.0006, -0.0001
     - 77.5
     - 35.6, 6.9
     - 0.99, 0.08, -0.81
     - 2.57 us, 0
     - 0.284 uA, 0
   * - sf_cold_low
     - 0.0006, -0.0001
     - 74.3
     - 29.2, 9.9
     - 0.76, -0.07, -2.33
     - 2.57 us, 0
     - 0.17 nA, 0
   * - ff_hot_low_highrc
     - 0.0006, -0.0001
     - 75.6
     - 35.0, 5.2
     - 0.78, 0.03, -0.64
     - 2.57 us, 0
     - 0.202 uA, 0
   * - ss_cold_lowrc
     - 0.0006, -0.0001
     - 63.9
     - 29.8, 8.6
     - 0.87, -0.04, -1.50
     - 2.57 us, 0
     - 0.16 nA, 0
   * - ff_hot_low_lowrc
     - 0.0006, -0.0001
     - 74.0
     - 30.2, 6.4
     - 0.92, 0.02, -0.77
     - 2.57 us, 0
     - 0.204 uA, 0
   * - fast_hot_dvdd_low
     - 0.0007, 0.0000
     - 71.3
     - 26.8, 5.7
     - 0.88, -0.02, -0.89
     - 2.57 us, 0
     - 0.352 uA, 0
   * - slow_cold_dvdd_low
     - 0.0006, -0.0001
     - 66.4
     - 34.6, 6.2
     - 0.75, 0.01, -0.94
     - 2.57 us, 0
     - 0.17 nA, 0

The power-down column gives the settled current and the count of nodes apart. Every level reads its own code at every
crossing, and every row of the specification holds. The power-down current is largest at fast_hot_dvdd_low, 0.352 uA
against 0.268 uA at fast_hot, inside the 0.5 uA limit. The run took 84 minutes of wall time and 146 minutes of CPU
beside the CI runs. delay_window misses at fs_hot_low (35.6 ns),
ff_hot_low_highrc (35.0 ns) and slow_cold_dvdd_low (34.6 ns), the slow hot and low-supply corners, as the design
note above explains, and the level spread reaches 9.9 ns at sf_cold_low against delay_spread's 10 ns. The top
residual at sf_cold_low moved from -1.09 mV on the schematic stages to -2.33 mV, still inside 3 mV. The drawn
inverter 1 trips 18.9 mV above the mirror diode at slow_cold (trip_to_diode, against 10.3 mV on its schematic), so
the loop parks o1 higher and M2's drain sits further from M1's. We did not rerun the 30 mismatch samples at
sf_cold_low.

CI cost on drawn leaves
-----------------------

The CI run of commit b887936 printed 245.8 CPU minutes, with the crossings fs_hot_low and sf_cold_low as corners of
signoff/havenslope.toml, so every bench ran there too. Those two corners now belong to signoff/column_crossings.toml,
which runs only the levels, offset and delay benches that their rows need, and the model bench characterises one
corner at a time, so it holds one core as signoff expects of a run. In the earlier CI run the logic fault had timed
out at 15 minutes while the model's parallel runs shared the machine. With every leaf extracted, ``.ci/run``
printed 191.6 CPU minutes on commit 2923a7a, 195.9 on commit f0092f4, 200.1 on commit 4124a82 and 209.8 on commit
2d0727d and 247.3 on commit 9de7001 (after the o3 fault's move, on a machine whose runs were slower those hours), and
the figure stays on the pending list. Extraction lengthened the column benches (the model bench at tt took 6.0 CPU
minutes, where its span in the earlier CI run was about 3.4 minutes), and the powerdown bench now runs 30 us.

Levels stopped at 15 minutes on the project's CI machine
--------------------------------------------------------

The project's CI run of commit 7148332 failed: in signoff/havenslope.toml the levels bench gave no value at tt,
because ngspice had not finished after the bench's 15-minute limit, so levels_error and levels_offset had no figure.
The same commit's bench runs in 5.6 to 6.0 minutes in local CI runs, and a single ngspice run of the levels deck at
tt (2026-12-26) took 357 s of CPU with 115,021 accepted time points. Two perturbed copies of that deck, reltol
0.9e-3 and a print step of 0.999 ns, took 364 and 361 s with 117,003 and 115,021 accepted points, so the deck
does not grind on this machine at a nearby tolerance. The rest of that CI run was only about 1.35 times slower
than here (its spec check took 2036 s against 1504 s), so the levels run there was slowed more than the others,
and the part of CI's output that we can read does not say why. Two changes follow, neither of which touches a limit:

- levels keeps signoff's default limit of 30 minutes, in both configurations that run it, and the logic bench's
  limit goes from 15 to 30 minutes (its faulted run took 10.2 minutes of wall time in the local CI run of commit
  4124a82).
- ``.ci/run`` runs signoff with as many jobs as the container's CPU quota allows, where that is fewer than the cores
  it sees (``scripts/ci_cores.py``), prints the machine it ran on, and lists its 12 longest runs with the simulated
  time each reached (``scripts/ci_runs.py``), so that a slow run can be found from CI's last lines.

The o3 fault was also moved from model_centred to delay_window (see "The o3 fault on the wire estimate"), which
saves about 9 CPU minutes of the faults check.

The local CI run of commit 2d0727d, with these changes, ended CI PASS in 55.6 minutes. Its levels runs took 9.0 to
9.5 minutes of wall time, against 5.6 to 6.0 minutes in the run of commit 4124a82 on the same machine, and every
configuration's values.csv was identical to that run's: the same deck's time follows the load of the machine it
runs on, and the 30-minute limit leaves it three times its slowest time seen here. An hour later the local CI run of
commit 9de7001 gave the same figures with levels runs of 11.3 to 12.5 minutes and the faulted logic run at 13.0
minutes, both close to the 15 minutes that stopped levels on the project's CI machine.
