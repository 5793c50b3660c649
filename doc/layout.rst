Layout of the integrators
=========================

Both integrators are drawn by ``layout/integrators.py``, which reads the device list and sizes
from the schematics in ``spice/`` and places the kit's PCells (``nmos``, ``pmos``, ``cmim``,
``rppd``, ``isolbox``) from the KLayout library SG13_dev. The shapes around them are written with
gdstk (the PyPI package ``gdstk``). ``make layout`` builds ``build/layout/first_integrator.gds``
and ``build/layout/second_integrator.gds`` from scratch, with a follower alone in
``build/layout/follower.gds``. The GDS files are never committed.

.. image:: first_integrator_layout.png

.. image:: second_integrator_layout.png

Floorplan
---------

Each cell is five bands, from the bottom:

- a row of transistors and resistors: the followers and the switches that every branch shares
  (gate reset and transfer, state dummy, hold, island reset). Every transistor has its own
  substrate or well tie on its left. Its gates are joined by a poly bar above the fingers, its
  sources by a Metal1 comb below and its drains by a Metal2 comb above. The n-well of a pMOS
  covers its gate bar;
- the main channel of Metal3 tracks, reached on Metal2 straps from the transistors and on Metal4
  straps from the capacitors;
- a row of branch switches, each group beneath its capacitor unit, with its drain on the plate;
- an upper channel that joins each plate to its switches;
- a row of MIM capacitors. The top plate comes out through a TopMetal1 tongue and TopVia1 outside
  the Metal5 plate.

A plate node thus runs a few micrometres from its unit to its switches and never enters the main
channel. The nets that follow the state in the transfer phase (x, y, out, the follower's drain or
tap, and gate) take the lowest tracks of the main channel, one each, so that the island lies
between nets that move with it. The ports and the remaining nets are packed above them, and nets
whose spans do not overlap share a track.

Each follower is drawn as a group, in the order xrc, xrp, xm5, xm6, xm7, xm4, xm3 and xm1, with
its own capacitors straight above it. The follower of the integrator comes last of the followers,
so its input device xm1 sits beside the gate switches and the gate node stays short. We moved the
follower's capacitors above their devices after a first draft had them at the far end of the
capacitor row. There the compensation node ``shift`` carried 33 fF instead of 17 fF, and the
first integrator's step error was 1.99 % against 1.32 % (first_integrator_step, typical,
extracted, design runs).

The level shifter xm3 of each follower sits in the kit's isolbox. The box must keep every active
area 1.24 um inside its buried layer (nmosi.b), so it is larger than the first schematic gave it.
The schematic now reads w = 9.5 um and l = 6.5 um + 5 um x size, which is the size drawn.

Capacitor arrays
----------------

Every branch capacitor is two half units in the schematic, l and r, and each half has its own
switches at half the branch's width. Cu is one capacitor drawn as two units. The units sit in one
row that is mirrored about Cu, with a dummy unit at each end:

.. list-table::
   :header-rows: 1

   * - cell
     - row, left to right
     - unit
   * - first_integrator
     - dummy, C1, C2a, C2b, Cu, Cu, C2b, C2a, C1, dummy, then C
     - 18.245 um square, 0.5 pF
   * - second_integrator
     - dummy, C3, C1, C2, Cu, Cu, C2, C1, C3, dummy, then C
     - 6.435 um square, 62.5 fF

The second integrator's Cu units are 11.145 um square (0.1875 pF). Both plates of a dummy are on
vss, so LVS drops it. C is one capacitor beside the array, since its
ratio to the branch capacitors is not an integer.

Every branch unit has its bottom plate (Metal5) on the island side, that is y or a b node, and its
top plate on the plate node. C keeps its bottom plate on vss and Cu on the follower output.

Wire loads
----------

The schematics no longer carry wire estimates (xwg, xwx, xwy, the follower's xwell). The
follower no longer has a compensation capacitor on ``shift``, because capacitance there made the
drain loop ring (20 fF gave 6 % overshoot on the tap). The replica stays
schematic and keeps the n-well estimate of its two followers (40 fF each) beside them.

Magic finds these loads on the main nodes (total capacitance to every other net, from
``build/layout/*.extracted.spice`` of the layout with the switch row):

.. list-table::
   :header-rows: 1

   * - node
     - first integrator (fF)
     - second integrator (fF)
     - schematic estimate before (fF)
   * - gate
     - 17.2
     - 12.3
     - 1
   * - x
     - 46.2
     - 39.0
     - 4 and 2
   * - y
     - 58.3
     - 40.1
     - 2 and none
   * - out
     - 67.0
     - 41.2
     - 40 and 20 (well)
   * - xfol_shift
     - 13.0
     - 10.7
     - 20 and 10 (xcf)

The gate node is far above its estimate, although only 4.4 fF (first) and 3.6 fF (second) of it
goes to ground. The rest couples to nets that follow the gate. The modulator's leak rows must be
judged on these netlists.

Checks
------

The isolbox is a device that signoff cannot serve yet:

- ``signoff extract`` stops with "Magic can't extract the isolbox of follower: name the project's
  own netlist as its 'extracted'".
- The ``lvs`` check sends a cell with an isolbox to the kit's KLayout deck, and stops before
  running it with "in the schematic, xfol/xiso uses isolbox, which is neither a defined
  subcircuit nor a device of the kit".

We therefore check the wiring on a twin configuration, ``layout/twin.toml``, whose follower
schematic leaves the isolbox out. Magic extracts the isolated p-well as a separate body node, so
the twin still checks that xm3's body is on its source. ``layout/extract.py`` runs ``signoff
extract`` on the twin and puts the isolbox back into each netlist, on the nets that the schematic
gives it. The ring's contact to its net is drawn by construction and is not checked by any
extraction.

Magic writes every finger of a transistor as a transistor of its own. ``layout/extract.py`` joins
the fingers that share model, width, length, gate, bulk and the pair of source and drain into one
kit instance with ``m`` set to their count and their mean junction areas and perimeters, so the 86
and 91 fingers of the two integrators are simulated as 33 and 47 instances. The kit's model scales
``m`` exactly: in design runs of merged against separate fingers (commit 9c6a6f9 against
fbfb203) the waveforms agreed within 3e-12 V, and the first integrator's step bench at typical
gave 0.622 % error and 11.95 % overshoot against 0.624 % and 11.99 %. A finger count (``ng``) is not used, because the model then changes
the gate's own capacitance, which moved the step's edge by about 1 mV in 110 mV. The join saves
about a fifth of every run's CPU (see the CPU notes in the design notes).

.. list-table::
   :header-rows: 1

   * - check
     - first_integrator
     - second_integrator
   * - DRC, kit KLayout deck
     - clean
     - clean
   * - LVS, twin without isolbox
     - match
     - match
   * - LVS, as configured
     - fails in the tool (isolbox)
     - fails in the tool (isolbox)
   * - wiring, Magic
     - 425.3 fF
     - 504.8 fF

The planted layout fault ``tests/faults/isolated_well_margin.patch`` puts the level shifter
0.3 um inside its isolated p-well. DRC catches it (NW.d).

Step benches
------------

``benches/first_integrator_step.sp`` and ``benches/second_integrator_step.sp`` run one integrator
as extracted, with the schematic bias blocks at the code that calibration ends at at that corner,
the phase generator, the reference switch and the next stage as load. The second integrator is fed
by a schematic first integrator. ``benches/integrator_step.py`` takes the code from
``benches/calibrated_codes.csv`` (11, 18, 6 and 22 at typical, slow, fast and cold, written by
``make calibrated_codes`` from the calibration bench with the wider gate switches). That target rewrites that
table from the calibration bench at the four corners, and CI fails when the calibration bench of
its sign-off ends at a code that the table does not hold. The clock stops after the step, which keeps the transfer phase open. The error
is read 2.2 ns into the phase against the mean over 24 to 26 ns. With the mean over 14 to 16 ns
the first follower at slow was still moving by 0.025 % of the step in that window (CI run of
commit 3db6b41), which the measurement refuses.

The rows on each integrator alone are unmet at every corner. Both followers ring, so the error at
2.2 ns depends on where the ringing stands at that instant, and it does not follow the corners in
order. The schematics miss the rows too (design runs of the same benches with ``--schematic``), so
the layout is not the main cause. Extracted figures are from runs of the step benches on commit
ab5e038. Schematic figures are from the design runs of the first layout. Turning the plates does
not change a schematic run, because the kit's cap_cmim model has no plate parasitics:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - first, extracted: error (overshoot) in %
     - first, schematic
     - second, extracted
     - second, schematic
   * - typical
     - 10
     - 1.42 (11.1)
     - no value
     - 2.50 (26.0)
     - 1.06 (24.6)
   * - slow
     - 17
     - 0.22 (7.6)
     - 0.53 (10.2)
     - 1.60 (23.1)
     - 2.74 (25.6)
   * - fast
     - 6
     - 0.24 (15.3)
     - no value
     - 3.04 (26.2)
     - 0.50 (23.7)
   * - cold
     - 31
     - 0.78 (8.6)
     - 0.79 (10.5)
     - 5.29 (27.5)
     - 0.21 (27.8)

"No value" means that the first follower's output still fell by more than 0.02 % of the step
between 14 and 16 ns (0.034 % at typical, 0.036 % at fast), so there is no final value to judge
against. Each step bench costs 90 to 135 s of CPU a corner. On the first layout the extracted
errors were 1.32 %, 0.23 %, 0.20 % and 0.76 % (first) and 2.05 %, 2.14 %, 2.92 % and 5.20 %
(second) in the order of the table.

Leak on the extracted integrators
---------------------------------

The modulator's leak bench runs on the extracted integrators.

.. image:: first_state_slow.png

In the transfer phase the gate and the plate nodes join the state, and in the sampling phase they
are driven to the input, a reference or ground. Their capacitance to any net that does not follow
the state therefore takes away a charge in proportion to the state every cycle. The island is
reset in the sampling phase and ends the transfer close to the state, so its capacitance to
ground leaks too, scaled by the branches' share of the island (two thirds in the first
integrator, one half in the second, whose Cu of 0.375 pF equals its three branches).

Most of what remains on a plate is the capacitor's own. Magic gives each unit's top plate 3.4 to
4.5 fF to ground in the first integrator and about 2 fF in the second, in proportion to the
unit's edge, and each bottom plate 5.7 to 5.9 fF and 2.4 to 3.1 fF. The plate nodes of the first
integrator carry 46 fF to ground in all, against 59 fF with the plates routed through the main
channel, and the island 25 fF.

Leak and offset a cycle at typical, design runs of the leak bench:

.. list-table::
   :header-rows: 1

   * - integrators
     - first leak (%)
     - first offset (mV)
     - second leak (%)
     - second offset (mV)
   * - first layout, plates routed in the main channel (commit 6897aad)
     - 14.5
     - -3.4
     - 30.9
     - 24.7
   * - half units, channel packed from the plates up (working copy before commit 87ce4c1)
     - 13.6
     - -4.6
     - 27.8
     - 20.2
   * - switch row beneath the units (commit d106da4)
     - 12.1
     - -5.6
     - 22.2
     - 12.2
   * - and the second integrator's C at 0.5 pF (commit 990e840)
     - 12.1
     - -5.6
     - 11.9
     - 6.3
   * - first layout without the capacitance of the plate nodes and the island (copy of the netlists of commit 6897aad)
     - 5.6
     - -2.1
     - 9.1
     - 6.6
   * - schematics
     - 5.4
     - -3.1
     - 9.1
     - 7.6

At slow the first layout leaked 16.0 % and 30.9 %, and turning the branch capacitors and ordering
the channel gave 15.2 % and 26.5 % (design runs of commits 3eb7ff2 and ab5e038). The plot is made
by ``layout/compare_states.py`` from the states of two leak runs at slow (commit ab5e038).

Modulator on the extracted integrators
--------------------------------------

With both integrators extracted as first drawn, the ones-density at typical missed by far more
than on the schematics: 0.155 at 75 mV and 0.23 at 150 mV (CI run of commit de47da6), against
0.02 and 0.005. With only the first integrator extracted the error at 150 mV was 0.1 (design run
of commit de47da6). A copy of those netlists without the capacitors of the plate nodes and the
island gave 0 at 150 mV (design run), so those strays alone account for the error.

The three layout changes above each reduced the error at 150 mV and typical (design runs of
density_150mv):

.. list-table::
   :header-rows: 1

   * - integrators
     - ones-density error at 150 mV
   * - first layout (CI run of commit de47da6)
     - 0.23
   * - half units, channel packed from the plates up (a density_150mv deck that also saves the states)
     - 0.17
   * - switch row beneath the units (commit d106da4)
     - 0.1
   * - and the second integrator's C at 0.5 pF (commit 990e840)
     - 0.075
   * - and the second integrator's Cu at 0.375 pF (commit 5f4720f)
     - 0.005

The last change is in the circuit, not the layout. The island of the second integrator passed only
a quarter of a branch's charge, with Cu at 0.125 pF against three branches of 0.125 pF. The plates
of the first-state branch sit at the taps' common level of about 0.3 V in the sampling phase, so
their strays (about 5 fF on the state side and 6 fF on the island side) carry a charge of about
2.8 fC a cycle that the branch's own gain of a quarter turns into an offset of about 90 mV on the
first state. The loop cancels it with the first state's mean, and the first integrator's leak then
moves the density. With Cu at three branches the island passes half, so the offset is a third as
large. The error at 75 mV is 0.025 at typical (design run of commit 5f4720f).

The island is no virtual ground, so a stray on the plates or the island also unbalances the two
paths into the state. The input is sampled on the top plate of C1, on the state's side, and its
stray there adds to the input's charge. The reference is sampled on the bottom plate of C2a, on the
island's side, and its stray and the island's share it with ground. From the extracted strays of
the switch row we estimate the input's gain at about 5 % above the reference's in the first
integrator, which alone moves the density by about 0.025 at 150 mV.
