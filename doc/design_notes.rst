Design notes
============

These notes record the first cut: the loop as built, where it departs from the plan and why, the
sizing numbers from the gm/ID tables, and the first figures of leak, settling and headroom.
Figures name the run that made them. "Design run" means a single ngspice run of a testbench here
during design, at the typical corner unless stated; such runs are not sign-off.

Loop
----

The loop is the plan's second-order loop with the input also fed forward into the second
integrator::

    y1[n+1] = y1[n] + 0.5 (u[n] - vref b[n])
    y2[n+1] = y2[n] + 0.5 (y1[n+1] + u[n] - vref b[n])
    b[n+1]  = 1 if y2[n+1] > 0 else 0

The feedback paths, and so the noise transfer function (1 - z^-1)^2, are the plan's. The
feedforward changes only the signal transfer: the first state now carries quantisation error
alone, so it averages zero instead of u. Two things follow. The first integrator's leak, which is
a DC gain error when y1 averages u, no longer moves the ones-density to first order. And the first
state stays within -0.12 to 0.195 V over inputs of 25 to 275 mV (ideal loop from the states that
calibration leaves, ``tools/measure.py states``), against -0.025 to 0.35 V without it.

The ones-density rows are taken against this ideal loop from zero states
(``tools/measure.py density``).

Phases
------

p1 follows clk high and p2 clk low. The first integrator resets its follower and samples in p1
and transfers in p2. The second integrator and the replica transfer in p1 and reset in p2. Both
comparators strobe on pc near the end of p1, so bit and cal_pass change about 2.5 to 3 ns after a
rising clk edge and are read on the next one.

The plan had both integrators transfer in p2, the second taking the first follower's output
through a capacitor in the same phase. That path is passive: the first state is only valid at the
end of p2, and a capacitor from the second integrating node to a node that does not follow it
gives a first-order low-pass instead of an integrator. With the second integrator on opposite
phases it samples the settled first state at the end of p2 and integrates it in p1. The bit is
decided at the end of p1 and drives the first integrator's reference branch in the p2 that
follows, which is the plan's loop timing.

The phase generator takes every edge from taps of one inverter line, about 35 ps a stage at
typical, so its gaps scale together over the corners. pc rises two stages after p1 falls: the
comparators kick their inputs by up to 0.2 V as they start to evaluate, and with p1 still closed
that kick reached the second state through its follower (see the design failures). Measured in a
design run into 60 fF on p1 and p2 and both comparator clocks on pc, times after the clk edge that
starts each phase; the cold corner of this scratch run did not find an operating point and is
not given:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - gap, p2 falling to p1 rising (ps)
     - 215
     - 347
     - 140
   * - gap, p1 falling to p2 rising (ps)
     - 297
     - 483
     - 193
   * - p1a and p2a ahead of p1 and p2 (ps)
     - 170
     - 271
     - 112
   * - p2 after pc rises (ps)
     - 75
     - 121
     - 54
   * - p2d after pc rises (ps)
     - 294
     - 478
     - 194
   * - p1 width (ns)
     - 2.34
     - 2.23
     - 2.39
   * - p2 width (ns)
     - 2.15
     - 1.94
     - 2.27

The gaps at slow exceed the plan's 250 ps; an inverter line spreads 2.5 times between fast and
slow, so 100 to 250 ps at every corner would need a delay locked to the clock. p2 rises only 54 to
121 ps after pc, less than a slow decision, and p2 is narrower than the 2.2 ns at which settling is
judged. Both are open items of the phase generator.

Integrators
-----------

Both integrators have the same structure. The follower output drives Cu into an island node y,
grounded in the reset phase and floating in the transfer phase. Each input capacitor has one
plate on the island side and one on the state side. In the transfer phase the state node x, the
follower gate and the state-side plates join, and the island-side plates join y. Because y then
follows x through Cu, the charge that each input capacitor took in the reset phase moves into x
with the gain

    Cu Ci / (C (Cu + C1 + C2 + ...))

and the follower offset, present on Cu in both phases, cancels. A capacitor charged with its
island-side plate at V and its state-side plate at 0 subtracts V; one charged the other way round
adds it. With Cu = C1 = C2 = 1 pF the first integrator needs C = 0.667 pF for gains of 0.5, and
the series capacitance of the island, Cs = Cu (C1 + C2) / (Cu + C1 + C2), equals C. The plan's
"C1 = C2 = Cu = C" cannot give 0.5 in this structure.

The first integrator's reference branch is a pair of matched capacitors: one charged to vref in
p1, one left empty. The bit selects which of them joins the island in p2, so the island keeps the
same size whatever the bit, and the bit, decided at the end of p1, only has to switch a gate
before p2 rises.

The second integrator has three input branches of 0.25 pF (input, first state, reference), Cu of
0.25 pF and C of 0.125 pF. It samples the first state as the difference between the first
follower's drain tap and the drain tap of a zero follower, a quarter-size follower with its gate
on ground. Both taps sit one Vgs below the follower outputs, at 0.1 to 0.45 V, where NMOS switches
conduct; the follower outputs themselves, at 0.45 to 0.95 V, would need PMOS or boosted switches.
The tap follows the output with a gain of 0.92 to 0.95, which only scales a path inside the loop.

The states are held at zero while calibrating, by 4 um and 2 um switches.

Both comparator inputs of the loop carry 0.5 pF to ground. The StrongARM kicks its inputs by up
to 0.2 V as it starts to evaluate; with equal loads the kick is common to both and does not decide
the bit.

Follower
--------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - role
   * - xm1
     - 120 um / 0.2 um, own n-well on its source
     - follower, about 380 uA at typical code 18
   * - xm5, xm6
     - 120 um / 0.3 um, 120 um / 0.5 um
     - current source and cascode from vbp and vbc through local RC filters
   * - xm3
     - 40 um / 0.3 um in an isolated p-well
     - level shifter of the drain bootstrap, 17 uA
   * - xm4
     - 10 um / 0.13 um
     - shunt of the drain bootstrap

From the gm/ID tables (``tables/gmid``, L = 0.2 um, |Vds| = 0.3 V), xm1 at 3.2 uA/um runs at
gm/ID of about 12 at typical: gm 4.7 mS, |Vgs| 0.52 V, gm/gds 22, fT 3.5 GHz, so Cgg is about
0.21 pF. At the cold corner the same gm/ID needs |Vgs| of 0.62 V.

The drain is held one Vgs below the output by a flipped follower, so Cgd of xm1 is bootstrapped
and its gds sees little signal. The level shifter must sit in an isolated p-well: with its body on
ground the drain followed the output with a gain of 0.8 and the follower's DC gain was 0.986.
With the isolated well the DC gain is 0.993 to 0.996 at mid-range over the four corners (DC sweep
of one follower with ideal bias stand-ins).

Leak
----

The leak of the first integrator is

    1 - p = (Cg,gnd + Cplates + (Cgs + Cs)(1 - A)) / C

where Cplates is the stray capacitance of the switched plate nodes that are reset to ground each
cycle. Estimates for the first cut, C = 0.667 pF:

.. list-table::
   :header-rows: 1

   * - term
     - value
     - share of C
   * - Cg,gnd: two gate switches and 1 fF of wire
     - about 3 fF
     - 0.45 %
   * - Cgs (1 - A), Cgs about 0.15 pF, A = 0.994
     - 0.9 fF
     - 0.13 %
   * - Cs (1 - A), Cs = 0.667 pF
     - 4 fF
     - 0.6 %
   * - plate and island strays, junctions of eight switches
     - 8 to 10 fF
     - 1.2 to 1.5 %

The sum is 2.4 to 2.7 %, so the plan's 1 % budget does not close with C = 0.667 pF. The leak
bench measured 3.7 % for the first integrator and 10 % for the second (design run with stand-in
phases). The difference from the estimate is mostly the follower's incremental gain in
transient, 0.985, against 0.994 at DC; the cascode gate's kick recovers through a 40 ns filter.
With the input feedforward this leak costs little ones-density, and its effect on the noise
shaping is for the model to show.

Settling
--------

The first follower's transfer has the time constant

    tau1 = (Cgs + Cs + Cp (1 + (Cgs + Cs) / C)) / gm

with Cp the capacitance on the output (n-well, cascode drain, level shifter gate, wiring, about
0.12 pF). At 380 uA this is (0.82 pF + 0.27 pF) / 4.7 mS = 0.23 ns, 9.5 time constants in
2.2 ns. The second follower at about 190 uA drives the comparator input as well: with the
comparator's 0.3 pF input tau2 is about 0.55 ns, and with a fifth of that input about 0.3 ns.

The design run of the settling bench showed what a single pole does not: the output first
overshoots, by 6 % at 1 ns, through the island capacitors, and then settles with about 0.4 ns,
so the error at 2.2 ns was 1.1 % for the first follower and 0.85 % for the second. Neither meets
0.2 % yet.

Headroom
--------

At the cold corner (ss, 1.08 V, -40 C) the cascode sources sit about 0.15 V below vdd, at about
0.93 V. The first follower at its highest state of 0.195 V needs 0.195 + 0.56 = 0.76 V, which
leaves the cascode 0.17 V. The second follower's state reaches 0.43 V in the first cycles after
calibration (0.36 V in steady state), so it needs about 0.99 V, and the budget does not close for
it. Halving the second integrator's gains would halve this swing without changing the bitstream
of a 1-bit loop; it is left for the corner work.

Calibration
-----------

The replica is a three-times copy of the first integrator's transfer network with its state
starting from zero and both input branches on vref, so each cycle the follower carries a
full-reference step. The comparator compares the replica output with a quarter-size follower on
the 0.9 vref tap at pc. With ideal phases and a behavioural comparator the replica passed from code
14 to 16 up at typical. With the transistor comparator and phase generator the search ended at
code 3 at typical and fast, 4 at slow and 10 at cold (sign-off run of commit d724f7c): the
comparator's kick on the replica output and on the trip follower is not yet balanced, so the test
passes too easily and the code lands low. In the same run the sweep fixture beside the modulator,
built from the same blocks, passed from code 6 up at typical and 9 at slow, so the search ended 5
and 7 codes below its target of smallest passing plus two. The search took 51 cycles at typical
and 43 at slow.

CPU time
--------

With the solver at reltol 1e-3 and a 500 ps step limit, one modulator bench (1 us of power-up,
then about 270 clock cycles) took 10 to 12 minutes of one core in the sign-off run of commit
d724f7c, against more than 22 minutes at reltol 1e-4 and 100 ps. A fixed-code run of 20 cycles
took 33 s against 104 s. Times of the remaining benches are to be taken from the next complete
run.
