Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that stands in the sources
now. The entries of the first cut come first; those found by the review of the first cut and
mended afterwards follow. Figures come from single design runs, named in each entry; "design run"
means one ``signoff sim`` or plain ngspice run during design, not a sign-off.

Second integrator in the same phase as the first
------------------------------------------------

The plan's second integrator took the first follower's output through a capacitor with one plate
tied to that output, in the same phase p2. Cause: a capacitor from the integrating node to a node
that does not follow it makes the transfer passive. The charge balance gives
``(C + C1 C2 / S) x2' = C x2 + (C1 C2 / S) y1``, a first-order low-pass with no integration.
Fix: the second integrator samples in p2 and transfers in p1, and the comparator decides at the
end of p1. The loop equations are unchanged (see the design notes).

Follower pull-down limited by the drain bootstrap sink
------------------------------------------------------

With the follower's drain held by an nMOS follower and a fixed current sink, the output could fall
only at (sink - source) / C, about 70 mV/ns, and the reset in p1 did not finish.
Cause: every extra current of the pMOS follower has to leave through the fixed sink.
Fix: a flipped follower. The level shifter runs at a fixed 17 uA and a shunt transistor, driven
from the shifter's drain, sinks whatever the follower passes.

Body effect of the drain bootstrap
----------------------------------

The bootstrapped drain followed the output with a gain of 0.8, so 20 % of the swing stayed on
Vsd of the follower and its gds gave an incremental gain of 0.986. Cause: the level shifter's
source moves against a body tied to ground. Fix: the level shifter sits in an isolated p-well
(isolbox) tied to its source. The drain now follows with 0.92 to 0.95 and the DC gain is 0.993 to
0.996 over the corners (DC sweep of the follower alone, ideal bias stand-ins).

Charge injection onto the state
-------------------------------

The switches that join the state node in p2 released about 8.5 mV onto x1 each time p2 fell, a
constant -7.5 mV per cycle, worth 15 mV at the input. Cause: five micrometres of switch width
open onto a 0.667 pF node. A transfer node with a single switch into the state was tried first; it
floated in p1 at -0.2 V and brought the charge back as a 5.7 % leak. Fix: the switches stay on the
state, and a half-width dummy on the inverted p2 takes back their channel charge. The residual
offset was 0.15 mV per cycle in the same bench.

Cascode bias that did not start
-------------------------------

The cascode gate line was set by 2 uA through a 50 kohm resistor below vbp. At power-up every
follower's 4 pF cascode decoupling is pulled up with vdd, and 2 uA needed microseconds to bring
25 pF down, so the cascodes starved the sources and the replica failed at every code. A first fix, a diode-connected pMOS at a copy of the code current, still needed about 1 us to
slew the line down at 17 uA, and with the real phase generator the calibration began before it
had: the cascodes starved every source (0.005 V across them), the replica failed at every code,
and the loop came out of calibration stuck at a ones-density of 1 (signoff sim of
``density_150mv`` at typical). Fix: the diode runs at four times the code current, and each
follower decouples its cascode gate with 1 pF instead of 4 pF, so the line settles within the
1 us power-up wait.

Replica test that could not fail
--------------------------------

A replica whose gate steps onto a hold capacitor charged to vref passed at every code, down to
60 uA. Cause: the output reached 90 % of its final value through Cgs and the island capacitors in
a fraction of a nanosecond, so the test did not depend on the follower current; its final value
also sat only a few percent above the fixed 0.9 vref trip point. A capacitive divider on the hold
node as the trip point fixed the final value but pumped the reference ladder's tap by 50 mV.
Fix: the replica is a three-times copy of the first integrator that starts from zero and takes
vref on both input branches, so the follower itself carries the full-reference step. The
smallest passing code then moved to the middle of the range (14 to 16 at typical).

Integrator states not held during calibration
---------------------------------------------

The 0.5 um hold switches could not keep the states at zero against a transfer every cycle; the
first state sat at 30 mV when calibration ended, and the bit of the first cycle after it was 1.
Fix: hold switches of 4 um (first) and 2 um (second).

First integrator leak above budget
----------------------------------

The leak bench gives 1 - p of about 3.7 % for the first integrator against the 1 % budget, and
10 % for the second. Cause: the stray capacitance of every switched plate node (gate node, input
and reference plates, island) is reset each cycle against C = 0.667 pF, and the follower's
incremental gain in transient is 0.985 rather than the DC 0.994. Not fixed in this cut: with the
input fed forward into the second integrator the first state averages zero, so this leak no
longer moves the DC ones-density to first order. It stays listed as unmet.

Comparator kick into the second state
-------------------------------------

With pc rising at the falling clk edge, while p1 was still closed, both comparator inputs jumped by
about 0.2 V as evaluation began. The second follower's gate was then still joined to its state, so
the kick moved the second state by about 0.1 V each cycle, and the loop locked with the bit at 1
(design run of the whole modulator with a fixed code). Fix: pc rises two delay stages after p1
falls, so the follower gate floats when the kick comes.

That was not enough: the kick is common to both inputs, but the threshold follower's output was a
much lighter node than the second follower's, so the kick became a difference of tens of
millivolts and the bit stayed at 1 with the second state well below the threshold. Loading the
threshold follower alone with 0.5 pF made it worse (the ones-density went from 0.97 to 0.93 in the
fixed-code run). Fix: 0.5 pF on each comparator input, so that the kick moves both alike. The
fixed-code run then toggled with a ones-density of 0.57 over 30 cycles at 150 mV. The calibration
comparator's inputs (replica output and trip follower, 1 pF) are not yet balanced the same way. The 0.5 pF loads
were removed again after the review of the first cut (see the second follower below).

Repairs after the review of the first cut
=========================================

Loop dead at slow and cold
--------------------------

In the sign-off run of commit d724f7c the ones-density was 0 at slow and cold at both inputs.
Cause: every switch had been sized at typical. A 0.5/0.13 um switch with its gate at 1.08 V has
12.6 kohm at slow and 22 kohm at cold with its source at 0.4 V, so the second integrator's state
switches left time constants of 2 to 5 ns in a 2 ns phase, and the second integrator, with a
0.5 pF balancing capacitor and unscaled dummies on its output, leaked 13 to 40 % a cycle.
Fix: the second integrator works at C = 0.25 pF with branches of 0.125 pF and no balancing
capacitor, its dummies are scaled, and its switches are sized by their on-resistance at slow and
cold (switch table in the design notes). The density rows at cold then gave 0.005 at 75 mV and
0 at 150 mV (design runs of the merged branches at cold).

Second follower overloaded
--------------------------

The second follower drove the 0.5 pF balancing capacitor, unscaled comparator dummies and its own
well, about 0.85 pF against C = 0.125 pF, so its transfer time constant was 1.5 to 3 ns and the
second state swung to 0.43 V, past the follower's headroom at 1.08 V. Fix: no balancing
capacitor, C = 0.25 pF with gains of 0.125, which leaves the bitstream of a 1-bit loop unchanged,
and the second state centred on the comparator threshold while calibrating. The loop comparator's
inputs are now unlike nodes: in a scratch run at cold it did not flip at 10 and 50 mV of input
and did at 150 mV, an offset that the loop shapes but that uses up part of the second state's
range.

Bias lines slower than a search trial
-------------------------------------

vbp carried about 8 pF from a small diode, a time constant of 45 to 80 ns, while a search trial
samples 20 to 40 ns after its code changes. A descending search therefore judged each code at
about the previous code's current, and the search ended 5 to 7 codes below its target. Fix: the
line diode carries a fifth of the first follower's current, the 10 kohm and 1 pF local filters
became 0.8 kohm and 0.16 pF, and the large line decoupling went. The code-step bench then settles
within 1 % in 2.9 cycles at slow and cold (3.9 cycles before the cascode gate decoupling was
tripled); the one-cycle aim is not reached. The cascode gate line still lags a step down by about
one cycle's time constant, which a four-cycle trial wait covers to about a tenth of a code.

Calibration sweep on another circuit
------------------------------------

The sweep that judged the search ran on a second replica beside the modulator, whose line climbed
slowly and was nearly settled at every reading, so the two disagreed by up to 21 codes. Fix: after
the search, a small co-simulated sequencer holds the calibration and sweeps the same replica,
comparator, DAC and lines in the same deck, each code held for one search trial. Search and sweep
then agreed within one code at typical, slow and fast (design runs of the calibration bench).

Calibration comparator that remembered its last decision
--------------------------------------------------------

After the latch was scaled with the input pair, the pair's drains were left up to 0.19 V apart in
reset, so the next evaluation started biased towards the last result. At cold the comparator
failed with its input 13 to 20 mV above the trip. Fix: a pMOS equalizer joins dp and dn in reset.

Replica reset while the comparator decided
------------------------------------------

The replica's gate and island were grounded 54 to 121 ps after pc, before a decision at slow.
Fix: a six-stage delay after p2 holds the replica output until the comparator has decided; the
reset rises 560 ps after pc at typical and 915 ps at cold, against decisions of 170 and 256 ps.

Replica out of the follower's range at cold
-------------------------------------------

The replica's state stepped from 0 to vref, 0.3 V, above the first integrator's highest state.
At cold its current source left saturation, and the sweep's smallest passing code reached 29 to
31. Fix: a capacitor on the replica state is kicked to vref in reset and grounded before the
transfer, so the state starts at about -0.11 V and steps to about 0.19 V, inside the first state's
range. The smallest passing code is now 8, 14, 6 and 24 at typical, slow, fast and cold (design
runs of the calibration bench).

Isolated p-well diode that stopped runs
---------------------------------------

The level shifter's isolated p-well sat on the follower drain, near 0 V while the supply ramps,
with its deep n-well on vdd. Runs stopped at their first timepoint at typical, fast and cold, and
one mismatch sample stopped 272 ns into the power-up ("timestep too small" in that diode). Fix:
the deep n-well is tied to the p-well, so the diode carries no bias, and the leak bench starts
from the same 0 V power-up as the modulator benches; a start from a solved operating point still
failed at fast and cold with the diode removed.

Planted fault that no longer applied
------------------------------------

The planted fault on spice/modulator.sp stopped with a failed hunk in the sign-off run: it was
made against an older netlist. Fix: the patch is made again against the netlist as it stands.

Loop started with its states free
---------------------------------

The density bench with a fixed bias code stopped at the first clock edge at slow ("timestep too
small" at vdd, commit 81065c3), at both inputs. It drove cal_en low from the start, so the loop
began switching with the states as the power-up left them. In the product the calibration holds
the states until it ends. Fix: the bench holds cal_en high through the first ten cycles, as the
calibration does, and judges the 200 cycles after that (0.04 at 75 mV at slow, design run of
commit 95cf4f3).

Leak of the drawn integrators
-----------------------------

On their first extracted netlists the integrators leaked 16.0 % and 30.9 % at slow, against 6.75
and 10.3 % on the schematic (leak bench, design runs of commit 3eb7ff2). Cause: every node that
follows the state in one phase and is reset in the other loses its stray charge each cycle, a
leak of about Cp / C. The plate nodes carried 56 fF to ground, mostly Metal3 tracks beside vss and
beside each other, against a state capacitor of 0.667 pF. Turning the branch capacitors round, so
that the Metal5 bottom plate sits on the island, and ordering the tracks so that each plate node
lies between nets that move with it gave 15.2 % and 26.5 % (commit ab5e038). The island is no
virtual ground either, so its stray leaks too. Not fixed: the leak rows need a circuit change,
for example a larger C or plates referenced to the state.

Ones-density on the extracted integrators
-----------------------------------------

With both integrators extracted the ones-density error at typical rose to 0.155 at 75 mV and
0.23 at 150 mV (CI run of commit de47da6), against 0.02 and 0.005 on the schematics. Cause: the
strays of the plate nodes and the island, which leak the states and unbalance the input and
reference paths; without those capacitors the same netlists gave 0 at 150 mV (design run). The
second integrator's first-state branch turned its plates' strays at the taps' level into an
offset of about 90 mV on the first state, because its island passed only a quarter of a branch's
charge. Fix: each branch capacitor is two half units with their own switches in a row beneath
them (0.1 at 150 mV), the second integrator's C is 0.5 pF (0.075) and its Cu 0.375 pF (0.005 at
150 mV and 0.025 at 75 mV, design runs of commits d106da4, 990e840 and 5f4720f). The row at
75 mV is still open.

Headroom of the second follower held against the plan's loop
-------------------------------------------------------------

The headroom row gave the second follower margins of -85 to -229 mV (CI run of commit 3db6b41),
and its margin did not move when its state's swing was halved. Cause: the measurement took the
second state's range from the plan's loop, with gains of 0.5 and the comparator threshold at
vref / 2, so it held the second follower against a highest state of 0.431 V. The circuit's
second integrator has gains of 0.125 and its threshold follower's gate on ground, and the same
ideal loop then keeps the second state within -0.089 to 0.108 V over 25 to 275 mV and the tone.
The plan's loop also started the second state vref / 2 below its threshold, which put the first
state's highest value at 0.195 V instead of the circuit's 0.1375 V.
Fix: ``tools/measure.py headroom`` takes the second integrator's gain and the threshold from the
configuration (``--second-gain 0.125 --threshold 0``), and its tests hold both the plan's and the
circuit's loop to hand-worked states.

CI's last line read as the bare verdict
---------------------------------------

The CI run of commit d645003 ended with exit 1 after all three sign-offs had ended OPEN:
``.ci/run`` took a sign-off's last line to be ``SIGNOFF OPEN`` alone, but the line carries the
configuration's name and a summary after the verdict (``SIGNOFF OPEN modulator (not signed off):
...``), so no verdict was recognised. Cause: the section that picks the worst verdict was tried by
hand only on made-up lines. Fix: it matches the verdict as the line's first two words, and was
tried on the three logs of that run (commit cfbb8ef, whose CI run ended OPEN with exit 0).

Capacitor on the drain bootstrap's shift node
---------------------------------------------

With the gate switches widened for gm Rs of about 1, the follower's output settled cleanly but its
drain tap, which feeds the second integrator, still overshot by 5.9 % at cold (first integrator
step, schematic), and by 26.9 % with 60 fF on ``shift``. Cause: the drain node with the tap's load
is the bootstrap loop's dominant pole, so the 20 fF compensation capacitor on ``shift`` only lowered
its second pole. Fix: no capacitor on ``shift``; the tap then overshoots by 0.49 %.

Replica join switch widened with the first integrator's
-------------------------------------------------------

With the replica's join switch at 8 um like the first integrator's, no code passed at cold and the
calibration ended at code 31 with cal_fail (calibration bench, schematic replica, design run on top
of commit 382dd27). Cause: the replica's kick capacitor xck is trimmed against the series
resistance of a 1 um switch, so the kicked state no longer lands where the full-reference step
needs it. Fix for now: the replica keeps its 1 um switch, and calibration at cold ends at 22. The
replica is then no longer an exact copy of the first follower's network, which stands as an open
item (``replica_join_switch``) until the kick is trimmed again.

Calibration comparator's strobe gated off with cal_en
-----------------------------------------------------

To stop the calibration comparator from strobing while the loop runs, its clock was taken through
a NAND gate with cal_en and an inverter. The typical calibration then ended at code 8 instead of
12, with the smallest passing code 6 instead of 10 (design run on top of commit a74b088). Cause:
the two gates delay the strobe, and the replica's follower, which rings, crosses the trip level
earlier in its phase than it settles, so more time lets lower codes pass. Fix: the strobe is left
as it was, and the comparator's two inputs are pulled to ground outside calibration instead, which
keeps the codes at 12 and 24 at typical and cold.

Settling bench's post stopped at fast
-------------------------------------

With the followers' gate switches widened, the settling bench's post stopped at fast with "the
reference selection is not one steady bit from 1.37313e-06 to 1.40392e-06", so settling_first,
settling_second, stability_first and stability_second have no figure at fast (CI run of commit
0c0f65b; the same in the CI run of commit a8d2444). The post refuses a judged window in which
the loop's reference selection changes, as it must. Cause, read from the waveforms of a design run
of the settling bench at fast on commit 93c0557 (the same stop, 25 ns later with the longer
search): the window is the first held p2, whose bit the comparator decides on a second state of a
few millivolts, as the bench's comments say. At fast it resolves after p2d has risen. The reference
switch gates q and qb with p2d alone, and the comparator's SR latch holds the last bit until the
decision, so rb rose first with the old bit, ra rose as the decision came, and both stood above
half the supply from 1398.10 to 1398.14 ns, while p2 rose; rb then fell. The selection is therefore
not one bit at the phase's rise, and for about 40 ps both reference branches are joined. Fix: none
yet. Gating each selection with the other side low as well (break before make) would remove the
overlap but not the late decision, so the post would still refuse the window; the bench's first
held decision would have to be a clear one. The four rows stand in ``signoff/pending`` with their
figures at the other corners.

Density at 150 mV and typical no longer met
-------------------------------------------

density_150mv_typical, met at 0.005 before, read 0.07 once the followers' gate switches were
widened and the calibration ended at code 11 (CI run of commit 0c0f65b). Cause: the first
integrator's input gain is about 11 % above its reference gain and its leak is about 12 %, so the
loop's DC density is about 1.12 u / vref; the earlier 0.005 was a 1010 pattern at code 12 that a
code one higher already moved (F15). A rerun of the deck with reltol 1e-4 and a 100 ps maximum
step also gives 0.07. Fix: none in the sources yet. The gains are balanced within 0.3 % at
typical in a candidate rebuild that is not adopted (design notes, Leak), and the row stands in
``signoff/pending``.

Calibration logic clocked after done
------------------------------------

Once the power bench counted the calibration logic on transistors, the power row read 1.656 mW at
typical against 1.5 mW, with 1.477 mW from the analog part and 0.179 mW from the logic (design run
of the power bench on commit 59a707e). Cause: nothing stopped the logic's clock after done, so its
26 flip-flops and its clock tree kept switching at 200 MHz. The bench had counted vdd and vref of
the analog part alone, while the logic ran in d_cosim, which draws no supply current. Fix: the
flip-flops take their clock through the kit's clock gate, enabled by not done. The logic then
draws 0.003 mW after done and the row reads 1.480 mW (design run of commit 4e5f8a8).

cal_pass later than the flow's input delay at slow
--------------------------------------------------

The flow timed cal_pass with an input delay of at most 3 ns after the rising clk edge, and setup at
slow, which cal_pass set through the trial decision and the margin adder to the code registers,
kept 0.528 ns of slack with it (design run of flow/run.py on commit 4e5f8a8). In the whole
circuit at slow cal_pass changed later than the 3.5 ns that this slack allowed, and later still
when the replica's margin was small, so setup at slow failed with its real arrival. Cause: the
calibration comparator is strobed after the falling clk edge, as the loop's comparator is, and at
slow it decides about a nanosecond after that edge, more slowly near its threshold. The 3 ns was the window that the documents once gave bit and cal_pass, and no bench
measured cal_pass's arrival. The calibration row was still met at every corner, because the
co-simulation gives the logic no delay. Fix: the logic registers cal_pass in one flip-flop before
the search reads it, so each trial lasts one cycle more (48 cycles to done instead of 43), and the
flow times cal_pass with a maximum input delay of 4.5 ns. The calibration bench now measures
every change of cal_pass after the release and fails on one outside 2.5 to 4.5 ns after the
rising edge. At slow the changes came 3.41 to 3.67 ns after the edge, and 3.40 to 3.93 ns over
the ten mismatch samples, with the same final code 18 (design run of the calibration bench at
slow on the sources of commit 5096bd7). Setup at slow then keeps 0.685 ns (design run of
flow/run.py on the same sources).

Arrival check that voided the calibration faults
------------------------------------------------

The first version of the calibration bench's arrival check failed when cal_pass never changed after
the release. With the calibration comparator's inputs swapped, cal_pass stays put at typical, slow
and fast, so the whole post failed there and both faults aimed at the calibration rows found no
figure to go from pass to fail (CI run of commit ddaea9c, whose sign-off failed on its faults).
Cause: a stuck input was treated as a check that could not run, though the check is whether any
change falls outside the window, and the calibration rows judge a stuck input themselves. Fix: the
check reports cal_pass_changes = 0 and passes; a change outside the window still fails the post.
Run again on that CI run's records of the faults, the posts give cal_fail = 1 at typical, slow
and fast, as before the check was added.
