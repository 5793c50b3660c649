Design notes
============

These notes record the loop as built after the repairs of the first cut: where it departs from
the plan and why, the sizing numbers from the gm/ID tables, and the figures of leak, settling,
headroom and calibration.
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
state stays within -0.125 to 0.1375 V over inputs of 25 to 275 mV and a -6 dBFS tone (ideal loop
from the states that calibration leaves, with the circuit's second integrator: gains of 0.125 and
the threshold at 0 V, ``tools/measure.py states --second-gain 0.125 --threshold 0``), against
-0.025 to 0.35 V without it. The second state stays within -0.089 to 0.108 V.

The ones-density rows are taken against this ideal loop from zero states
(``tools/measure.py density``).

Phases
------

p1 follows clk high and p2 clk low. The first integrator resets its follower and samples in p1
and transfers in p2. The second integrator and the replica transfer in p1 and reset in p2. Both
comparators strobe on pc just after p1 has ended, so bit and cal_pass change while clk is low and
are read on the next rising edge.

The plan had both integrators transfer in p2, the second taking the first follower's output
through a capacitor in the same phase. That path is passive: the first state is only valid at the
end of p2, and a capacitor from the second integrating node to a node that does not follow it
gives a first-order low-pass instead of an integrator. With the second integrator on opposite
phases it samples the settled first state at the end of p2 and integrates it in p1. The bit is
decided at the end of p1 and drives the first integrator's reference branch in the p2 that
follows, which is the plan's loop timing.

The phase generator takes every edge from taps of one 14-stage inverter line, so its gaps scale
together over the corners. pc rises after p1 has fallen: the comparators kick their inputs by up to
0.2 V as they start to evaluate, and with p1 still closed that kick reached the second state
through its follower (see the design failures). The reference selection (ra, rb) follows p2d, which
leads p2, so the bit has steered the first integrator's reference branch before p2 rises. Both
second-integrator resets are on p2a, after the loop comparator has decided. Measured with the
phase_generator bench (commit 2f85f9f, 68 transistors, 30 fF on p2d):

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - cold
   * - gap, p2 falling to p1 rising (ps)
     - 110
     - 184
     - 72
     - 189
   * - gap, p1 falling to p2 rising (ps)
     - 582
     - 944
     - 379
     - 954
   * - p2d ahead of p2 (ps)
     - 104
     - 161
     - 69
     - 156
   * - p1 width (ns)
     - 2.15
     - 1.92
     - 2.27
     - 1.91
   * - p2 width (ns)
     - 2.16
     - 1.95
     - 2.28
     - 1.94

In a scratch run of the scale-0.2 loop comparator with follower loads, a 150 mV input is decided
in 258 ps at slow and 259 ps at cold, while p2d rises 391 to 400 ps and p2a 710 to 730 ps after
pc. Smaller inputs are decided later or not at all (see the loop comparator below). At slow and
cold both phases are under 2 ns, so the settling rows' 2.2 ns point falls after the phase closes.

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

The second integrator has three input branches of 0.125 pF (input, first state, reference), Cu of
0.375 pF and C of 0.5 pF, so its gains are 0.125 and its state stays within about 0.2 V; a 1-bit
loop's bitstream does not depend on the second integrator's gain. Cu was 0.125 pF and C 0.25 pF
until the integrators were drawn. The island then passed only a quarter of a branch's charge, so
the strays of the first-state branch's plates, which sit at the taps' common level of about
0.3 V, weighed as an offset of about 90 mV on the first state, which the loop cancelled with the
first state's mean. With Cu at three branches the island passes half, and C at 0.5 pF halves the
leak that the plates give (see the layout notes). It samples the first state as
the difference between the first follower's drain tap and the drain tap of a zero follower, a
quarter-size follower with its gate on ground. Both taps sit one Vgs below the follower outputs, at 0.1 to 0.45 V, where NMOS switches
conduct; the follower outputs themselves, at 0.45 to 0.95 V, would need PMOS or boosted switches.
The tap follows the output with a gain of 0.92 to 0.95, which only scales a path inside the loop.

The states are held at zero while calibrating, by 4 um and 2 um switches.

The loop comparator compares the second follower's output with a quarter-size threshold follower
whose gate is on ground. The 0.5 pF balancing capacitors of the first cut are gone, because they
overloaded the second follower. out2 floats when pc fires, because the second follower's gate is
open then, so the comparator's kick stays on it, while the threshold output recovers within about
200 ps. With the loop instance's kick-back dummies at 0.8 of their width the net kick on out2 is
+15 mV at typical and -14 mV at slow (block scratch runs), against +37 mV with full dummies. An
earlier reading of a 0.29 V kick on out2 was not reproduced: at a fixed code of 10, typical, 250
mV, out2 rises by 30 to 40 mV.

The density error at slow and at the top of the range does not come from the comparator. The
first state averages about -70 mV at slow (75 mV input) and about -0.1 V at typical (250 mV), and
the first integrator's leak p turns a mean first state m into a density error of about
2 (1 - p) m / vref: 2 x 0.072 x 0.07 / 0.3 = 0.034 at slow against 0.04 measured, and 0.039 at
typical and 250 mV against 0.042 (design runs of commit 35c4e8c with the comparator changes).
The second integrator drives the mean of its input, 0.93 x1 + u - vref b plus its offsets, to
zero, so any offset in its path moves the first state. The candidates are the drain taps of the
full-size first follower and of the quarter-size zero follower, which do not match, and about
-7 mV a cycle of charge on x2 when p1 falls. Slow 1-decisions take 366 to 479 ps after pc, and
p2d rises 383 to 395 ps after pc, so a late 1 can miss its own cycle's selection.

Switches
--------

Each switch is sized by its on-resistance at ss and 1.08 V, at -40 and 125 C, at the highest
voltage it passes. Ron comes from a DC sweep of a 1/0.13 um sg13_lv_nmos scaled by 1/W; the
source resistance of the input (200 ohm) and reference (50 ohm) is in the loop; T is the phase
width at slow and cold from the phase table.

.. list-table::
   :header-rows: 1

   * - switch
     - W (um)
     - phase
     - V
     - Ron at -40 / 125 C (ohm)
     - C (pF)
     - tau (ps)
     - T / tau
   * - first, gate reset
     - 1
     - p1
     - 0
     - 863 / 1080
     - 0.21
     - 227
     - 8.4
   * - first, gate to x
     - 1
     - p2
     - 0.2
     - 1813 / 1853
     - 0.15
     - 278
     - 7.0
   * - first, island reset
     - 6
     - p1a
     - 0
     - 144 / 180
     - 2.0
     - 360
     - 5.3
   * - first, input
     - 8
     - p1
     - 0.3
     - 420 / 357
     - 1.0
     - 620
     - 3.1
   * - first, input plate to x
     - 3
     - p2
     - 0.2
     - 604 / 618
     - 0.5
     - 309
     - 6.3
   * - first, vref
     - 8
     - p1
     - 0.3
     - 420 / 357
     - 1.0
     - 470
     - 4.1
   * - first, reference plates to ground
     - 4
     - p1
     - 0
     - 216 / 270
     - 1.0
     - 270
     - 7.1
   * - first, selection to y and x
     - 3
     - p2d
     - 0.2
     - 604 / 618
     - 0.5
     - 309
     - 5.6
   * - second, gate reset
     - 1
     - p2a
     - 0
     - 863 / 1080
     - 0.1
     - 108
     - 17
   * - second, gate to x
     - 0.5
     - p1
     - 0.1
     - 2362 / 2720
     - 0.07
     - 190
     - 10
   * - second, island reset
     - 2
     - p2a
     - 0
     - 431 / 540
     - 0.25
     - 135
     - 14
   * - second, input
     - 2
     - p2
     - 0.3
     - 1680 / 1427
     - 0.125
     - 235
     - 8.3
   * - second, first-follower tap
     - 5
     - p2
     - 0.45
     - 4077 / 1716
     - 0.125
     - 510
     - 3.8 (9.0 at slow, where the tap is at 0.45 V)
   * - second, vref
     - 2
     - ra
     - 0.3
     - 1680 / 1427
     - 0.125
     - 216
     - 8.0
   * - second, other switches
     -
     -
     - up to 0.2
     -
     -
     -
     - 10 to 35

The first integrator does not reach nine time constants. The 200 ohm source alone gives 0.2 ns on
C1 = 1 pF, so the input switch cannot at any width, and each micrometre of switch on a plate adds
about 0.15 % of leak. Widening the first integrator's switches to 16 um (input and vref), 8 um,
4 um and 10 um raised the leak to 8.2 % with -9.6 mV of offset a cycle, against 5.9 % and -3.5 mV
with the sizes above and 4.1 % and -0.7 mV with the first cut's (leak bench, typical, design runs).
The tap switch meets nine time constants only at slow; at cold the tap is lower than 0.45 V, an
estimate not measured.

Follower
--------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - role
   * - xm1
     - 120 um / 0.2 um, own n-well on its source
     - follower, about 380 uA at the typical code 12
   * - xm5, xm6
     - 120 um / 0.3 um, 120 um / 0.5 um
     - current source and cascode from vbp and vbc through local decoupling (0.8 kohm with
       0.16 pF on the source gate, 0.48 pF on the cascode gate)
   * - xm3
     - 40 um / 0.3 um in an isolated p-well
     - level shifter of the drain bootstrap, 17 uA
   * - xm4
     - 10 um / 0.13 um
     - shunt of the drain bootstrap

From the gm/ID tables (``tables/gmid``, L = 0.2 um, Vsd = 0.3 V), xm1 at 3.2 uA/um runs at
gm/ID of about 12 at typical: gm 4.7 mS, Vsg 0.52 V, gm/gds 22, fT 3.5 GHz, so Cgg is about
0.21 pF. At the cold corner the same gm/ID needs Vsg of 0.62 V.

The drain is held one Vgs below the output by a flipped follower, so Cgd of xm1 is bootstrapped
and its gds sees little signal. The level shifter must sit in an isolated p-well: with its body on
ground the drain followed the output with a gain of 0.8 and the follower's DC gain was 0.986.
With the isolated well the DC gain is 0.993 to 0.996 at mid-range over the four corners (DC sweep
of one follower with ideal bias stand-ins). The deep n-well of that isolated well is tied to the
p-well, so its diode carries no bias at power-up.

Each follower's gate is joined to its state through a switch sized for gm Rs of about 1 at slow
and cold: 8 um in two fingers for the first follower (about 0.23 kohm against 4.5 mS) and 4 um in
two fingers for the second (0.45 kohm at half that gm). With the 1 um and 0.5 um switches of before,
gm Rs was 5 to 9, the followers' outputs were inductive and rang near 1 GHz (F14). The two fingers
put the gate node on their shared middle diffusion, which halves the junction that leaks with the
reset, and the state dummies grow with the switches. The drain bootstrap has no capacitor on
``shift`` any more, because the drain node with the tap's load is that loop's dominant pole. With
20 fF on ``shift`` the tap overshot by 6 % at cold, without it by 0.5 % (first integrator step,
schematic). The gate resets stay at 1 um. At 3 and 6 um their overlap kicked the floating gate by
about -75 mV as p1 fell, and the error at slow rose to 0.32 %.

.. list-table::
   :header-rows: 1

   * - step bench, extracted
     - corner
     - error at 2.2, 3 and 5 ns (%), before
     - overshoot (%), before
     - error at 2.2, 3 and 5 ns (%), after
     - overshoot (%), after
   * - first integrator
     - slow
     - 0.337, 0.037, 0.076
     - 5.75
     - 0.147, 0.305, 0.166
     - 0.14
   * - first integrator
     - cold
     - 0.119, 0.018, 0.034
     - 7.01
     - 0.003, 0.173, 0.069
     - 0.09
   * - second integrator
     - slow
     - 0.936, 0.195, 0.161
     - 13.9
     - 0.264, 0.304, 0.166
     - 0.31
   * - second integrator
     - cold
     - 1.645, 0.151, 0.088
     - 17.0
     - 0.164, 0.187, 0.096
     - 0.24

These are design runs on top of commit 382dd27 at the codes of ``benches/calibrated_codes.csv``
then (18 and 24). The ringing is gone, and what is left at 2.2 to 5 ns is the bias kick. The
output step kicks the local cascode gate vbcl by 6 to 10 mV through Cgd of xm6, and the shared vbc
line by 3 to 5 mV, which the DAC's vbc diode takes back in about 3 ns at cold and 4 ns at slow. A
larger or smaller xcc, and a smaller xrc, each made it worse, so a stiffer vbc from the DAC or
more Vsd on xm5 is the direction left. In the settling bench at cold the second follower now
settles to 0.86 % with 1.3 % overshoot, against 5.21 % and 41.4 %. The first follower's step with
the bit at 1 still shows 34 % overshoot, because the state itself dips by 37 mV and then
overshoots by 11 mV as the charged reference branch joins it through the sel_a switches; the
follower follows its gate there. The first leak rose from 11.40 to 11.68 % and the second fell
from 8.38 to 7.91 % at cold (leak bench).

The replica keeps its 1 um join switch. With 8 um, as in the first integrator, no code passed at
cold (code 31 and cal_fail), because its kick capacitor xck is trimmed against the 1 um switch's
resistance, so the replica's follower still rings while the first follower no longer does. With
the 1 um replica switch the calibration at cold ends at 22 instead of 24.

The bias lines are driven at low impedance: the DAC's line diode carries a fifth of the first
follower's current, and each follower decouples its gates locally with a small RC instead of the
first cut's 10 kohm and 1 pF. After code steps of one and sixteen codes the first follower's
current is within 1 % of its final value after 2.9 cycles at slow and cold in design runs of
the bias repairs alone (code_step bench, commit 9a49f8e), and after 2.9, 5.9 and 4.9 cycles at
typical, slow and fast in the CI run of commit 886440c, against more than 12 cycles in the first
cut; the aim of one cycle is not met. The cascode gate line lags a step down by about one cycle's time constant, and at cold the
source transistor keeps only 0.10 to 0.15 V across it, so the lag moves its current. The first
follower's current is about 195 + 13.8 uA a code at typical, 203 + 12.7 at slow and 94 + 6.6 at
cold (same runs).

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
bench, which now starts from the 0 V power-up, gives 5.9, 7.2, 5.8 and 5.8 % for the first
integrator and 9.3, 10.5, 9.7 and 9.5 % for the second at typical, slow, fast and cold (CI run of
commit 886440c). The first
integrator's leak rose from 4.1 % with the wider switches of the switch table. Both rows are
unmet. An ideal loop with leaks of 3.7 % and 10 % already falls below 60 dB of SQNR at -6 dBFS,
so the leak rows gate the model row to come.

The leak bench now releases the states ten cycles before the input step, so that each state has
settled where its own offset and leak balance, and puts the input's edges in the gap after p1
falls. Before that change the second state was still approaching that balance inside the post's
window, which read 30.9 % at typical instead of 25.0 % (extracted integrators as first drawn), and
at fast neither state moved enough for a fit. The extracted figures are in the layout notes.

A rebuild against the strays, not adopted yet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We tried these steps against the strays in a candidate on top of commit 382dd27, each checked in a
design run of the leak bench on the extracted integrators at typical:

- x and y no longer lie on neighbouring tracks of the main channel, because x floats in the reset
  phase while y is grounded, so their coupling (12.9 fF) took about two thirds of itself from the
  state every cycle. The follower output now runs between them, and x to y is 2.4 fF;
- every switch of 1 um or wider on a plate node or on y has two fingers with its drain on that
  node, which halves the drain junction there;
- the first integrator's gain is lowered, with C raised to match, and the second integrator's
  first-state branch raised so that the noise transfer stays
  (y1 += 0.125 (u - vref b), y2 += g2 (4 y1 + u - vref b));
- in the first integrator, Cu and C1, whose bottom plates are y, sit over a Metal4 shield on the
  follower output. The bottom plates' stray then joins Cu. Cu is turned for this, with its bottom
  plate on y;
- the second integrator's C is raised.

.. list-table::
   :header-rows: 1

   * - integrators
     - first leak (%)
     - second leak (%)
   * - before the steps
     - 12.1
     - 9.5
   * - x and y apart in the channel
     - 11.5
     - 9.1
   * - and the first gain at 0.25 (C = 1.333 pF, first-state branch twice the input branch)
     - 6.3
     - 8.3
   * - and two-finger plate switches
     - 5.9
     - 7.9
   * - and the second C at 1 pF, reference units trimmed
     - 6.0
     - 5.9
   * - and the first gain at 0.125 (C = 2.667 pF, first-state branch four times the input branch)
     - 3.1
     - 5.6
   * - and the shields under the island's plates
     - 2.9
     - 5.6
   * - and the second C at 1.5 pF
     - 3.0
     - 3.8

The first-state branch of 0.25 pF keeps the switch widths sized for 0.125 pF, and it does not
settle at cold. There the block run's fit gives the first state a gain of 0.095 and the reference
0.019, against 0.107 and 0.025 at typical. We tried two wider sets, and neither is kept:

- the tap and zero switches at twice their width (5 um and 2 um a half). The fit at cold gives
  0.112 and 0.026, but at typical the reference gain rises to 0.031 with a residual of 1.2 mV a
  cycle against 0.7 mV, so the wider switch passes more of the tap's ringing. The leak bench
  could not read the second leak at typical or cold, because the second state moved by less than
  1 mV in its window (first leak 2.94 and 2.69 %);
- all four of the branch's switches at twice their width, with the second C at 1 pF. The second
  leak rose from 5.6 % to 6.6 % and the fit's residual to 1.8 mV.

The candidate at every corner, with the pole and gains fitted in the model bench's block run:

.. list-table::
   :header-rows: 1

   * - corner
     - first leak (%)
     - second leak (%)
     - first: pole, input, reference
     - second: pole, input, reference, first state
   * - typical
     - 2.94
     - 3.74
     - 0.969, 0.136, 0.136
     - 0.960, 0.0252, 0.0253, 0.107
   * - slow
     - 2.99
     - 3.74
     -
     -
   * - fast
     - 3.10
     - 3.68
     -
     -
   * - cold
     - 2.70
     - 2.78
     - 0.965, 0.134, 0.128
     - 0.971, 0.0245, 0.0194, 0.095

Before the steps the fitted ratio of input to reference gain was 1.112 (first) and 1.165 (second)
at typical, and 1.126 and 1.126 at cold. In the candidate it is 1.000 and 0.997 at typical and 1.049
and 1.263 at cold. The trims were set at typical. The second integrator's figure at cold is the
unsettled first-state branch above. For the first integrator the fit at cold leaves a residual of
1.1 mV a cycle against 0.15 mV at typical (with gains of 0.25 the same trim gave 1.001 and 1.039),
so part of that spread may be the fit's.

In the candidate the second leak meets its row at every corner, and the first leak is about three
times its row. The strays that remain on its first integrator are mostly the capacitor plates' own (3.3 to 4.2 fF on each top plate and 5.8 to 6.1 fF on each reference
bottom plate, from Magic), their wiring, the plate switches' junctions and the gate node. At C =
2.667 pF they add up to about 80 fF. The leak bench's second figure also depends on the first
state's slow decay, which reaches the second state through the first-state branch while the
bench reads it.

A design run of the model bench at typical on these integrators gives 60.9 dB of SNDR, a model
density of 0.49 and a transistor density of 0.445 at 150 mV (density_delta 0.045). The first
integrator's fitted offset of -1.52 mV a cycle alone moves the density by about
-1.52 mV / (0.136 x 0.3 V) = -0.037. That offset was -4.77 mV a cycle at C = 0.667 pF, an error of
the same size, which the input's 11 % excess of gain hid at 150 mV. With the gains balanced the
offset must be repaired before the density rows can be met. The noise figure of that run
(41 uVrms) still uses the noise estimate's gains of 0.5 and 0.125.

The candidate is not adopted yet, for these reasons:

- the replica is a three-times copy of the first integrator's transfer network, and the candidate
  raises the first follower's transfer load from about 0.33 pF to about 0.57 pF (Cu in series with
  the branches and C). The replica must be rebuilt with it, or the calibration would choose a code
  for the lighter load;
- the first integrator's offset above must be repaired first, or the density rows move away from
  the ideal loop at every corner;
- the second state is about a fifth as wide, so the second follower's steps in the settling bench
  and the second integrator's step bench shrink to about 8 to 12 mV, and the locked step rows,
  which describe 150 mV steps, must be checked against steps that the loop can still make;
- the second integrator's first-state branch must be made to settle at cold.

The headroom post and the model bench's noise estimate already take the loop's gains as inputs
(``--first-gain`` and ``--first-state-gain`` of ``tools/measure.py``, and the drawn capacitors read
from the schematics).

Integrator budget
-----------------

This is the budget that the rebuilt integrators must meet. Every term is written against the
netlists of commit 382dd27 (``make layout``, both integrators extracted) and given at its worst
corner. ``tools/budget.py`` computes the leak, gain, transfer and noise terms from the extracted
netlists, the gm/ID tables and the kit's junction parameters, with the follower currents of the
block runs below as its input::

    python3 tools/budget.py \
        --current first typical 360.9e-6 --current first slow 556.3e-6 --current first cold 331e-6 \
        --current second typical 180.7e-6 --current second slow 278.3e-6 --current second cold 165.6e-6 \
        --switch first typical 1213 863 --switch first slow 1853 1080 --switch first cold 1813 863 \
        --switch second typical 1700 863 --switch second slow 2720 1080 --switch second cold 2362 863

The currents are those of xm1 alone, 20/21 of each follower's supply current, because the level
shifter's source is a twentieth of xm5. The switch resistances are those of the switch table. Figures from the script are estimates. The
runs made for this budget are listed at its end.

.. list-table::
   :header-rows: 1

   * - quantity
     - budget
     - first integrator today
     - second integrator today
     - source
     - in this architecture
   * - leak 1 - p, extracted
     - 1 % and 5 %
     - 11.4 to 13.0 %
     - 8.3 to 10.1 %
     - CI run of commit 813273b
     - out of reach together with the noise row
   * - gate switch gm Rs at slow and cold
     - 2 at most, 1 aimed
     - 9.4 and 8.9
     - 6.9 and 5.8
     - switch table, gm/ID tables
     - closes, at 0.8 % and 0.3 % of leak
   * - overshoot, error at 2.2 ns
     - 5 %, 0.2 %
     - 16 to 43 %, 0.9 to 7.9 %
     - 33 to 41 %, 2.2 to 5.2 %
     - CI run of commit d645003
     - open until the drain loop and the bias kick are sized
   * - input gain against reference gain
     - within 1 %
     - 1.11 (1.13 from the strays)
     - 1.17
     - model bench, design run of commit 3f08296
     - closes with a trim of the reference units
   * - highest state against the edge at cold, 15 to 285 mV
     - at least 0 mV
     - +70 mV (replica +23 mV)
     - +53 mV
     - ideal loop, edges of the CI runs of commits 813273b and 3db6b41
     - closes at cold, not at slow (first -50 mV, replica -98 mV)
   * - in-band noise at slow, input-referred
     - 25 uVrms
     - 47.5 uVrms (40.1 with damped switches)
     - 5.1 uVrms through the first integrator
     - estimate below
     - out of reach inside the power row
   * - power at typical
     - 1.5 mW
     - 1.628 mW for the whole modulator
     -
     - scratch run of commit 382dd27
     - closes only with the savings listed below

The budget was reviewed by a reviewer who had no part in it (design review, Review of the
integrator budget). Its five findings stand against the rows below until the rebuild answers
them: the one-branch first integrator adds a cycle of delay to its reference path, which takes
both states past their edges from the release (B1); the rebuild leaves the second integrator's
leak at 8 to 10 %, which keeps the loop near 60 dB (B2); the noise total counts the second
integrator at a first pole of 1 (B3); the input-to-reference ratio moves by about 11 % over the
corners, so a trim at typical does not close the gain row, and at cold the leak depends on the
input level (B4); and the weight of 0.67 on each stray is the charge-sharing denominator of
p = C / (C + S), with the strays of the leak table about 35 % too high (B5).

Leak terms
~~~~~~~~~~

A capacitance on a node that is reset each cycle takes a charge in proportion to the state. It
counts in full on the gate node and the state-side plates. On the island and the island-side plates
it counts with the branches' share of the island, (C1 + C2) / Ctot = 2/3 in the first integrator and
3 x 0.125 / 0.75 = 1/2 in the second. The x-to-island coupling counts with the same share, because
the charge that it takes from x in the reset phase comes back in part through the island in the
transfer. Capacitance to the output, and between plates that join the same node, takes no charge,
and capacitance to the drain tap counts with 1 - 0.93. Terms at cold, in fF and in per cent of C
(0.667 pF and 0.5 pF):

.. list-table::
   :header-rows: 1

   * - term
     - weight
     - first (fF)
     - first (%)
     - second (fF)
     - second (%)
   * - state-side plates and their wires to fixed nets
     - 1
     - 23.7
     - 3.55
     - 15.5
     - 3.10
   * - state-side switches, junction and overlap
     - 1
     - 18.2
     - 2.73
     - 12.2
     - 2.45
   * - island and island-side plates, wires
     - share
     - 46.8
     - 4.68
     - 34.2
     - 3.42
   * - island switches, junction and overlap
     - share
     - 23.2
     - 2.32
     - 17.3
     - 1.73
   * - gate node wires to fixed nets
     - 1
     - 6.0
     - 0.90
     - 5.4
     - 1.09
   * - gate switches
     - 1
     - 2.0
     - 0.31
     - 1.5
     - 0.31
   * - x to gate wire
     - 1
     - 1.2
     - 0.18
     - 1.2
     - 0.24
   * - x to island wire
     - share
     - 12.9
     - 1.29
     - 9.3
     - 0.93
   * - gate to drain tap, wire and Cgd of xm1
     - 0.07
     - 61.2
     - 0.64
     - 30.7
     - 0.43
   * - (Cs + Cgs)(1 - A), A = 0.994
     - 1
     - 5.0
     - 0.75
     - 1.6
     - 0.32
   * - sum
     -
     -
     - 17.35
     -
     - 14.02
   * - leak bench at cold (CI run of commit 813273b)
     -
     -
     - 11.4
     -
     - 8.4

Wires and plates are read from the extracted netlists. Junctions use the kit's zero-bias values and
grading at 0.1 V with the corner's factor (1.08 at ss), and overlaps the operating point of a
1/0.13 um sg13_lv_nmos held off (cgdol 0.60 fF at typical, 0.59 fF at cold), so every micrometre
of switch on a reset node adds about 1.0 fF. Cgd of the 120 um follower is 58 fF at both corners. Only the
larger of the first integrator's two reference pairs is counted, because one pair joins in a cycle.
The sums are 17.2, 17.3, 17.0 and 17.4 % for the first integrator at typical, slow, fast and cold
and 13.8 to 14.0 % for the second, against 11.4 to 13.0 % and 8.3 to 10.1 % in the leak bench. The
terms therefore overstate the leak by about a third in both.

Four leak runs at cold with a capacitor added in a scratch copy of the extracted netlist measure the
weights directly. 10 fF from the input plates to ground (5 fF on each half) raised the first leak
from 11.40 to 12.40 %, 10 fF from the island to ground raised it to 12.05 % and 10 fF from the gate
node to 12.51 %. A femtofarad therefore costs 0.100 % on a state-side plate, 0.065 % on the island
and 0.111 % on the gate, against 0.150 %, 0.100 % and 0.150 % from the weights above. The ratio of
island to plate is the island's share of 2/3, as expected, but the state behaves as if it sat on
0.9 to 1.0 pF rather than on C, and 10 fF more on x itself lowered the leak to 11.26 %. The cause
has not been found.
With the weights scaled by the same 0.67 the sum at cold is 11.6 %, against 11.4 % in the leak
bench, so the table's rows are used below in that proportion.

The MIM units' own strays (0.8 % of a unit on the top plate and 1.16 % on the bottom plate) make up
most of the plate rows, and they scale with the branches. The plates alone give 5.5 % in the first
integrator as drawn, at any scale, because every stray is a fixed share of its capacitor. Only a
lower first gain (C larger against the branches) moves them. A first gain lower by a factor k raises
the state's kT/C, referred to the input, by the square root of k (see Noise terms). In the
one-branch network proposed below, a fifth of the first gain would bring the leak near 1 % and the
state's kT/C alone to about 260 uV a cycle, over the 227 uV that the whole first integrator may
have. The 1 % row and the 25 uVrms row therefore cannot both be met with island integrators.

Transfer terms
~~~~~~~~~~~~~~

The gate network is modelled as three nodes: the state x on C, the gate on Cgs through the gate
switch Rs, and the output on Cp with the island's series capacitance Cs between x and the output. Cp
is 0.12 pF in both integrators (the first follower's own output node, and half of it for the second
follower with the loop comparator's input), an estimate. The switch joins a grounded gate to a
charged x, as at the start of the transfer. gm and Cgg come from the gm/ID tables (L = 0.2 um,
Vsd = 0.3 V) at the block runs' currents, and Cgs is Cgg less Cgd. Ron is the switch table's value at the
state's highest voltage.

.. list-table::
   :header-rows: 1

   * - case
     - gm (mS)
     - gm Rs
     - damping
     - overshoot (%)
     - error at 2.2 ns (%)
   * - first, slow, 556 uA, 1 um gate switch
     - 5.06
     - 9.4
     - 0.47 at 0.69 GHz
     - 19.0
     - 0.15
   * - first, cold, 331 uA, 1 um
     - 4.90
     - 8.9
     - 0.48 at 0.68 GHz
     - 18.0
     - 0.05
   * - first, cold, gm Rs = 2
     - 4.90
     - 2
     - 1.0
     - 0
     - 0
   * - second, slow, 278 uA, 0.5 um
     - 2.53
     - 6.9
     - 0.51 at 0.91 GHz
     - 15.6
     - 0.10
   * - second, cold, 166 uA, 0.5 um
     - 2.45
     - 5.8
     - 0.56 at 0.96 GHz
     - 12.4
     - 0.03
   * - second, cold, gm Rs = 2
     - 2.45
     - 2
     - 0.95 at 1.63 GHz
     - 0
     - 0

The gate network alone rings with 12 to 19 % of overshoot, against 16.4 and 32.5 % measured at slow
and cold for the first follower and 32.5 and 41.4 % for the second (CI run of commit d645003). It
leaves almost none of the measured error at 2.2 ns (7.90 and 6.03 %, and 2.40 and 5.21 %). The
0.2 % at 2.2 ns is split over four parts, of which only the first is in this model:

- gate switches, 0.01 %: gm Rs at most 2 at slow and cold, which gives 4.7 um for the first follower's
  switch into x (1853 ohm um at 125 C) and 1.7 um for the second's (1360 ohm um at 0.1 V, 125 C).
  The reset switches get the same for the noise's sake (see Noise terms), 2.7 um and 1.4 um at
  1080 ohm um. The added junction and overlap cost about 5.4 fF and 1.6 fF on the gates, 0.8 %
  and 0.3 % of leak.
- drain bootstrap loop, 0.05 %: the tap overshoots 22 % with the level shifter at 17 uA against the shunt
  (design review of the second landing, F14). The budget gives the tap an overshoot of at most 5 %.
- bias kick, 0.1 %: the step kicks the local cascode gate by 7.4 mV and vbc by 3.8 mV, which
  leaves a tail of 0.47 % of the step with a time constant of about 10 ns (F14). The kick must
  therefore come down about five times, for example with the local cascode-gate
  capacitor at about 2.4 pF instead of 0.48 pF (an estimate that scales the kick with the
  capacitor).
- reference selection, nothing: the selection on p2d joins the charged capacitor about 0.25 ns
  before p2 while the gate floats (open items), so the selected pair must join with p2.

That leaves 0.04 % of the 0.2 % for margin. The gate-switch budget of gm Rs = 2 instead of 1 keeps
the first integrator's leak cost at half, and the model shows no overshoot at either value.

The first integrator's step bench checks the gate-switch row on the extracted netlist at cold (code
24), with the switches widened in a scratch copy of the netlist and every other device as drawn.
The overshoot falls from 7.0 % to 0.2 %. What is left at 3 ns has the size of the slow tail that
the review puts down to the bias kick (0.15 % at 3 ns with a 4 um switch on the schematic, F14):

.. list-table::
   :header-rows: 1

   * - first integrator alone, cold
     - overshoot (%)
     - error at 2.2 ns (%)
     - at 3 ns (%)
     - at 5 ns (%)
   * - as drawn, 1 um and 1 um
     - 7.01
     - 0.119
     - 0.018
     - 0.035
   * - switch into x at 4.7 um
     - 0.18
     - 0.069
     - 0.158
     - 0.061
   * - and the reset switch at 2.7 um
     - 0.15
     - 0.031
     - 0.185
     - 0.065

Input and reference gains
~~~~~~~~~~~~~~~~~~~~~~~~~

The input is sampled on the state-side plate of C1. Its stray adds its charge to x whole, while C1's
own charge reaches x with the island's factor Cu / Ctot, so the input gain rises by
Ctot Cp / (Cu C1). The reference is sampled on the island-side plate of C2a, and its stray's charge reaches x with
(C1 + C2) / Ctot, which lowers the reference gain by (C1 + C2) Cp / (Cu C2).

.. list-table::
   :header-rows: 1

   * - path, typical
     - stray, both halves (fF)
     - factor
     - gain change
   * - first, input (state side of C1)
     - 22.2
     - 3 / pF
     - +6.7 %
   * - first, reference (island side of C2a)
     - 28.5
     - 2 / pF
     - -5.7 %
   * - second, input (state side of C3)
     - 8.3
     - 16 / pF
     - +13.3 %
   * - second, reference (island side of C2)
     - 15.5
     - 8 / pF
     - -12.4 %

The first integrator's ratio is then 1.13, against 1.11 in the model bench's fit, and the second's
1.29, against 1.17. With the factor of 0.67 that the leak runs found for a stray's charge, the first
ratio is 1.09, so the fit lies between the two counts. The strays change with the corner only through the junctions (22.6 and 28.8 fF
at cold), so a reference trimmed by the typical ratio stays within 0.3 % in the first integrator
over the corners, inside the 1 % budget. The second integrator's ratio is not explained to better
than 0.1 by this count, so its trim must come from the model bench's fit at each corner.

State ranges
~~~~~~~~~~~~

The ideal loop with the circuit's gains (``tools/measure.py`` state ranges, 2000 cycles, DC in steps
of 2.5 mV) keeps the first state within -0.135 to 0.1425 V over 15 to 285 mV. The second state
reaches 0.181 V there, 0.218 V at 12.5 to 287.5 mV and 0.274 V at 10 to 290 mV, and half of that
with a second gain of 0.0625. Saturation edges of the CI runs of commits 813273b (first follower)
and 3db6b41 (second follower), in V:

.. list-table::
   :header-rows: 1

   * - follower
     - edge at cold
     - edge at slow
     - highest state, 15 to 285 mV
     - margin at cold
     - margin at slow
   * - first
     - 0.213
     - 0.092
     - 0.1425
     - +70 mV
     - -50 mV
   * - replica, end of its full-reference step
     - 0.213
     - 0.092
     - 0.19
     - +23 mV
     - -98 mV
   * - second, gain 0.125
     - 0.234
     - 0.202
     - 0.181
     - +53 mV
     - +21 mV

At 1.08 V and -40 C both followers hold 15 to 285 mV, and the second holds 12.5 to 287.5 mV. At
slow the second holds 15 to 285 mV (0.181 V against 0.202 V) and not 12.5 to 287.5 mV, so 15 to
285 mV is the widest range to state with a second gain of 0.125. At slow the first follower and the replica
are out by 50 and 98 mV, so the rebuilt follower needs about 0.1 V more headroom at 125 C. Most of
it must come from the current source and cascode, because the slow edge is the lower one although
Vsg is 33 mV smaller there (gm/ID tables), and the follower carries 556 uA at slow against 331 uA at
cold. Halving the second gain widens the range to 7.5 to 292.5 mV, but with half-size branches it
raises the second integrator's noise in band about twice (an estimate), so the gain is kept at
0.125. Recovery beyond the range has not been run for this budget.

Noise terms
~~~~~~~~~~~

Each sampling adds the kT/C of the node that it leaves floating, and each term is referred to the
input through its charge's weight on x over the branch gain. The island is reset first, on p1a, and
the input plate leaves vin on p1 with the island floating. That plate's charge, kT C1 Cu / (C1 + Cu),
therefore enters x whole, while the input's own charge enters at a third. The follower's noise is
sampled twice, on Cu at the end of the reset and on x at the end of the transfer. Its output noise
is that of the follower and its current source together (the source's gm is 0.85 to 0.88 of the
follower's at the same current density, gm/ID tables) with gamma = 1. Both samples come from the
three-node model above, the reset one with the gate grounded through the reset switch and the
output on Cu. The reset sample reaches the input through (C1 + C2) / C1 = 2. First integrator, per
cycle, input-referred, in uV:

.. list-table::
   :header-rows: 1

   * - term
     - typical
     - slow (125 C)
     - cold
   * - island reset, p1a, kT (Cu + C1)
     - 45
     - 52
     - 40
   * - input plate, p1
     - 136
     - 157
     - 120
   * - reference branch, p1, kT / C2
     - 64
     - 74
     - 57
   * - state at the end of p2, kT / (C + Cs)
     - 111
     - 128
     - 98
   * - all kT/C
     - 193
     - 222
     - 170
   * - follower, transfer sample, 1 um gate switch
     - 268
     - 345
     - 263
   * - follower, reset sample, 1 um reset switch
     - 195
     - 238
     - 174
   * - follower, both switches at gm Rs = 2
     - 291
     - 334
     - 257
   * - all, both switches at gm Rs = 2
     - 349
     - 401
     - 308
   * - in band (divided by the square root of the OSR)
     - 34.9 uVrms
     - 40.1 uVrms
     - 30.8 uVrms

As drawn the first integrator gives 47.5 uVrms in band at slow. The reset switch rings with the
follower as the gate switch does (gm Rs of 5.5 at slow), so it gets the same budget of gm Rs = 2
for the noise's sake.

The second integrator's terms, referred to its own input, come to 881 uV of kT/C and 982 uV of
follower noise a cycle at slow. They reach the modulator's input through the first integrator, by an
rms factor of 0.039 over the band with a first pole of 1, 0.043 at 0.99 and 0.071 at 0.97 (first
gain 0.5, tap 0.93), so 5.1 uVrms in band at slow with the first pole at 1 and 9.3 uVrms with it at
0.97. The loop comparator's 0.6 mV is shaped by the full noise transfer and is below 0.1 uVrms. The
model bench's figure of 0.36 mV for the first follower at typical is of the same order as the 331 uV
here. Note that the model's noise estimate shapes the second integrator's noise by 1 - p1 z^-1
alone, without the first path's gain of 0.5 x 0.93 beside it, which understates that term about
twice with the first pole near 1.

The budget at slow, per cycle, is 150 uV of kT/C and 170 uV of follower noise in the first
integrator, and 6 uVrms in band from the second, which is 23.5 uVrms in all. Every term of the first
integrator scales with one over the square root of its capacitors, and the follower's with its load
and its current together at a fixed time constant. Meeting the budget with today's network needs
every first-integrator capacitor and the first follower's current about 3.1 times larger (401 uV to
227 uV), so the first follower alone would take about 1.1 mA and 1.4 mW at typical, and the
modulator about 2.6 mW. Noise and power cannot both close in this architecture.

Current of every block
~~~~~~~~~~~~~~~~~~~~~~

Each block ran on its own supply branch (scratch run of commit 382dd27, fixed code 12, 150 mV,
typical, averaged over 40 cycles after the hold, 1.628 mW in all against 1.626 mW in the power bench
of the same commit with the calibrated code 12):

.. list-table::
   :header-rows: 1

   * - block
     - from vdd (uA)
     - from vref (uA)
     - power (uW)
     - budget (uW)
   * - first follower, with its level shifter
     - 378.9
     -
     - 454.7
     - 505
   * - first integrator, switch drivers and vref
     - 4.1
     - 29.1
     - 13.6
     - 15
   * - second follower
     - 189.7
     -
     - 227.6
     - 230
   * - zero follower
     - 95.0
     -
     - 114.0
     - 114
   * - threshold follower
     - 95.0
     -
     - 114.0
     - 57
   * - second integrator, switch drivers and vref
     - 3.6
     - 5.8
     - 6.0
     - 6
   * - bias reference
     - 29.6
     -
     - 35.5
     - 36
   * - bias DAC and lines
     - 187.3
     -
     - 224.8
     - 200
   * - phase generator
     - 241.4
     -
     - 289.6
     - 270
   * - loop comparator and reference switch
     - 37.1
     -
     - 44.5
     - 45
   * - replica with its followers off
     - 58.4
     - 63.5
     - 89.1
     - 0
   * - calibration comparator, output and hold buffers
     - 10.8
     -
     - 13.0
     - 13
   * - reference ladder
     -
     - 6.0
     - 1.8
     - 2
   * - all
     -
     -
     - 1628
     - 1493

At cold (code 24) the same blocks take 1.323 mW and at slow (code 18) 1.946 mW, with the first
follower at 348 and 584 uA. After calibration the replica's followers are off, but its delay line,
plate drivers and vref switches still run every cycle and take 89 uW, so they must stop with cal_en.
The threshold follower only sets the comparator's reference and is budgeted at an eighth of the
second follower. The DAC and the phase generator must give up 25 and 20 uW. That leaves 50 uW for
the first follower to grow, about 10 %. The calibration logic is not in the table. With its clock
stopped after done it draws 3 uW at typical (see Calibration logic through the stock flow), which
comes out of the same 50 uW.

For the rebuild
~~~~~~~~~~~~~~~

With two branches on the island, the follower's and the island's noise reach the input doubled, and
no sizing inside 1.5 mW meets the noise row. The nearest change of architecture is a first integrator
with one branch on its island: C1 samples vin on its state-side plate and vref b on its island-side
plate in the reset phase, so the input and the reference share one capacitor. The follower's reset
sample and the island's charge then reach the input with a factor of 1 instead of 2, and both plates
of C1 are driven when it is sampled. The bit must then be ready before the first integrator's reset
phase ends, and because the second state is valid only at the end of p1, the loop gains a cycle of
delay. The loop with that delay has not been run. Estimates at slow for that network with Cu = C1 =
C = 1.1 pF (gain 0.5) and the first follower at 1.1 times today's current:

.. list-table::
   :header-rows: 1

   * - quantity
     - today
     - one branch, estimate
   * - kT/C a cycle, input-referred
     - 222 uV
     - 153 uV
   * - follower noise a cycle, both switches at gm Rs = 2
     - 334 uV
     - 182 uV
   * - in band with 6 uVrms from the second integrator
     - 40.5 uVrms
     - 24.5 uVrms
   * - first-integrator plates and switches, share of the island
     - 2/3
     - 1/2
   * - first leak
     - 11.4 to 13.0 % measured
     - about 5 %

Sizes that the budget points to:

.. list-table::
   :header-rows: 1

   * - item
     - today
     - rebuild
   * - first integrator capacitors
     - Cu, C1 and each C2 1 pF, C 0.667 pF
     - Cu, C1 and C 1.1 pF, no C2
   * - first follower current at typical, xm1 and xm5
     - 361 uA, 120 um
     - 400 uA, 132 um, same density
   * - first gate switch into x, reset switch
     - 1 um, 1 um
     - 5.2 um, 3.0 um (gm Rs = 2 at slow)
   * - second gate switch into x, reset switch
     - 0.5 um, 1 um
     - 1.7 um, 1.4 um
   * - second integrator gain, C
     - 0.125, 0.5 pF
     - 0.125, 0.5 pF
   * - threshold follower
     - size 0.25
     - size 0.125
   * - replica
     - clocked after calibration
     - stopped with cal_en
   * - local cascode-gate capacitor
     - 0.48 pF
     - about 2.4 pF
   * - trim of the reference path
     - none
     - by the fitted ratio, both integrators

The noise and power rows close on these estimates with under 2 % and 1 % of margin, so both need
the rebuilt network's own runs. The input and the reference still see different plate strays, so
the trim of the reference path stays.

Even then the first leak stays near 5 % (the rows of the leak table for one branch of 1.1 pF, a
share of 1/2, the wider gate switches and the measured cost of a femtofarad), against the 1 % row,
because the plate strays are a fixed share of the units. That row is out of reach with island
integrators. The loop model tolerates about 3 % in the first integrator and 5 % in the second for
60 dB with the noise row met (design review of the second landing, F13). The direction left is a
compensation that returns the lost charge with the right sign in both phases, which has not been
tried.

Runs made for this budget, all on commit 382dd27 with the extracted integrators:

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - figure
     - CPU (s)
   * - power bench (``signoff sim``), calibrated code 12
     - typical
     - 1.626 mW
     - 354
   * - each block on its own supply branch, code 12, scratch deck
     - typical
     - 1.628 mW, table above
     - 203
   * - the same, code 18
     - slow
     - 1.946 mW
     - 191
   * - the same, code 24
     - cold
     - 1.323 mW
     - 222
   * - leak bench (``signoff sim``)
     - cold
     - 11.40 % and 8.38 %, as in CI
     - 119
   * - first integrator's step bench (``signoff sim``), code 24
     - cold
     - 0.119 %, 7.01 % overshoot
     - 77
   * - the same deck, gate switches widened in a copy of the netlist
     - cold
     - step table above
     - 61 and 81
   * - leak bench deck, 10 fF added on the input plates, the island, the gate, x
     - cold
     - 12.40, 12.05, 12.51 and 11.26 %, against 11.40 %
     - 149, 155, 132 and 130
   * - operating points of a switch and of xm1
     - typical and cold
     - overlaps above
     - under 1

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

The settling bench steps the first follower with the bit at 0 and at 1 and judges each step
against the final value inside a held phase. The loop decides the first bit on a second state
of only 6 to 14 mV, so its sign differs between corners. The deck therefore reads that bit 5 ns
into the held p2 and, after a 1, drops the input for the rest of the phase, which gives a step at
each bit at every corner. The post leaves out held steps smaller than its least step (0.1 V for
the first follower, 20 mV for the second) and fails unless each bit has a judged step. At slow
the bit-1 step of 16 mV is left out, and the first follower's error is 0.41 % with the bit at 0
and 6.55 % with the bit at 1 (design run of commit 151856a, extracted integrators as first drawn).

Headroom
--------

At the cold corner (ss, 1.08 V, -40 C) the cascode sources sit about 0.15 V below vdd. The
headroom bench ramps the gates of a copy of each follower, biased at the calibrated code, and finds
where its gain leaves a band of 1 % around its gain at the middle of its state range. The margin
is that edge less the highest state of the ideal loop with the circuit's gains: 0.1375 V for the
first state and 0.108 V for the second (see Loop). In the CI run of commit 3db6b41 the
measurement still held the second follower against the plan's loop, whose second state reaches
0.431 V, and gave it margins of -85 to -229 mV (see the design failures). With the circuit's loop the margins at
typical are 202 mV for the first follower and 232 mV for the second (design run, headroom bench
at typical). In the CI run of commit 3db6b41 the first follower had +144, -94, +191 and +18 mV
at typical, slow, fast and cold against a highest state of 0.195 V, so at slow its edge lies below
0.1375 V.

The row is now judged over inputs of 15 to 285 mV, the input range that the datasheet states,
where the ideal loop with the circuit's gains takes the first state up to 0.1375 V and the second
up to 0.181 V. The replica has its own column. The bench keeps the replica's gate through the
calibration and reads it just before each strobe of its comparator, and the post holds the highest
of those values against the first follower's copy, which has the replica's size and bias. At cold
the margins are 69, 32 and 15 mV for the first follower, the second follower and the replica, whose
gate reaches 0.227 V at the strobe (design run of the headroom bench, extracted integrators, on top
of commit 382dd27).

Calibration
-----------

The replica is a three-times copy of the first integrator's transfer network. Its state is kicked
to about -0.11 V in reset, then both input branches take vref, so the follower carries a
full-reference step from -0.11 to 0.19 V, inside the first follower's range at every corner. The
comparator compares the replica output with a full-size trip follower on the 0.5 vref tap, so
both inputs are follower outputs of the same size. The replica holds its output for six gate
delays after p2, until the comparator has decided (reset 560 ps after pc at typical and 915 ps at
cold, against decisions of 170 and 256 ps), and the comparator equalizes its pair's drains in
reset.

Outside calibration the replica is off. Its bias gates go to vdd, the first stage of its delay
chain and its kick driver are NAND gates with cal_en, so that neither switches while the loop
runs, and both inputs of its comparator are pulled to ground. Before, the delay chain, the plate
and reset drivers and the 3 pF branches kept switching every cycle. The power at typical fell from
1.626 mW (CI run of commit d645003) to 1.541 mW with the gated chain and kick, and to 1.530 mW with
the inputs grounded as well, with the calibration still ending at codes 12 and 24 at typical and
cold (design runs of the power and calibration benches on top of commit a74b088, extracted
integrators). With the wider gate switches the calibration ends at 11 at typical, and the analog
part draws 1.477 mW (CI run of commit 0c0f65b). Gating the comparator's strobe as well, through a NAND gate and an inverter, moved
the typical code from 12 to 8, because the later strobe gives the ringing replica more time, so
the strobe is left as it was.

After the search the calibration bench holds cal_en and sweeps the same replica, comparator, DAC
and lines, each code for eight cycles (four to settle and four samples, the decisions that a
search trial judges), from four codes below the result upwards. The sweep reads cal_pass directly,
without the search's flip-flop, which in the co-simulation makes no difference. Figures of the CI run of commit 886440c:

.. list-table::
   :header-rows: 1

   * - corner
     - smallest passing code
     - final code
     - code error
     - cycles
   * - typical
     - 9
     - 10
     - 1
     - 43
   * - slow
     - 15
     - 17
     - 0
     - 43
   * - fast
     - 4
     - 6
     - 0
     - 43
   * - cold
     - 29
     - 31
     - 0
     - 43

At cold the search ended at 31, the end of the DAC, with no margin for mismatch. The replica's
full-reference step slewed there: its state reached 0.11 of 0.19 V by pc, while the current
source kept 0.11 V and the cascode 0.22 V (block scratch runs at cold). The current was short for
two reasons. The constant-gm reference gives 6.7 uA at cold against 10.1 uA at typical, and the
plain line diode sat at 0.5 to 0.6 V while the follower sources keep 0.1 to 0.15 V at 1.08 V,
which put the followers about a quarter below their typical ratio. We cascode the line diode from
vbc and give the top bit 24 steps instead of 16. Codes 0 to 15 keep their typical current within
1 %, so the typical code and the power are unchanged, and codes 16 to 31 reach about a fifth more.
The cost is a jump of nine steps from code 15 to 16. The first follower now runs 109 to 388 uA
over the codes at cold, against 103 to 321 uA before.

Design runs of the calibration bench with the repaired DAC (commit 3fd7428, extracted
integrators as first drawn): smallest passing code 10, 16, 5 and 21 at typical, slow, fast and
cold, final code 12, 18, 7 and 22, code error 0, 0, 0 and 1, 43 cycles each. The code error of 1
at cold comes from code 20, which passed in the search coming down from 24 and failed in the sweep
coming up from 19, so some memory of the bias lines is left. In the CI run of commit 3db6b41, with
the redrawn integrators and the second integrator's new capacitors, the smallest passing codes
are 10, 16, 5 and 22, the final codes 12, 18, 7 and 24, the code error 0 at every corner and in
the ten mismatch samples, and the search takes 43 cycles everywhere. The first follower still needs 410
to 480 uA to settle within 0.2 % at cold, more than the replica asks for, because its error at
2.2 ns is a ringing of about 1 GHz read at one instant.

The ten mismatch samples at typical all ran (smallest passing code 8 to 10, code error 0 to 1, 43
cycles, design run of commit dd62fb8, which has the same circuit). The comparator decides pass with
the replica about 9 mV below the trip follower, about one code at code 8.

The logic registers cal_pass in one flip-flop and the search reads the registered value, so that
the comparator's late decisions at slow only meet that flip-flop (see the flow's constraints
below). The samples of a trial are still the replica's decisions in its cycles WAIT to WAIT + 3
after the code change; the trial holds its code for one cycle more, WAIT + 5 in all, while the
last of them is read. A search of five trials therefore takes 48 cycles, and 57 when code 0 is
tried. Until this change a trial lasted WAIT + 4 cycles and a search 43 (51), and the plan's
allowance of a wait of 6 within 64 cycles no longer holds: six trials with WAIT = 6 take 69
cycles, so WAIT may grow to 5 at most.

We check the search itself in Icarus, against a behavioural replica test that passes from a
smallest passing code upwards and whose result lags the code by a set number of cycles, as the
bias lines do. cal_pass changes 2.75 ns after a rising edge. The logic bench runs every smallest
passing code from 0 to 31 and the case where none passes, at lags of 0 to 4 cycles, and compares
code, done, cal_en and cal_fail after every edge with a reference search. Each trial must hold its
code for WAIT + 5 cycles, and done must rise on edge 48 after the release (57 when code 0 is
tried) and hold its code after. Five more cases force one failing sample into the trial at code
16, which must fail the trial in the sampling window and be ignored in the wait and in the
trial's last cycle, whose decision is not read. The bench passes with WAIT = 4 and 5, and a unit
test keeps that with WAIT = 6 it reports the 69 cycles. With WAIT = 4 the first sample comes five
edges after a code change, so a lag of 4 is the longest that the search takes. A lag of 5 gives wrong codes, and a unit test keeps that so. Note that the bias line
settling row, which asks for 1 % of the final current, gives 4.9 to 5.9 cycles (CI run of commit
3db6b41), longer than the wait. How many cycles the replica's decision itself lags on transistors
has not been measured.

The reset test releases rst_n mid-cycle, 0.3 ns and 1 ps before a rising edge, in the same time
step as the edge, and 1 ps and 0.3 ns after it. It asserts rst_n again during the wait and the
sampling of a trial, for a 1 ns pulse between edges, with the edge that raises done, and after
done. Every time the search must restart from code 31 and finish with the right code and edge
count (one edge less is accepted for the release with the edge). cal_pass is unknown while rst_n
is low. The outputs are sampled every 50 ps from 1 ps after the first assertion, and each output
that is x or z at a sample counts. A search that does not restart or finish fails the run.

.. list-table::
   :header-rows: 1

   * - testbench
     - figure
     - cases
     - result
   * - logic bench
     - failures = 0
     - 169
     - met
   * - reset test
     - unknown_outputs = 0
     - 14
     - met

Both are design runs of commit b018a16 (``signoff sim`` of logic_bench and logic_reset). The
planted fault, which adds the margin to the largest failing code instead of the smallest passing
one, gave 288 failures in the logic bench on a patched copy of the same commit, and made the
reset test fail.

Transfer over the input range
-----------------------------

``make dc_sweep`` runs the ones-density over 25 to 275 mV in steps of 25 mV at typical and cold,
``make edges`` the 15 and 285 mV points and the overload step at cold and at fast and hot, and
``make crossings`` the corner crossings; their printouts are kept in build/runs. Each costs 12 to
20 minutes of one core a point.

``make dc_sweep`` on commit 6897aad (schematic, before the bias DAC repair and the second
integrator's new capacitors; codes 10 at typical and 31 at cold), error against the ideal loop:

.. list-table::
   :header-rows: 1

   * - input (mV)
     - 25
     - 50
     - 75
     - 100
     - 125
     - 150
     - 175
     - 200
     - 225
     - 250
     - 275
   * - typical
     - 0.005
     - 0.01
     - 0.015
     - 0.01
     - 0.02
     - 0
     - 0.015
     - 0
     - 0.025
     - 0.03
     - 0.035
   * - cold
     - 0.005
     - 0.01
     - 0.005
     - 0
     - 0.015
     - 0.005
     - 0.005
     - 0
     - 0.015
     - 0.035
     - 0.055

Up to 200 mV the density follows the input within the specification's 0.02 at both corners. Above
it the error grows towards the top of the range, to 0.035 at typical and 0.055 at cold at 275 mV,
where the bits run high. The worst error is 0.055 against 0.02.

The overload step (330 mV for 300 cycles, then 150 mV, ``make edges``' overload runs on commit
6897aad, schematic) recovers at cold within 6 cycles: every window of 100 cycles after that is
within 1/50 of the ideal density, and the last one reads 0.5. At fast and hot the post finds no
recovery, because the loop settles within about 25 cycles to a density of 0.55 to 0.56, the same
error that the fast and hot crossing shows at 150 mV without an overload (0.06), so every window
stays more than 1/50 off.

The design runs of the density benches on the merged repairs (error against the ideal loop, at
most 0.02):

.. list-table::
   :header-rows: 1

   * - input
     - typical
     - slow
     - fast
     - cold
   * - 75 mV
     - 0.02
     - 0.04
     - not run
     - 0.005 to 0.01
   * - 150 mV
     - 0.005
     - 0.055
     - 0
     - 0 to 0.015
   * - 200 mV
     - 0 (before the last loop commit)
     - not run
     - not run
     - not run
   * - 250 mV
     - 0.06 to 0.09
     - not run
     - not run
     - 0.07

``make crossings`` on commit 81065c3 (schematic; the fixed-code points were rerun on commit
95cf4f3, the same circuit, after the bench repair described under failures):

.. list-table::
   :header-rows: 1

   * - crossing
     - 75 mV
     - 150 mV
   * - fast and hot (ff, 1.08 V, 125 C), code 4
     - 0.05
     - 0.06
   * - slow transistors, fast passives (ss, 1.08 V, 125 C), code 6
     - 0.04
     - 0.005
   * - fast transistors, slow passives (ff, 1.32 V, -40 C), code 16
     - 0
     - stopped at 53 ns in the power-up, on the isolated well's deep n-well diode of the first
       follower
   * - calibrated at fast (code 6), run at slow
     - 0.04
     - 0.07

Every miss is at 125 C and 1.08 V, whatever the transistors' corner and whatever the code: the
fast code at slow gives 0.04 and 0.07 where the slow code gives 0.04 and 0.055. The loop's error
therefore follows temperature and supply, not the bias current.

At the edges of the range (``make edges``, density points only, commit 95cf4f3, schematic) the
error at cold is 0.01 at 15 mV and 0.045 at 285 mV, where every bit is a one. At fast and hot
both points give 0.045 (0.095 against 0.05 at 15 mV, and again every bit a one at 285 mV).

At 250 mV the bits stick at one zero in ten or twelve, and at slow the density runs high at both
inputs; the first state's mean offset times the first integrator's leak (see the integrators)
accounts for most of it. The worst error seen is 0.09 against the specification's 0.02.

Calibration logic through the stock flow
----------------------------------------

The calibration logic goes through the kit's stock OpenROAD flow (``make flow``, or the flow bench
of the sign-off configuration). ``flow/run.py`` runs the flow from synthesis to the final report in
a run folder of its own, with slang as the SystemVerilog front end, and then times the routed
design once for each corner in a separate OpenSTA session, with the slow or the fast Liberty
alone, the committed constraints and the flow's extracted SPEF. We time it again because the
flow's final report gives a single worst slack over both corners. Both corners read the same SPEF,
the one extraction that the flow makes with the platform's rules. The router's count of remaining
violations is read from the flow's route metrics.

The constraints are these:

- The clock is 200 MHz (5 ns), propagated once the tree is built.
- cal_pass has an input delay of 2.5 ns (min) and 4.5 ns (max) after the rising clk edge. The
  replica comparator is strobed after the falling edge, so cal_pass cannot change before 2.5 ns.
  It changed 3.09 to 3.15 ns after the edge at typical and 3.41 to 3.67 ns at slow, and up to
  3.93 ns over ten mismatch samples at slow, where the replica's margin is smallest (design runs
  of the calibration bench on the sources of commit 5096bd7); the maximum leaves about 0.5 ns
  beyond that. The CI run of commit d9217c0 gave the same at typical, slow, fast (2.90 to 2.95
  ns) and cold (3.44 to 3.67 ns), and 3.09 to 3.41 ns over the ten mismatch samples at typical. The calibration bench measures every change of cal_pass after the
  release, read at half the supply from the rising edge at the clk pin, and fails on one outside
  this window, at every corner and mismatch sample that it runs. A run in which cal_pass never
  changes reports no change and passes this check, since the calibration rows judge it. The logic registers cal_pass in
  one flip-flop before the search reads it, so only that flip-flop's setup has to be met. The
  replica comparator is strobed from the clk pin ahead of the tree, so the window counts from the
  clock source, not from the registers' mean arrival, and the tree's latency is credit for setup
  and a cost for hold.
- rst_n only clears the two-stage reset synchronizer. Its removal check is dropped and its path
  is held to 5 ns, because the release is resynchronized inside the logic.
- The outputs feed the bias DAC and the integrators' hold as levels, so they are held to the cycle
  that launched them (output delay 0, 10 fF load).
- Every cell and net is derated by 5 %, early and late, in the constraints themselves, so the
  flow's repairs and the timing per corner see the same derate.
- The flow repairs at two corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), with the kit's
  Liberty of sg13g2_stdcell and a margin of 0.1 ns for setup and hold.

Once done has risen nothing in the logic changes, so its flip-flops take the clock through the
kit's latch-based clock gate (sg13g2_lgcp_1), enabled by not done. The gate's latch is open while
clk is low, so the gate closes after the edge that raises done and can only open again in a low
phase, and the gated clock never carries a runt pulse. rst_n clears done asynchronously, which
opens the gate again for a rerun. The reset synchronizer sits behind the gate too, because rst_n
clears its stages without a clock. ``rtl/clock_gate.sv`` instantiates the kit's cell when
SYNTHESIS is defined and is a latch and an AND gate otherwise, for Icarus and the co-simulation.
The reset test counts the gated clock's edges after done and fails on any.

Two settings follow from the kit. Liberty limits every net to a fanout of 8, the clock too, so the
tree's leaves are clustered by 8 at most and its root is buffered every 100 um. The platform's
routing tracks miss the cells' grid, so Metal1 to Metal5 get tracks of 0.48 um in x and 0.42 um in
y, and global routing a layer adjustment of 0.3. Decap cells are left out of the fill. The core is
placed at 35 % utilization, which gives a die of 118 um by 118 um.

Synthesis maps the logic to 192 cells, 28 of them flip-flops, with the clock gate and a tree of 5
buffers behind it. Figures of the design run of ``flow/run.py`` on the sources of commit 5096bd7,
the same in the CI run of commit d9217c0:

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack
     - 0.685 ns
     - 0.585 ns
   * - worst hold slack
     - 0.298 ns
     - 0.126 ns

The detailed router ended with no violation. Setup at both corners is set by cal_pass into its
flip-flop: from the 4.5 ns arrival an input buffer and the flip-flop's setup leave the slack, with
the tree's latency as credit. Inside the logic every register path keeps more than 3 ns at slow.
Before cal_pass was registered it went through the trial decision and the margin adder to the
code registers, 1.72 ns at slow (flow/run.py on commit 87eb6b2), and with a 3 ns input delay
setup at slow kept 0.528 ns (design run of commit 4e5f8a8). The calibration comparator decides later than that allowed at slow (see
the design failures). Hold at fast is set by the direct path between the two stages of the reset
synchronizer, which the repair left just above its 0.1 ns margin. The whole run took 117 s of CPU
(99 s user and 19 s system) and 99 s of wall time.

Power of the logic
~~~~~~~~~~~~~~~~~~

The power row counts the logic as it is built. ``make logic`` runs the stock flow, has it write
the routed netlist as CDL with the pin order of the kit's cells, and ``tools/logic_netlist.py``
turns that into a subcircuit of the kit's cell netlists, with each net's routed wire capacitance
from the flow's SPEF lumped to ground. The power bench (``benches/power.py``) simulates it in a run
of its own at the corner (``benches/power_logic.sp``): clk at 200 MHz through 50 ohm with 50 ps
edges, 10 fF on every output as in the flow's constraints, and cal_pass replaying the replica's
answers of a search whose smallest passing code is 9. The search then ends at code 11 after 48
cycles, as the modulator's does at typical, and the bench refuses the logic's figure if the
routed netlist ends anywhere else. The logic's supply power over 20 cycles from 5 after done is
added to the analog part's vdd and vref.

The logic is simulated apart because its 1,936 transistors (1,658 before cal_pass was registered)
are more than five times the modulator's 372, and in one run with the modulator every one of them
would be evaluated at each of the loop's timepoints over the whole 1.6 us. Alone, its 380 ns took
4.4 minutes of CPU against the analog part's 4.1 minutes (design run of commit 4e5f8a8); it now
runs 405 ns, and the whole power bench took 12.3 minutes of CPU alone on the machine (design run
of commit 5096bd7).

.. list-table::
   :header-rows: 1

   * - logic, typical
     - after done (mW)
     - searching (mW)
     - power row (mW)
   * - flip-flops clocked throughout (design run of commit 59a707e)
     - 0.179
     - 0.220
     - 1.656
   * - clock gated after done (design run of commit 4e5f8a8)
     - 0.003
     - 0.230
     - 1.480
   * - cal_pass registered, 48 cycles to done (CI run of commit d9217c0)
     - 0.003
     - 0.253
     - 1.480

The analog part drew 1.477 mW in every run. The CI run of commit 5643f70 gave the same figures as
the second.

CPU time
--------

Each run is one single-threaded ngspice process, and most of its CPU is spent evaluating the
transistors. A density run at 150 mV, cut at 1.3 us (the power-up, the calibration and about ten
cycles after it), took 220 s, of which 196 s loaded the matrix and 15 s factored and solved it,
over 17,557 accepted and 6,325 rejected timepoints (design run of commit bd3724a at typical,
``rusage all``). In the whole run at 150 mV a clock cycle takes about 250 timepoints: 89 in the
nanosecond after the rising clock edge, 134 in the 1.5 ns after the falling edge and about 28 in
the rest, with a median step of 11.7 ps (design run of commit 9c6a6f9 at typical). Those are the
times at which the switches move and the followers ring near 1 GHz (F14). Damping the followers
does not cut them, though. The same 60-cycle cut at the fixed code 12 (``density_fixed_code.sp``
stopped at 1.35 us, extracted integrators) took 26,998 timepoints and 227 s as drawn, and 27,172
timepoints and 248 s with both gate switches four times as wide (1 to 4 um and 0.5 to 2 um; design
runs of commit 382dd27 at typical, ``rusage all``). On the step bench that width takes the first
follower's overshoot from 14.6 % to 2.1 % (F14 of the design review of the second landing). A quarter of the timepoints are rejected, and the steps are set by the
edges of the phases and the comparators' regeneration rather than by the followers' ringing.

The table gives the CPU time of every run of the CI run of commit d645003 on a clean clone with 8
cores. It was read from the process table once a second while CI ran, by ``tools/cpu_table.py``
(outside CI; a process that lives less than a second is missed), and summed over the processes
of each run folder: the bench and corner, ``sample_N`` for a mismatch sample, and the copy that a
planted fault runs in.

The whole CI took 72.0 minutes and 318 minutes of CPU (316.5 user and 1.7 system, by ``time``),
against 95 minutes and 484 minutes of CPU in the CI run of commit 813273b and 108.5 minutes and 533
in a repeat of the CI of commit fbfb203. The modulator's spec group took 31.5 minutes (1890 s) and
232 minutes of CPU, so about 7.4 cores were busy. Its faults took 40.1 minutes (2408 s) and 74
minutes of CPU: the sign-off reruns a fault's row at one corner after another, and the fault aimed
at model_sndr reruns the model bench, 9.1 to 12.5 minutes a corner and 43.5 minutes in all. The
other faults took at most 15 minutes of CPU each, so for more than 20 minutes that one run was the
only one and seven of the eight cores were idle. On a machine
with 2 cores the same CI would take about 116 minutes for the spec group and about 44 for the
faults, about 160 minutes against CI's limit of 120, so it would still land nothing there. The two
drawn integrators' configurations took 8.1 minutes of CPU beside the modulator's.

A second CI run on the same machine, of commit cfbb8ef (the same benches, with only CI's reading of
the verdict lines and the documents changed), gave the same figures in every row and took 93.1
minutes and 422 minutes of CPU (420.2 user and 2.3 system): 41.7 minutes for the spec group and
50.9 for the faults. Every run took 25 to 45 % longer than in the first (density_150mv at typical
812 s against 650 s, the calibration's fifth mismatch sample 297 s against 180 s), with nothing
else of ours running, so this machine's speed varies by about that much, and CI's wall time with it.

The CI run of commit 0c0f65b, with the followers' gate switches widened, the replica gated off
after calibration and the headroom bench's replica column, took 66.4 minutes (3984 s) on the same
machine, with its spec group in 35.2 minutes (2114 s) and its faults in 30.7 minutes (1842 s), and
343 minutes of CPU by the process table. A plain ngspice run of one density deck ran beside it for
21 minutes of its faults. The fault aimed at model_sndr reran the model bench for 7.9 to 9.0 minutes
a corner, 34.1 minutes of CPU in all, against 43.5 before. The density runs, at 9.7 to 11.2
minutes each, are now the longest. The CI run of commit a8d2444, which changed only documents and
open items, gave the same figures in every row in 55.4 minutes (3323 s), with nothing else running.

The CI run of commit 5643f70, in which the power bench also simulates the calibration logic on the
kit's cells and the build runs the logic's flow once more for it, took 67.0 minutes on the same
machine (339.9 minutes user and 2.2 system by ``time``), with its spec group in 35.3 minutes (2116
s) and its faults in 30.0 minutes (1797 s), and 338.9 minutes of CPU by the process table. The
power bench took 10.2 minutes of CPU against 4.4 before, and the two flow runs 2.3 against 0.8. The
fault aimed at model_sndr reran the model bench for 7.4 to 9.4 minutes a corner, and the model
bench of the spec group, at 9.3 to 10.4 minutes a corner, is now the longest run.

The CI run of commit d9217c0, in which each calibration trial lasts a cycle more, took 81.6 minutes
(422.3 minutes user and 2.6 system by ``time``, 421.5 minutes of CPU by the process table), with
its spec group in 44.9 minutes (2694 s) and its faults in 34.4 minutes (2064 s). The benches that
co-simulate the logic and run the loop after it took 1.5 to 1.9 times their CPU of the CI run of
commit 5643f70 (density 11.9 to 13.7 minutes, settling 7.2 to 7.7, headroom 5.2 to 5.6), and those
without the logic 0.9 to 1.2 times. The longer search is not the cause: density_150mv at typical
took 644 s of CPU with this commit's logic and 657 s with the logic of commit 87eb6b2, with the
same density, run side by side with nothing else of ours running (design runs on the sources of
commit d9217c0). A CI run of commit ddaea9c, with the same benches, took 76.3 minutes and 386.6
minutes of CPU on the same machine earlier the same day.

The table (written by ``python3 tools/cpu_table.py table cpu.csv --under CLONE`` from the samples
of the CI run of commit d9217c0) gives the CPU minutes of every run folder, longest first. Rows
that are not sign-off runs:
``.`` is the clone itself (the build, the gm/ID tables and the unit tests), ``/opt/orfs/flow`` the
calibration logic's flow, ``/tmp/calibration_rtl_*`` the unit tests of the calibration logic,
``/var/tmp/signoff-*`` the copies of the project that the sign-off makes for a planted fault, and
``cells/*`` the sign-off's own netlist reads. A run that ended within a second, like most start-up
runs and the logic benches, shows as 0.0 or not at all.

.. list-table::
   :header-rows: 1

   * - run
     - CPU minutes
   * - modulator/spec/density_150mv/cold
     - 13.7
   * - modulator/spec/density_75mv/cold
     - 13.7
   * - modulator/spec/density_150mv/fast
     - 13.6
   * - modulator/spec/density_75mv/typical
     - 13.5
   * - modulator/spec/density_150mv/typical
     - 13.4
   * - modulator/spec/density_75mv/fast
     - 13.2
   * - modulator/spec/density_75mv/slow
     - 12.3
   * - modulator/spec/density_150mv/slow
     - 11.9
   * - modulator/spec/power/typical
     - 11.3
   * - modulator/faults/second_state_capacitor_quarter/run/spec/model/cold
     - 10.2
   * - modulator/spec/model/fast
     - 9.8
   * - modulator/spec/model/cold
     - 9.6
   * - modulator/faults/second_state_capacitor_quarter/run/spec/model/typical
     - 9.4
   * - modulator/faults/second_state_capacitor_quarter/run/spec/model/fast
     - 9.4
   * - modulator/spec/model/typical
     - 9.3
   * - modulator/faults/second_state_capacitor_quarter/run/spec/model/slow
     - 8.9
   * - modulator/spec/model/slow
     - 8.4
   * - modulator/spec/settling/cold
     - 7.7
   * - modulator/spec/settling/typical
     - 7.5
   * - modulator/spec/settling/fast
     - 7.4
   * - modulator/spec/settling/slow
     - 7.2
   * - modulator/spec/settling_300mhz/fast
     - 6.4
   * - modulator/spec/settling_300mhz/cold
     - 6.2
   * - modulator/spec/settling_300mhz/typical
     - 6.1
   * - modulator/spec/headroom/cold
     - 5.6
   * - modulator/spec/headroom/typical
     - 5.5
   * - modulator/spec/headroom/fast
     - 5.5
   * - modulator/spec/settling_300mhz/slow
     - 5.4
   * - modulator/spec/calibration/cold
     - 5.3
   * - modulator/spec/calibration/typical
     - 5.3
   * - modulator/spec/headroom/slow
     - 5.2
   * - modulator/spec/calibration/typical_sample_3
     - 5.1
   * - modulator/spec/calibration/fast
     - 5.1
   * - modulator/spec/calibration/typical_sample_1
     - 5.1
   * - modulator/spec/calibration/typical_sample_2
     - 5.0
   * - modulator/spec/calibration/slow
     - 4.9
   * - modulator/faults/calibration_inputs_swapped_outcome/run/spec/calibration/fast
     - 4.9
   * - modulator/faults/calibration_inputs_swapped/run/spec/calibration/fast
     - 4.8
   * - modulator/spec/calibration/typical_sample_4
     - 4.7
   * - modulator/faults/calibration_inputs_swapped_outcome/run/spec/calibration/typical
     - 4.6
   * - modulator/faults/calibration_inputs_swapped/run/spec/calibration/slow
     - 4.5
   * - modulator/faults/calibration_inputs_swapped/run/spec/calibration/typical
     - 4.5
   * - modulator/spec/calibration/typical_sample_10
     - 4.5
   * - modulator/spec/calibration/typical_sample_5
     - 4.4
   * - modulator/spec/calibration/typical_sample_8
     - 4.4
   * - modulator/spec/calibration/typical_sample_6
     - 4.3
   * - modulator/spec/calibration/typical_sample_7
     - 4.3
   * - modulator/spec/calibration/typical_sample_9
     - 4.3
   * - modulator/faults/calibration_inputs_swapped_outcome/run/spec/calibration/slow
     - 4.3
   * - modulator/faults/calibration_inputs_swapped_outcome/run/spec/calibration/cold
     - 4.2
   * - modulator/faults/calibration_inputs_swapped/run/spec/calibration/cold
     - 4.2
   * - modulator/spec/code_sweep/fast
     - 3.0
   * - modulator/spec/code_sweep/typical
     - 3.0
   * - modulator/spec/code_sweep/cold
     - 2.8
   * - modulator/spec/code_step/fast
     - 2.8
   * - /opt/orfs/flow
     - 2.7
   * - modulator/spec/code_sweep/slow
     - 2.7
   * - modulator/spec/code_step/typical
     - 2.6
   * - modulator/spec/leak/fast
     - 2.6
   * - modulator/spec/code_step/cold
     - 2.5
   * - modulator/spec/code_step/slow
     - 2.5
   * - modulator/spec/leak/cold
     - 2.3
   * - modulator/spec/leak/typical
     - 2.3
   * - modulator/spec/leak/slow
     - 2.3
   * - second_integrator/spec/second_integrator_step/cold
     - 1.6
   * - second_integrator/spec/second_integrator_step/typical
     - 1.6
   * - second_integrator/spec/second_integrator_step/slow
     - 1.5
   * - second_integrator/spec/second_integrator_step/fast
     - 1.5
   * - .
     - 1.4
   * - first_integrator/spec/first_integrator_step/slow
     - 1.3
   * - first_integrator/spec/first_integrator_step/cold
     - 1.2
   * - first_integrator/spec/first_integrator_step/fast
     - 1.2
   * - first_integrator/spec/first_integrator_step/typical
     - 1.1
   * - modulator/spec/comparator/fast
     - 0.5
   * - modulator/spec/comparator/slow
     - 0.4
   * - modulator/faults/comparator_latch_miswired/run/spec/comparator/fast
     - 0.4
   * - modulator/faults/comparator_latch_miswired/run/spec/comparator/typical
     - 0.4
   * - modulator/spec/comparator/typical
     - 0.4
   * - modulator/faults/comparator_latch_miswired/run/spec/comparator/slow
     - 0.4
   * - modulator/spec/comparator/cold
     - 0.4
   * - modulator/faults/comparator_latch_miswired/run/spec/comparator/cold
     - 0.4
   * - second_integrator/drc
     - 0.3
   * - first_integrator/drc
     - 0.3
   * - first_integrator/faults/isolated_well_margin/run/drc
     - 0.3
   * - /var/tmp/signoff-xa5_u941/main
     - 0.2
   * - /var/tmp/signoff-qtx1cb0v/main
     - 0.1
   * - /var/tmp/signoff-pao0djlu/main
     - 0.1
   * - /var/tmp/signoff-v0llifr7/main
     - 0.1
   * - /var/tmp/signoff-a0pm75t_/main
     - 0.0
   * - /var/tmp/signoff-gf0mjyvv/main
     - 0.0
   * - second_integrator/cells/second_integrator
     - 0.0
   * - modulator/spec/startup/slow
     - 0.0
   * - /var/tmp/signoff-qtx1cb0v/main/build/layout/twin/logs/cells/second_integrator
     - 0.0
   * - modulator/faults/calibration_inputs_swapped/run/cells/second_integrator
     - 0.0
   * - modulator/spec/startup/cold
     - 0.0
   * - modulator/cells/second_integrator
     - 0.0
   * - modulator/faults/second_state_capacitor_quarter/run/cells/second_integrator
     - 0.0
   * - modulator/faults/calibration_inputs_swapped_outcome/run/cells/second_integrator
     - 0.0
   * - modulator/faults/second_state_capacitor_quarter/run/cells/first_integrator
     - 0.0
   * - modulator/spec/startup/typical
     - 0.0
   * - build/layout/twin/logs/cells/first_integrator
     - 0.0
   * - build/layout/twin/logs/cells/second_integrator
     - 0.0
   * - modulator/faults/calibration_inputs_swapped/run/cells/first_integrator
     - 0.0
   * - /tmp/calibration_rtl_9e_fbn71/run_cosim_no_pass
     - 0.0
   * - /tmp
     - 0.0
   * - /tmp/calibration_rtl_9e_fbn71/run_cosim_smoke
     - 0.0
   * - modulator/faults/calibration_inputs_swapped_outcome/run/cells/first_integrator
     - 0.0
   * - /var/tmp/signoff-xa5_u941/main/build/layout/twin/logs/cells/first_integrator
     - 0.0
   * - /var/tmp/signoff-xa5_u941/main/build/layout/twin/logs/cells/second_integrator
     - 0.0
   * - /tmp/calibration_rtl_9e_fbn71/run_cosim_zero_pass
     - 0.0
   * - modulator/cells/first_integrator
     - 0.0
   * - /var/tmp/signoff-qtx1cb0v/main/build/layout/twin/logs/cells/first_integrator
     - 0.0

Total, as the script prints it: total 421.5 CPU minutes in 112 runs; longest modulator/spec/density_150mv/cold, 13.7 minutes

What was cut, each measured before and after on one bench at one corner:

- The extracted integrators' fingers are joined into one kit instance each with ``m`` (see the
  layout notes): 86 and 91 fingers become 33 and 47 instances, and the modulator has about 300
  transistors instead of 399. The 1.3 us density cut took 222 s against 280 s with the same
  timepoints and code, and the first integrator's step bench 61.8 s against 80.5 s (design runs of
  commit fbfb203 and its join, on a machine running about 17 other processes). Whole runs at
  typical after the join: density_150mv 781 s and density_75mv 771 s, with the CI run's figures
  (0.505 and 0.275, code 12), the model bench 687 s of CPU and 10.4 minutes of wall time (its
  block runs beside its transistor run), calibration 260 s, leak 146 s (design runs of commit
  9c6a6f9).
- The settling benches ran their power-up and calibration at reltol 1e-4 and a 50 ps maximum
  step. They now run them at the common reltol of 1e-3, as the calibration bench does, and tighten
  it to 1e-4 at done, before any step that is judged. settling went from 529 to 371 s and
  settling_300mhz from 504 to 348 s at typical. The first follower's error moved from 0.86714 to
  0.8671 % and the second's from 2.6763 to 2.6771 %, and at 300 MHz from 4.8786 to 4.8916 % and
  from 1.764 to 1.7627 %, with the states at the first step within 0.3 mV (design runs of commits
  9c6a6f9 and 8c61ac3). ngspice ignores an option changed during a pause in a run started by the
  ``tran`` command (a 1 us RC test: the same 37 timepoints after the change), and applies it in
  one started by ``run`` from a ``.tran`` line (461), so these decks carry a ``.tran`` line.

Measured and not used:

- A shorter power-up. With a 50 ps maximum step the 1 us wait for the bias costs 20,000 timepoints,
  78 s of the leak bench's 146 s at typical. A 0.5 us wait took the leak bench at slow from 150 to
  101 s, but moved the first leak from 13.007 to 12.968 %, because vbp is within 0.1 mV of its
  final value only 673 ns into the power-up at slow (357 ns at typical, 319 ns at cold, 234 ns at
  fast; design runs of commit 9c6a6f9). The maximum step can't be changed in a paused run.
- trtol kept at 7 in the co-simulated decks (below).
- The KLU solver: the same figures and 1 to 3 % faster (a 20-cycle density cut and the calibration
  bench at typical, on the schematic).

The model bench holds two jobs: block runs with the model (about 1.5 minutes) and a transistor run of
the whole modulator for its density comparison (about 10 minutes at typical). Its planted fault is
aimed at model_sndr and reruns the whole bench at every corner one after another, so the
transistor run sets about 40 minutes of the CI's wall time while that fault stays a listed miss.
All three of the model's rows name figures of the model bench in the locked limits, so the
transistor run can't move to a bench of its own without a locked figure there.

Earlier cuts, on the schematic: the density runs stop 3 ns after their 200th cycle, the code sweep
bisects for the smallest passing code in five or six short trials, the power bench averages 40
cycles and the settling benches hold each phase under test for 30 ns (commits 012e381 to 3339f16).

Every deck with the co-simulated logic also runs with a tighter time-step control: ngspice lowers
trtol from 7 to 1 as soon as a circuit holds an XSPICE device. We tried keeping it at 7
(``set xtrtol=7``). The same cut run then took 127 s, 1.7 times faster, but the calibration ended
at code 13 instead of 12 (smallest passing code 11 instead of 10) and the density run at 150 mV
gave 0.545 instead of 0.505 (design runs of commit bd3724a at typical). The density at 150 mV and
typical is 0.54 to 0.545 in three of five runs, 0.505 in the sign-off's run and 0.5 with a tighter
time-step control:

.. list-table::
   :header-rows: 1

   * - run at typical, 150 mV
     - trtol
     - code
     - ones-density
   * - density_150mv, calibrated (commit bd3724a)
     - 1
     - 12
     - 0.505
   * - density_150mv, calibrated (commit bd3724a)
     - 7
     - 13
     - 0.545
   * - density_fixed_code (commit dfd659c)
     - 1
     - 13
     - 0.54
   * - transistor run of the model bench (commit 3f08296)
     - 7
     - 12
     - 0.545
   * - density_150mv, calibrated, reltol 1e-4 and a 100 ps maximum step (commit 9c6a6f9)
     - 1
     - 12
     - 0.5

The model's fit of the same corner puts the first integrator's reference gain about 10 % below its
input gain (see Model), which alone gives about 0.545. So the met density_150mv_typical row rests
on one code and one time-step control, and the loop sits close to a state where the input and
reference paths' imbalance shows in the density. The option is not used. The fixed-code deck holds
trtol at 1 too, so that the model bench's transistor run is judged with the same time-step control
as the density rows. The run with the tighter control took 1805 s of CPU against 781 s. At code 12
it agrees with trtol 1 (0.5 against 0.505) and not with trtol 7 (0.545), so trtol 7 is not
accurate enough for this loop, while the density's dependence on the code stays (F15).

With the followers' gate switches widened and the calibration at code 11, the density run at
150 mV and typical gives 0.57 in the sign-off (CI run of commit 0c0f65b), no longer a 1010 pattern.
The same deck from that run's folder with reltol 1e-4 and a maximum step of 100 ps instead of
reltol 1e-3 and 500 ps gives 0.57 as well (density error 0.07 both times, 1244 s of CPU; plain
ngspice run of the sign-off's deck, commit 0c0f65b), so the density at typical now follows the
loop's gains and leak (about 1.12 u / vref) and not its time-step control.

Model
-----

The loop model (``model/modulator.py``) runs the loop's equations cycle by cycle with each
integrator described by its fitted gains, pole and offset, a bend of its transfer against its own
state, and white noise per cycle::

    y1[n+1] = p1 y1[n] + bend1(y1[n]) + g1u (u[n] + e1) - g1r vref b[n] + o1
    y2[n+1] = p2 y2[n] + bend2(y2[n]) + g2t y1[n+1] + g2u (u[n] + e2) - g2r vref b[n] + o2
    b[n+1]  = 1 if y2[n+1] + e3 > threshold + comparator offset else 0

The model bench (``benches/model.py``) fits these at the corner it runs at. A transient of both
extracted integrators alone, with the phase generator, the bias DAC at the corner's calibrated
code and 40 cycles of random inputs and random bits, gives every gain, pole and offset and the
cubic bend by least squares on the states sampled at the end of their transfer phases. A DC sweep
of the followers at the bias of that run gives their static transfer, the tap gain and the
threshold follower's offset, and ``.noise`` gives their output noise on the island's series
capacitance. We split the bend into the followers' static part and a dynamic remainder, which is
mostly incomplete settling. kT/C is counted twice for every branch (sampling and transfer) and
once for C, referred to the input through the branch gains. The comparator's offset is zero in a
run without mismatch, and its noise (0.6 mV) is an estimate, not a simulation. The noise figure is
an estimate of the integrators' white noise in the band from ``.noise`` and kT/C, not a transient
noise run. The density is checked against a transistor run of the whole modulator at 150 mV with
the corner's code from ``benches/calibrated_codes.csv`` and no calibration.

SNDR is taken over 2^16 cycles with a Hann window on a coherent -6 dBFS tone near 250 kHz,
against every in-band bin from bin 2 to 1 MHz outside the tone's seven bins.

Fitted parameters in the model bench's design run of commit 3f08296 at typical (code 12):

.. list-table::
   :header-rows: 1

   * - parameter
     - first integrator
     - second integrator
   * - pole p
     - 0.880 (leak 12.0 %)
     - 0.889 (leak 11.1 %)
   * - gain of the input
     - 0.451
     - 0.119
   * - gain of the reference
     - 0.406
     - 0.102
   * - gain of the first state (tap included)
     -
     - 0.130
   * - offset a cycle
     - -4.8 mV
     - +4.3 mV
   * - fit residual, rms
     - 1.2 mV
     - 1.1 mV
   * - follower gain at mid-range, tap gain
     - 0.996, 0.946
     - 0.996
   * - input-referred noise a cycle, kT/C and follower
     - 0.20 mV and 0.36 mV
     - 0.85 mV and 0.89 mV

The reference gain is about 10 % below the input gain in both integrators, so the loop settles
at a density above u / vref. The model gives 0.56 at 150 mV and the transistor run with the same
fixed code 0.545. That transistor run had ngspice's default trtol of 7. With trtol at 1, as in the
co-simulated density decks and now in the fixed-code deck, the same code gives 0.505, so the
density difference is 0.055 (design run of commit b630f40 at typical, 49.0 dB and 43.6 uVrms as
before); see the CPU notes for the density's dependence on the code and the time-step control.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - fast
     - limit
   * - SNDR, -6 dBFS, 1 MHz (dB)
     - 49.0
     - 48.7
     - at least 60
   * - in-band noise, estimate (uVrms)
     - 43.6
     - 39.5
     - at most 25
   * - model density at 150 mV
     - 0.56
     - 0.54
     -
   * - transistor density at 150 mV, fixed code
     - 0.545
     - 0.50
     -
   * - density difference
     - 0.015
     - 0.04
     - at most 0.01

These are design runs of commit 3f08296 (``signoff sim`` of the model bench, typical and fast). The
noise column was recomputed from the same runs' parameter files with the estimate of commit
36b2ba2, which leaves the comparator's noise out; the runs themselves printed 87.8 and 98.4 uVrms
with it referred through the second integrator's input gain. Each run took about 470 s of CPU,
about 80 s of it for the block runs and the rest for the transistor run of the modulator.

The leak sets the SNDR. With the typical parameters the model gives 49.0 dB, 49.1 dB without
noise and 48.7 dB without noise or bend, so distortion and noise are below the quantisation error
at -6 dBFS. With both poles at 1 as well it gives 77.2 dB. Matching the reference gains to the
input gains and removing the offsets moves it by less than 0.5 dB. Even leaks of 3.7 % and 10 %
give only about 58.5 dB in the ideal loop, so the SNDR row cannot be met before the first
integrator's leak is brought towards its 1 % budget.

``make model_sweeps`` runs the model from a parameter file of the model bench and writes
``doc/model_sndr_level.png``, ``doc/model_spectrum.png`` and ``build/runs/model_sweeps.txt``. From
the typical parameters above:

- The SNDR rises by about 6 dB for every 6 dB of level up to its peak of 49.0 dB at -6 dBFS, and
  falls to 25.5 dB at 0 dBFS. It is 20.8 dB at -36 dBFS and below 0 dB under -48 dBFS, where the
  offsets and the fixed tones of the leaky loop remain.
- Over DC inputs in 5 mV steps, the 200-cycle density stays within 0.02 of the ideal loop's only
  from 295 to 300 mV, because of the gain mismatch above.
- The calibration is modelled as the logic's successive approximation for the smallest passing code
  plus two, against a replica that passes at and above a code drawn from a normal spread of mean
  9 and sigma 0.8 codes (the ten mismatch samples at typical passed from 8 to 10). Over 100 draws
  the passing code is 8 to 11 and the final code 10 to 13, always two above. The search itself
  has no error to find this way; it checks only that the margin stays inside the DAC.

.. image:: model_sndr_level.png

.. image:: model_spectrum.png
