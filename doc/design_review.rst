Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a failing case worked through by hand on
the plan, with the fix that went into the design from the first cut. The last column names the bench that covers it
and the run that exercised it: "whole run" and "core run" are ``signoff run signoff/havenslope.toml`` and ``signoff
run signoff/preamp.toml`` of 2026-12-25 on commit 2faf9eb, before the margins work, with the preamp extracted from
its layout, at the corners that each row names. The last section gives the runs since.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At slow_cold a top-code input is decided after the 256-clock window and clips to 255, and a crossing before the
       first sample could wrap to 255.
     - serious
     - The code is the count less two register clocks and one clock of nominal comparator delay, the counter runs
       4 clocks past the ramp, and the result saturates to 0..255.
     - Sequencer testbench in ``make test`` (crossing before the first sample, in the last ramp clock, in the tail
       clocks, none): failures = 0. levels includes the centres of codes 0 and 250; whole run at six corners: the
       top level reads 251 and the bottom one 1 (250 and 0 at sf_cold_low), max_error_lsb at most 0.60.
   * - DR2
     - The loop's unity gain to o1 pole ratio grows at slow_cold, so a margin set at fast_hot falls to 30 to 47
       degrees and the residual fails.
     - serious
     - The preamp output carries a shunt resistor, so the o1 pole sits well above the loop's unity gain. Inverter 1's
       input was small in the first cut; since R2 it is 12/1 at 3 uA, a compromise between margin and delay (design
       notes, "Comparator delay after the re-budget"). The aim is 55 degrees at slow_cold.
   * - DR3
     - ``.op`` cannot find the auto-zero point because the floating gates have no DC path.
     - serious
     - azloop runs the auto-zero transient, then holds each gate at its settled value and breaks the loop at o2 with
       a Middlebrook probe. The plan's 1e15 Ohm pin loses to ngspice's gmin on the preset pfet's junction, so each
       gate is held by a servo that is a 1 mS pin at dc and inert above a few hertz. The bench prints how far its
       operating point lies from the settled transient.
     - Whole run: loop_point_gates 0.061 mV and loop_point_outputs 0.85 mV at most; a step on hold_ref fitted to a
       two-pole loop gives margins 1.2 to 4.1 degrees above the ac ones (loop_step_agreement).
   * - DR4
     - A starved inverter trips at the edge set by its stronger starving device, so o1 could park near the tail and
       leave M2 without Vds.
     - serious
     - Inverter 1's pfet starving current is 1.5 times its nfet one, so o1 rests near the mirror diode's voltage.
       Since the review of the first cut its switch also runs at the mirror's current density (R2).
     - levels prints Vds - Vdsat of M1, M2 and the tail at each crossing, from bench replicas that also serve the
       extracted core. The core run judges the same margins (core_headroom): at least 72.8 mV.
   * - DR5
     - The power-down clamps could not be built from the listed block ports, so o1 and the stack nodes floated or two
       clamps fought.
     - serious
     - The preamp has its own o1 pull-up on bias_en, and each gain stage bypasses its starving devices in power-down.
     - powerdown prints the settled current and every clamped node. Whole run at fast_hot: 0.108 uA; crossing runs:
       the worst clamped node (plate_ramp) within 9.2 mV of its rail. Since DR11 the bench also compares every node
       of two columns started from opposite rails.
   * - DR6
     - The preset dumps the plates' and Chold's charge into the reference taps, so a conversion depends on the one
       before.
     - serious
     - PRESET moves the plates and hold to vaz one clock before the gates are tied to vpre, and the taps are
       decoupled for a 150 ns time constant.
     - levels alternates between the ends of the range; whole run at six corners: max_error_lsb at most 0.60. wakeup
       compares the first code after ready with a settled one: 0 LSB at every corner.
   * - DR7
     - A pfet_01v8_lvt mirror adds 2.3 to 3.1 mV at the gate, which the offset budget left out.
     - minor
     - Not applied as planned. pfet_01v8 needs about 1.3 V of Vsg at the mirror's current density at ss, which a
       1.4 V supply cannot give, so the mirror is pfet_01v8_lvt, 32 um2 per device since R2, and its offset is left
       to the auto-zero. See the design notes.
     - offset at slow_cold with 30 samples prints raw_offset_mv beside the residuals. Whole run: raw -27.4 to
       21.1 mV, residuals within -1.33 to 1.45 mV.

Second review
-------------

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Fix and coverage
   * - Ramp start
     - The plan gave no latency from start to the ramp, so readers could start the ramp on edge 66, 67 or 68 and shift
       every code by a clock.
     - The README's port table states that the ramp starts on the 67th rising edge after the edge that samples start,
       and that back-to-back conversions start every 328 clocks. Every whole-column bench builds its ramp from the
       time of the start edge alone.
   * - Signed errors
     - Figures bounded only from above (code shift after wake-up, level error, model error and agreement) could pass
       with a large negative error.
     - code_shift_lsb and max_error_lsb are largest absolute values, and their tests include a negative error larger
       than the positive ones. model.max_error_lsb and agreement.max_diff_lsb are largest absolute values too, and
       their tests in ``tests/test_model.py`` put the larger error below and above the rest, in both orders.

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists and waveforms and by running its benches at the crossings of the
specification's ranges. Each finding is a failing case seen there. "whole run" and "core run" are the runs named
above; "crossing runs" are ``signoff sim signoff/extra/crossings.toml BENCH --corner ... --samples 0``
of 2026-12-25, whose table is in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 85 C and 1.4 V the plate auto-zero pfets (lvt 16/0.35) sit at Vgs of about 0 during the ramp and draw 0.8 to
       1.4 uA from the column's 10 kOhm source, and the lvt preset pfets let the two gates droop apart. Levels read
       code 255 as 254 (ff) and 249 (fs).
     - serious
     - The plate auto-zero switches pass vaz through a 16/0.15 lvt nfet. Their pfets are pfet_01v8 1/0.5, which leak
       picoamps and hold the plates at vdd in power-down. The preset pfets are lvt 1/2. Design note "Switch leakage at
       85 C and 1.4 V".
     - Whole run: levels_error 0.0007 LSB at ff_hot_low_highrc and fs_hot_low, residual_crossings -0.75 mV at
       fs_hot_low. Preset and plate settling at slow_cold with dvdd at 1.35 V in the design note.
   * - R2
     - At sf, 0 C, 1.4 V the pair has Vds - Vdsat of -4 to -10 mV at the top crossing, so codes 240 to 250 read 3 LSB
       high and the top residual is +12.7 mV.
     - serious
     - Mirror 32/1, tail 32/2 from a 16/2 diode, inverter 1's switch at the mirror's current density, inverter 2 a
       stage of its own whose replica presets the hold nodes. Design note "Pair and tail headroom at sf, 0 C, 1.4 V".
     - Core run: core_headroom 72.8 mV at sf_cold_low and at least 113 mV elsewhere, on the extracted core. Whole run:
       levels_error 0.60 LSB and residual_crossings -0.99 mV at sf_cold_low.
   * - R3
     - azloop passes a positive-feedback loop: the inverted sign of the tests' two-pole data reads 231.9 degrees.
     - serious
     - figures.py refuses a return ratio whose real part at the lowest frequency is not positive, and any margin
       outside (0, 180].
     - Unit tests of the inverted sign and of margins outside the range, which must fail.
   * - R4
     - The offset bench takes the last fall of o3 and, with no crossing in the slow window, prints about 0 mV (sf,
       0 C, 1.4 V, where the residual was +12.7 mV).
     - serious
     - The crossing must lie inside the slow window or the run fails, and each residual is taken at the column's and
       the ramp's sources, so leakage into the source impedances counts.
     - Unit tests of a crossing outside the window. Whole run: every one of the 30 samples crossed inside its window.
   * - R5
     - The top level of levels is the centre of code 255, where the count saturates, so it cannot read high.
     - serious
     - The top level is the centre of code 250, still alternating between the ends.
     - Whole run: the top level reads 251 (250 at sf_cold_low).
   * - R6
     - powerdown averaged its current before the taps settled: 0.525 uA at ff, 85 C, 1.4 V, high passives, where it
       settles to 0.083 uA.
     - minor
     - The bench averages 1 us windows for 40 us, reports the settled current and the settling time, and refuses a
       current still moving at the end.
     - Whole run: pd_current 0.108 uA at fast_hot, pd_current_low_supply 0.091 uA at ff_hot_low_highrc.
   * - R7
     - The azloop transient cross-check cannot fail: overshoot is clamped to 0, and 0 reads as 90 degrees.
     - minor
     - A 0.2 mV step on hold_ref, less a run without it, is fitted to a two-pole closed loop from its 10, 50 and 90%
       times. Own rows judge the fit's margin against the ac margin and the operating point's distances.
     - Whole run: loop_step_agreement 1.2 to 4.1 degrees, loop_point_gates 0.061 mV, loop_point_outputs 0.85 mV.
   * - R8
     - Comments disagreed with sizes in bias.spice (starving pfets said 6/2 at 3 uA) and gain_stage.spice.
     - minor
     - Both files were resized for R2 and their comments now give the sizes and currents of the devices beside them.
     - Read against the netlists.
   * - R9
     - The reset test sampled only after release, so removing gate_open's reset still passed.
     - minor
     - It samples every output during reset at both clock levels, and after release.
     - ``make test``: reset_unknown_outputs = 0. On a scratch copy with gate_open's reset removed it reported 2.
   * - R10
     - dvdd below vdd was never run, though a low dvdd weakens every vdd-side pfet's off state.
     - minor
     - fast_hot and slow_cold with dvdd 50 mV below vdd are crossings.
     - Crossing runs at fast_hot_dvdd_low and slow_cold_dvdd_low.
   * - R11
     - Wake-up was judged only against itself, with no level near the top and no power-down mid-conversion.
     - minor
     - The bench wakes a second time after a power-down in the middle of a conversion at the centre of code 250, and
       an own row judges each settled code against the ideal one.
     - Whole run: wake_settled_error 1.00 LSB at most, wake_code 0 LSB at every corner.
   * - R12
     - Delay spread at the crossings read 10.4 to 107 ns.
     - minor
     - Reported again after R1 and R2.
     - Whole run: delay_spread 4.5 to 5.7 ns; crossing runs in the design notes.
   * - New user
     - ``make demo`` printed no ideal code and no verdict, ignored VIN and was silent for a minute; there was no
       ``make help``; ``signoff sim`` after ``make clean`` failed on the missing co-simulation with no hint.
     - minor
     - The demo prints the ideal code beside each code and the row's verdict, takes VIN (refused outside 0 to VDD),
       and says how long it takes; ``make help`` lists the targets, and ``make sim`` and ``make signoff`` build the
       co-simulation first. signoff refuses a deck whose d_cosim file is missing before ngspice starts, so the bench
       itself cannot print a hint.
     - ``make demo`` and ``make demo VIN=0.5`` at tt: 65 and 193 for 64.0 and 192.0, then 84 and 84 for 83.7;
       ``make demo VIN=2`` stops with the range.

Review of the margins plan
--------------------------

The plan for a centred transfer, a clock-gated sequencer, a two-edge power-down entry and a CI that fits two cores was
reviewed by reading the design as built. "CI run" is the clean-clone run of ``.ci/run`` that the README's results
name, and "crossing runs" are ``make crossings`` on the same tree.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR8
     - The delay window (24.9 to 45.3 ns) was wider than a band of one clock and had no place, so most centres read
       k + 1, code 255 saturated and the model's every-code error sat at 255/256 LSB. Inverter 2, the plan's lever,
       carries about 1 ns.
     - serious
     - The latch samples on the falling edge, so with the latency of 70 steps a centre reads k for a delay in (20, 40]
       ns. A follower on inverter 1's output, its gate on a small pfet diode from nbias, holds o2 below inverter 2's
       trip while the ramp approaches, which cuts the hot corners' delay by 6 to 11 ns. Rows delay_window (25.5 to
       34.5 ns at mid-scale) and model_centred (within 0.5 LSB) were written before the change. Design note
       "Comparator delay band".
     - CI run: model_centred 0 LSB and model_codes 0 LSB at every corner; levels read every level as its own code at
       every corner and crossing (0.0007 LSB at most); delay_window met at four corners and missed at fast_hot
       (24.6 ns against 25.5 ns), on signoff/pending with five recorded attempts. Logic bench: delays of 21 and 39 ns read k, 19 ns reads k - 1 and 41 ns reads k + 1.
   * - DR9
     - Once leaves are drawn, no bench simulates the wires between them.
     - serious
     - Not built yet. Only the preamp is drawn, and the other leaves keep their estimated wire loads.
     - Nothing yet. The leaves and the drawn column are later work.
   * - DR10
     - A one-clock pd left the two-edge entry half done, so the next conversion auto-zeroed with floating plates.
     - serious
     - The first edge that samples pd opens plate_sig and the loop and stops latch_clk, the second closes plate_az
       and the hold presets whatever pd does, and idle closes the preset one edge later. Design note "Power-down
       entry in one edge".
     - Logic bench: power-down at every step of a conversion and after 1 to 130 clocks of wake-up, with a pd of one
       clock and of six, then a conversion; failures 0 and overlaps 0 (CI run, and ``make test``).
   * - DR11
     - trip_reference's pull-up sat in a parent that the drawn column cannot hold, and the replica's sp lay between
       two off pfets.
     - serious
     - The pull-up is in second_stage, the replica's pd_n is bias_en and its pd is vss, and trip_reference is wiring
       only. Design note "Trip reference in power-down".
     - powerdown from two starts: before the fix sp ended 61 mV apart at slow_cold. CI run: nodes_apart 0 at
       slow_cold and fast_hot, crossing runs: 0 at ff_hot_low_highrc.
   * - DR12
     - The CI's cost and its six corners exceeded the plan's own caps.
     - serious
     - CI runs tt, slow_cold, fast_hot, sf_cold_low and fs_hot_low; ff_hot_low_highrc and its rows moved to the extra
       crossings. The comparator harness no longer sets breakpoints with a stopped latch clock (design note "Offset
       bench run time"). .ci/run prints its wall and CPU time. The power bench's routed run was cut to a
       shorter window (DR16).
     - CI run: 73.2 minutes of wall time on 8 cores and 245.8 CPU minutes, over the plan's 150, so the cost is not
       met and stands on the pending list (ci_cpu_time). The power bench's routed run took 33.4 minutes of wall
       time on a shared machine.
   * - Hold step row
     - The az_switches row allowed more than the residual budget's share for injection.
     - minor
     - The row is +/-0.4 mV at the hold nodes in the plan. Not built yet, with the drawn leaves.
     - Nothing yet.
   * - Bias and second_stage rows
     - The bias row's 2 us could fail on the schematic, and the second_stage row had no budget.
     - minor
     - Both are set in the plan. Not built yet, with the drawn leaves.
     - Nothing yet.
   * - Latency of 70
     - The latency was written in scripts/power.py, the logic bench's ideal code and the ideal parameter file.
     - minor
     - The latency stays 70 steps. The logic bench takes it from the sequencer's LATENCY and the latch's sampling
       instant from one constant, and the ideal parameter file gives a delay of 30 ns, the band's middle.
     - Logic bench in the CI run: failures 0.
   * - Inner stack nodes
     - Kit cells and the latch hold inner stack nodes between two off devices in power-down.
     - minor
     - The powerdown bench leaves out the latch's eight inner stack nodes by name and counts every other node.
     - CI run: nodes_apart 0.
   * - Macro budget
     - The macro's power-down budget must hold the kit flops' leakage at ff and 100 C.
     - minor
     - Not built yet. The logic's own power-down current is an own row at tt, at most 1 uA.
     - CI run: logic_pd_current 0.351.

Review of the landed margins work
---------------------------------

The margins work, as landed and run in its clean-clone CI run, was reviewed by reading the design, its SDC, its
benches and its datasheet, with one rerun of the power bench's deck at a looser tolerance (DR13). "CI run" below is
the clean-clone run that the README's results name.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - A 16-clock early ready at reltol 3e-3 had been put down to the tolerance without locating it.
     - none in the design
     - None needed: at that tolerance ngspice stepped 0.3 to 0.6 ns across a 0.1 ns clock edge and smeared step[4]'s
       transfer, while OpenSTA gives 0.99 to 1.30 ns of hold slack from step[3:0] to step[4] at ff_n40C_1v65. The
       decks keep the default tolerance. Design note "Power bench run time", with the review's evidence, which was
       not rerun here.
     - The power bench's edge checks, every control edge at its clock, in the CI run: every edge was found, and the
       bench printed its figures.
   * - DR14
     - pd, start and rst_n had no window that the SDC, the benches and the datasheet shared, and the clock's duty
       cycle moves the delay band.
     - serious
     - One window, 0 to 8 ns after clk rises, in the SDC (recovery of rst_n timed from it), in every bench's edges
       at its latest arrival (stimulus parameter input_delay, the power bench's copy held equal by a test, and
       tests/logic/input_window.svh), and in the datasheet's timing table with the duty-cycle range and the latch
       clock's delay. Design note "Input window".
     - ``make flow`` and ``make interface-timing``: setup 2.21 ns at ss_100C_1v40 at the worst flop or gate, hold
       0.14 ns at ff_n40C_1v65, recovery 11.49 ns. Latch clock delay: 1.02 ns at tt, 0.71 ns at fast_hot and 1.22 ns at fs_hot_low from clk's fall (corner power run; 1.74 and 1.48 ns at slow_cold and sf_cold_low), and the stretch row latch_clock_delay in the CI run. Duty cycle: clk high for 39 to 46% of the period keeps 2 ns at both band ends at every CI corner; a 50% clock leaves fast_hot's top level 1.2 ns (design note "Duty cycle and the latch clock").
   * - DR15
     - An asynchronous reset mid-ramp closed plate_az as plate_sig opened and hold_pre as the loop opened.
     - moderate
     - The reset opens every switch that could meet another and leaves the closing to the first edge after release.
       The root clock gate also opens while entry is set, so a release with pd high still closes plate_az and the
       hold presets. Design note "Reset in any phase".
     - Logic benches with a reset after every step, in wake-up, idle and power-down entry: reset_overlaps 0,
       overlaps 0, failures 0 (``make test`` and the CI run's logic bench, own row logic_reset_overlaps);
       tests/logic/overlap_test.sv checks the count on known cases. The root gate fault was found by the powerdown
       bench at fast_hot before the fix (low start still falling at 12 us).
   * - DR16
     - The power bench's routed run was CI's long pole (31 of 47.6 minutes).
     - moderate
     - The windows run takes a full-scale column and ends one clock after the ramp window, at 4.78 us in place of
       6.7 us. The logic current was also cut (design notes "Logic current by group" and "Cutting the logic
       current"). The mid-scale conversion is run whole outside CI by ``make logic-conversion``.
     - The CI run: the power bench's routed run took 33.4 minutes of wall time on a shared machine, inside its
       45-minute limit. CI as a whole printed 245.8 CPU minutes, over the plan's 150, which stands on the pending
       list.
   * - Top of the range
     - No transistor bench has a level within a few codes of the ramp's end.
     - minor
     - Not built in this issue. The delay bench's top level is code 253; the top of the range rests on the model.
     - Nothing yet.
   * - Latch clock delay
     - The latch clock's delay was written as a few tenths of a nanosecond, unmeasured.
     - minor
     - The power bench measures it from clk's fall at the port to the latch's clock pin, behind its kit buffer,
       loaded by the latch and 5 fF, on the routed netlist; stretch row latch_clock_delay at tt.
     - 1.02 ns at tt, 0.71 ns at fast_hot and 1.22 ns at fs_hot_low from clk's fall (corner power run; 1.74 and 1.48 ns at slow_cold and sf_cold_low), and the stretch row latch_clock_delay in the CI run
   * - Saved nodes
     - The power bench saves only the ports, so an edge failure cannot be traced to a register without a rerun.
     - minor
     - Not done: the deck still saves the ports, the supply currents and now latch_clk_b. A failed edge check names
       the signal, edge and time, and a rerun is needed to see the registers.
     - Nothing.
   * - Corner currents
     - The datasheet's supply currents at corners other than tt predated inverter 1's clamp.
     - minor
     - Every CI corner's analog current now comes from one run of the power bench on the current circuits.
     - Corner power run: analog 34.6, 25.1, 47.1, 30.8 and 29.8 uA at tt, slow_cold, fast_hot, fs_hot_low and sf_cold_low, with the logic beside each (24.4 uA at tt).
   * - DR17
     - The datasheet gave the duty-cycle guard and range as every level's; they hold for the delay bench's five levels.
     - minor
     - The datasheet and design note say so.
     - Documents only; no bench.
