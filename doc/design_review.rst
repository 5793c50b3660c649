Design review
=============

The plan was reviewed once before design. The table keeps each finding as a failing case, its
severity, what the design does about it, and the test or run that covers it. Findings R1 to R13
come from that review. Findings C1 to C5 are cases from a second reading of the plan and the
specification, checked here against the circuit. Findings A1 to A3 were met while the first cut
was simulated; they changed the architecture, and that change has not yet had a review of its
own.

"Pending" means the row is listed in ``signoff/pending`` with its reason.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Gate-node capacitance to ground is reset each cycle; with a long-L follower, Cgd alone
       gives 6 to 16 % leak.
     - serious
     - Short-L follower (0.2 um) with its drain bootstrapped by a flipped follower in an
       isolated p-well; minimum gate switches. The input is also fed forward into the second
       integrator, so the first state averages zero and its leak no longer moves the DC
       ones-density to first order.
     - ``leak`` bench (``leak_first``, pending at 3.7 %); density rows.
   * - R2
     - Leak is a DC gain error of the ones-density.
     - serious
     - Input feedforward: the density error from first-integrator leak is
       2 (1 - p) mean(y1) / vref with mean(y1) near zero.
     - ``density_150mv`` met at typical (0.005); ``density_75mv`` 0.025 at typical; neither
       runs at slow and cold yet (pending).
   * - R3
     - Cgs sits in parallel with Cu in p2, so tau cannot fall below about Cgs/gm.
     - serious
     - The follower is sized by fT at L = 0.2 um; the time constant of the transfer is
       (Cgs + Cs + Cp (1 + (Cgs + Cs)/C)) / gm with Cs the series capacitance of the island.
     - ``settling`` bench (pending: 1.1 % at 2.2 ns in a design run).
   * - R4
     - A replica with its gate on a stiff vref does not see the follower's gate network.
     - serious
     - The replica is a three-times copy of the first integrator, state starting from zero,
       both input branches on vref, so the follower carries the whole step through Cu and Cgs.
     - ``code_sweep`` bench: pass or fail and first follower error at every code.
   * - R5
     - The full-reference step slews, so the code follows I/C.
     - moderate
     - The DAC spans 150 to 520 uA; the smallest passing code lands at 14 to 16 at typical.
     - ``calibration`` and ``code_sweep`` benches at every corner.
   * - R6
     - The shared bias line is kicked every p2.
     - serious
     - Cascoded current sources with local RC filters on both gates; the cascode gate takes the
       kick, and it moves the source current only through gds.
     - ``leak`` bench (the kick is inside the measured leak).
   * - R7
     - The second follower settles behind the first in the same phase.
     - serious
     - Does not arise any more: the second integrator samples the first follower's settled
       output at the end of p2 and transfers in p1.
     - ``settling`` bench (second follower).
   * - R8
     - After start-up the code is a fixed bias over supply and temperature.
     - serious
     - Constant-gm reference on rppd with a start-up circuit; calibration reruns on rst_n.
     - ``startup`` bench at every corner; the crossing run (calibrate at fast, run at slow and
       hot) is pending.
   * - R9
     - DC inputs near the rails drive the states out of range.
     - serious
     - With input feedforward the first state stays within -0.125 to 0.1375 V over 25 to 275 mV
       in the ideal loop with the circuit's gains.
     - ``headroom`` bench; the 15 and 285 mV runs and the overload step are pending.
   * - R10
     - The comparator input collapses before a small decision.
     - moderate
     - The second follower's gate is reset on p2d, at least 300 ps after pc.
     - comparator bench (reversed input 250 ps after the clock edge).
   * - R11
     - The noise budget has no margin at 125 C.
     - moderate
     - Budgeted at 125 C; C1 = C2 = Cu = 1 pF on the first island.
     - ``model_noise`` (pending, the model is not built yet).
   * - R12
     - CI time was not budgeted.
     - moderate
     - Power-up with the clock held low, so the 1 us bias start costs few time steps; the
       code sweep runs beside the calibration in one transient; each bench has a cycle count.
     - CPU times in the design notes.
   * - R13
     - Calibration comparator offset, and no fail flag.
     - moderate
     - Ten repeated input units per side; cal_fail is a logic output.
     - ``calibration_code_mismatch`` over 10 samples.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Calibration can run before the bias reference has started.
     - serious
     - rst_n must stay low for 1 us after vdd reaches its final value. After a 100 ns ramp the
       reference is within 0.01 % of its final current at 1 us at all four corners (design runs of
       the start-up bench with the shorter ramp); at slow it is 5 % short at 0.5 us.
     - Every modulator bench ramps from 0 V in 100 ns and holds the clock for 1 us;
       ``calibration`` checks the code.
   * - C2
     - A linear model cannot see follower distortion.
     - moderate
     - Not built yet: the model will take the follower's static transfer and settling error
       over the state swing.
     - Pending with the model.
   * - C3
     - The edge of bit and cal_pass has no defined relation to clk.
     - serious
     - p1 follows clk high, and both comparators strobe just after the falling edge, so bit and
       cal_pass change while clk is low and are sampled on the next rising edge. The logic
       registers cal_pass in one flip-flop, which the flow times with an input delay of 2.5 to
       4.5 ns.
     - Phase generator bench; the calibration bench fails on a change of cal_pass outside that
       window; the flow bench.
   * - C4
     - The settling row has no settled value to compare with.
     - serious
     - The settling bench stops the clock for 10 ns in the phase under test and takes the final
       value from a window that starts 8 ns into it.
     - ``settling``, ``settling_300mhz``.
   * - C5
     - Headroom is checked only for a -6 dBFS input.
     - serious
     - ``margin_mv`` is taken against the highest state of the ideal loop over 25 to 275 mV DC
       and a -6 dBFS tone, starting from the states that calibration leaves.
     - ``headroom``.

Findings of the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - A second integrator that takes the first follower's output in the same phase is a
       low-pass filter, not an integrator.
     - serious
     - Second integrator on opposite phases, sampling the first follower's drain tap.
     - Density rows.
   * - A2
     - With the second state's swing up to 0.43 V after calibration, the second follower's
       cascode leaves saturation at 1.08 V.
     - serious
     - The second integrator's gains are 0.125, which leaves the bitstream of a 1-bit loop
       unchanged; its state stays within -0.089 to 0.108 V in the ideal loop.
     - ``headroom``, held against the circuit's loop (``--second-gain 0.125 --threshold 0``).
   * - A3
     - A fixed 0.9 vref trip point sits within a few percent of the replica's final value.
     - serious
     - Replica as an integrator copy starting from zero (see R4).
     - ``code_sweep``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Bias lines with a 45 to 80 ns time constant, judged by a search trial 20 to 40 ns after
       each code step; the follower's gain in transient falls to 0.985.
     - serious
     - Line diode at a fifth of the follower current, cascoded from vbc, local decoupling of
       0.8 kohm with 0.16 pF (0.48 pF on the cascode gate). The one-cycle aim is not reached: 2.9
       cycles to 1 % at typical, 4.9 at cold. The code-step bench finds the source fingers in
       either netlist, so it runs on the extracted integrators.
     - ``code_step`` (one code and sixteen codes, every corner); ``leak``.
   * - F2
     - The sweep that judges the search ran on a second replica with slower lines.
     - serious
     - The calibration bench sweeps the same replica, comparator, DAC and lines after the search,
       each code held for one search trial.
     - ``calibration_code`` at every corner and over mismatch.
   * - F3
     - Unbalanced kick on the calibration comparator's inputs, and the replica reset during the
       decision.
     - serious
     - Full-size trip follower, so both inputs are follower outputs; latch, dummies and SR latch
       scale with the pair; replica reset six gate delays after p2; equalizer in reset.
     - ``comparator`` (scale 0.5 with follower loads, every corner); ``comparator_decision``.
   * - F4
     - Second follower loaded with about 0.85 pF; second state up to 0.43 V; leaks of 10 to 40 %.
     - serious
     - No balancing capacitor, scaled dummies, gains of 0.125 with Cu = 0.375 pF and C = 0.5 pF
       since the integrators were drawn (0.125 and 0.25 pF before). The leak rows are still
       unmet.
     - ``leak_first``, ``leak_second``; ``headroom``.
   * - F5
     - Switches sized at typical, with time constants of 2 to 5 ns at slow and cold.
     - serious
     - Each switch sized by its on-resistance at ss and 1.08 V at -40 and 125 C. The first
       integrator's input and reference switches reach only 3 to 4 time constants, because the
       source resistance alone gives 0.2 ns and wider switches add leak.
     - Switch table in the design notes; density rows at slow and cold.
   * - F6
     - The second integrator reset while the loop comparator decided; the scale-0.2 comparator
       kept its full-size latch.
     - serious
     - Both second-integrator resets on p2a, 710 to 730 ps after pc at slow and cold against
       decisions of about 260 ps; the latch scales with the pair.
     - Phase table in the design notes; scratch run of the scale-0.2 instance at slow and cold;
       density rows.
   * - F7
     - The settling bench never steps through the reference branch, and its final window held a
       phase edge at slow.
     - serious
     - The bench holds cal_en 40 ns past done and releases it inside a held p2, reads the first
       bit 5 ns into that phase and, after a 1, drops the input for the rest of it, so that the
       first follower steps with the bit at 0 and at 1 at every corner. The final window closes
       1.5 ns before the held phase falls, the post checks the selection from p2 rising, leaves
       out steps below its least step and fails unless each bit has one. The rows are still
       unmet (see the open list).
     - ``settling``, ``settling_300mhz`` (pending).
   * - F8
     - The isolated p-well's diode stopped the leak and code-sweep benches and a mismatch sample.
     - serious
     - Deep n-well tied to its p-well; the leak bench starts from the 0 V power-up.
     - ``leak`` at every corner; ``calibration_cycles_mismatch``.
   * - F9
     - The sign-off run took about 42 minutes on 8 cores.
     - moderate
     - CPU table per bench in the design notes. The density runs stop after their 200th cycle,
       the code sweep bisects, the power bench averages 40 cycles; about 410 CPU minutes on the
       schematic against 659 in the CI run of commit 886440c. Not met: the CI run of commit
       de47da6, with the integrators extracted, took 93 minutes on 8 cores. Keeping trtol at 7 in
       the co-simulated decks was 1.7 times faster but moved the density at 150 mV by 0.04, so it
       is not used. The drawn blocks' configurations run beside the modulator's.
     - CPU table in the design notes; ``ci_time`` in the open items.
   * - F10
     - Smallest passing code 29 at cold, the end of the DAC.
     - serious
     - The replica state is kicked to about -0.11 V before its full-reference step, so it stays in
       the first follower's range. The bias DAC's line diode is cascoded and its top bit carries 24
       steps, so that cold reaches the current it needs: smallest passing codes 10, 16, 5 and 21
       (design runs of commit 3fd7428).
     - ``calibration_smallest_code`` (at most 27, every corner).
   * - F11
     - The planted fault did not apply.
     - serious
     - Patch made against the netlist as it stands; a second fault miswires the comparator latch.
       The swapped comparator inputs leave the sweep and the search in agreement, so
       ``calibration_code`` cannot see them (a listed miss); the same patch is aimed at
       ``calibration_outcome``, which sees cal_fail raised.
     - ``faults`` group of the sign-off run.
   * - F12
     - The ones-density followed the input only near 75 and 150 mV at typical.
     - serious
     - The repairs of F4 and F5. Not closed: at 125 C and 1.08 V and above 200 mV the density runs
       high (0.055 at cold and 275 mV), and at fast and hot the overload step settles 0.05 off.
       The first state's mean offset times the first integrator's leak accounts for most of the
       error at slow. On the extracted integrators the second integrator's Cu at 0.375 pF
       brought 150 mV back within the limit at typical.
     - ``make dc_sweep``, ``make crossings`` and ``make edges`` with the overload step (outside
       CI, run once, results in the design notes, misses in the open list).

Findings of the review of the second landing
--------------------------------------------

This review worked its cases from the extracted netlists. F13 to F17 ask for a change of circuit
in both integrators. The budget that the change must meet is written in the design notes
(Integrator budget), and its review is below. The circuit change itself is tried in part, and the
rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F13
     - The first integrator leaks 11 to 13 % a cycle on its extracted netlist, so the model's SNDR
       is 45 to 49 dB.
     - serious
     - Not fixed yet. The budget puts the floor of this topology near 5 % and finds 1 % out of reach
       together with the noise row. A candidate rebuild (first gain 0.125 with C = 2.667 pF, shields
       under the island's plates, x and y apart, two-finger plate switches, second C at 1.5 pF) gave
       2.7 to 3.1 % and 2.8 to 3.7 % in design runs at every corner, and is not adopted until the
       replica, the first integrator's offset and the step rows follow it (design notes, Leak).
       Pending.
     - ``leak_first``, ``leak_second`` and the model bench's poles, every corner.
   * - F14
     - The followers' gates are fed through 1 um switches (gm Rs of 5 to 8), so they ring near
       1 GHz with 16 to 43 % overshoot.
     - serious
     - The gate switches are 8 um and 4 um in two fingers, gm Rs about 1 at slow and cold, and the
       drain bootstrap has no capacitor on ``shift``. Step overshoot fell to 0.1 to 0.3 % and the
       second follower's settling at cold from 5.21 to 0.86 % (design runs). In the CI run of
       commit 0c0f65b the step benches give 0.40, 0.15, 0.36 and 0.07 % (first) and 0.28, 0.26,
       0.22 and 0.12 % (second) at typical, slow, fast and cold, with at most 2.8 % overshoot, and
       the second follower's overshoot in the settling bench is 0.6 to 0.7 %. Not met yet: the bias
       kick on the cascode gate, the first follower's step with the bit at 1 (the state itself
       overshoots as the reference branch joins), and the replica, which keeps its 1 um switch
       (``replica_join_switch``). Pending.
     - Both step benches (error at 2.2, 3 and 5 ns and overshoot), ``settling`` and the stability
       rows, every corner.
   * - F15
     - The input and reference paths differ in gain by 11 % and 17 %, so the met density at
       150 mV and typical rests on one code and one time-step control.
     - serious
     - Not fixed yet. In the candidate rebuild the reference units trimmed to 1.1 times the input's
       gave fitted ratios of 1.000 and 0.997 at typical, and 1.049 and 1.263 at cold, where the
       second integrator's first-state branch does not settle (design runs). With the followers
       damped the density at 150 mV and typical is 0.57 in the sign-off and 0.57 with reltol 1e-4
       and a 100 ps maximum step (CI run of commit 0c0f65b and a rerun of its deck), so it no
       longer rests on a limit cycle and shows the imbalance. Pending.
     - The model bench's gains, the density rows, ``make dc_sweep``, one density run with a tighter
       time-step control.
   * - F16
     - The headroom row is judged over 25 to 275 mV, and the replica is not in it.
     - serious
     - The row is judged over 15 to 285 mV, the input range that the datasheet now states, and the
       replica has its own column: its gate as its comparator strobes it during the calibration,
       against the first follower's copy. At cold the margins are 69, 32 and 15 mV (design run).
       The budget finds the first follower and the replica below their edges at slow. Pending.
     - ``headroom``, every corner, with ``margin_replica_mv``.
   * - F17
     - The follower noise alone is over the noise row, inside the power row.
     - serious
     - The budget (design notes) counts every block's current and every noise term. Meeting 25 uVrms
       needs every first-integrator capacitor and the first follower's current about 3.1 times as
       large, near 2.6 mW, so the two rows do not close together in this architecture; a first
       integrator with one branch on its island is the nearest change. The replica and its
       comparator no longer switch outside calibration, which took the analog part's power at
       typical from 1.626 to 1.530 mW with the same codes (design run), and to 1.477 mW at the code
       11 that the calibration now ends at (CI run of commit 0c0f65b). With the calibration logic
       counted the power row is met at 1.480 mW (L1, CI run of commit 5643f70). The model bench reads its capacitors from the
       schematics. The noise row is pending.
     - The model bench's noise estimate and ``power``.
   * - F18
     - The whole CI took 95 minutes on 8 cores and 484 minutes of CPU, more than 240 minutes on a
       machine with 2 cores.
     - serious
     - Cut, not met. The extracted integrators' fingers are joined into one instance each
       with ``m``, and the settling benches run their power-up and calibration at the common
       tolerance and tighten it before the judged steps. The CI run of commit d645003 took 72
       minutes and 318 minutes of CPU on 8 cores, an estimated 160 minutes on 2; the CI run of
       commit cfbb8ef, the same benches on the same machine running slower, 93 minutes and 422
       minutes of CPU. The fault aimed at
       model_sndr reruns the model bench's transistor run at four corners one after another
       (43.5 minutes), and a cycle takes about 250 timepoints. Damping the followers does not cut
       them: with both gate switches four times as wide a 60-cycle cut took 27,172 timepoints
       against 26,998 (design runs). The CI run of commit 0c0f65b took 66.4 minutes and 343
       minutes of CPU. CI ends with the worst verdict of all configurations.
     - The CPU table in the design notes, from the process table of a CI run. Pending
       (``ci_time``).

Review of the integrator budget
-------------------------------

The budget for the rebuilt integrators (design notes, Integrator budget) had a review of its own.
The reviewer had no part in the budget or the circuit and worked from the specification, the
budget and the netlists of this tree, with leak runs and copies of the leak deck on the extracted
integrators and the ideal loop of ``tools/measure.py``. It looked for at most five faults, each
with a failing case. None of them is fixed yet, because the rebuild that they concern is not
built; each names the run that must cover it. Loop and noise figures below are estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The one-branch first integrator that the budget proposes takes vref b on C1 in p1, before the
       bit is latched at pc, so it subtracts b[n-2] while the second integrator subtracts b[n-1].
       From states released at 0 V the ideal loop with that delay takes the first state over
       -0.278 to 0.285 V and the second up to 0.678 V over 15 to 285 mV (against -0.135 to
       0.1425 V and 0.181 V as built), 72 mV and 444 mV beyond the cold edges. The loop itself is
       stable (79.9 dB ideal SQNR).
     - serious
     - Not fixed, the rebuild is not built. Preset the pending first-integrator reference at
       release as if the bit before the last were 1 (ideal loop: -0.146 to 0.135 V and -0.143 to
       0.162 V), or keep the reference in its own bit's cycle, and redo the state ranges for the
       loop that is built.
     - State ranges with the delay and the preset, then ``headroom`` at cold and slow including
       the release, then the density rows.
   * - B2
     - The rebuild leaves the second integrator as it is, with 9.53, 8.31 and 8.38 % of leak at
       typical, slow and cold (leak bench), and its wider gate switch adds about 0.3 %. The ideal
       loop with the delay, a first pole of 0.95 and the budget's noise gives 59.4, 60.2 and
       59.3 dB at typical, slow and fast, before gain mismatch, bend and comparator noise.
     - serious
     - Not fixed. The second integrator must be rebuilt too, to at most 5 % extracted, and both
       poles budgeted together. The candidate rebuild of the design notes (Leak) reached 2.8 to
       3.7 % with C at 1.5 pF, not adopted yet.
     - ``leak_second`` and the model bench's SNDR, every corner.
   * - B3
     - The budget's noise total counts the second integrator's term as if the first pole were 1.
       At the rebuild's 5 % leak that term is about 13.6 uVrms and the total at slow about
       25.4 uVrms against 25.
     - moderate
     - Not fixed. Count the second term at the pole reached, which needs a first leak of about 3 %
       or less (24.2 uVrms at 0.97), or a quieter second integrator.
     - The model bench's noise figure at slow with the fitted pole.
   * - B4
     - The input-to-reference ratio moves over the corners: input gains of 0.459, 0.479 and 0.476
       a cycle against reference charges of 0.129, 0.122 and 0.127 V give full-scale ratios of
       1.067, 1.180 and 1.126 at typical, slow and cold, so a trim set at typical is about 11 % off
       at slow (about 0.05 of density at 150 mV). At cold the leak falls from 11.4 % at 0 V to
       8.2 % at 0.30 V with the bit at 1, and the input plate is still 10 to 20 mV short of its
       source as p1 falls. The budget has no row for offset or density.
     - serious
     - Not fixed. Settle the input and reference branches at 0.3 V at slow and cold, trim per
       corner or remove the cause from runs at the loop's own levels with both bits, add a density
       row for both integrators' offsets and the ratio per corner, and give the model an input
       gain that depends on the level.
     - A leak-deck sweep over 0 to 0.3 V at typical, slow and cold with leak, gain, reference charge
       and offset printed; the model bench's ratio within 1 % at every corner; the DC sweep at cold
       and slow.
   * - B5
     - The budget's unexplained weight of 0.67 on each stray is the charge-sharing denominator.
       With p = C / (C + S) the four added-capacitor runs fit with no extra factor (gate +1.18 %
       predicted against +1.11 % measured, plates +1.18 against +1.00, island +0.78 against +0.65,
       x -0.151 against -0.14), and the strays in the budget's table are about 35 % too high. For
       the rebuild a femtofarad costs about 0.082 % rather than 0.061 %, and the leak comes to
       about 5.3 % rather than 5.0 %.
     - moderate
     - Not fixed. Use p = C / (C + S) and gains scaled by p throughout, and find where the strays
       are overstated.
     - The four added-capacitor runs repeated on the rebuilt extracted netlist, each within 10 % of
       C / (C + S)^2.

Found after the second landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The power row left out the calibration logic, which stayed clocked after done and adds
       0.179 mW (design run of commit 59a707e).
     - serious
     - The logic's clock stops after done (1.480 mW, CI run of commit 5643f70).
     - ``power``, ``logic_reset``
