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

Both plates of a dummy are on vss, so LVS drops it. C is one capacitor beside the array, since its
ratio to the branch capacitors is not an integer.

Every branch unit has its bottom plate (Metal5) on the island side, that is y or a b node, and its
top plate on the plate node. C keeps its bottom plate on vss and Cu on the follower output.

Wire loads
----------

The schematics no longer carry wire estimates (xwg, xwx, xwy, the follower's xwell). The
follower's compensation capacitor xcf is now a cap_cmim of 20 fF at size 1. The replica stays
schematic and keeps the n-well estimate of its two followers (40 fF each) beside them.

Magic finds these loads on the main nodes (total capacitance to every other net, from
``build/layout/*.extracted.spice``):

.. list-table::
   :header-rows: 1

   * - node
     - first integrator (fF)
     - second integrator (fF)
     - schematic estimate before (fF)
   * - gate
     - 16.1
     - 10.9
     - 1
   * - x
     - 48.0
     - 31.8
     - 4 and 2
   * - y
     - 55.9
     - 38.4
     - 2 and none
   * - out
     - 63.8
     - 34.3
     - 40 and 20 (well)
   * - xfol_shift
     - 18.1
     - 16.9
     - 20 and 10 (xcf)

The gate node is about 15 times its estimate, although only 4.3 fF (first) and 3.4 fF (second)
of it goes to ground. The rest couples to nets that follow the gate. Much of x is now coupling to
the plate tracks beside it, which is harmless. The modulator's leak rows must be judged on these
netlists.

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
     - 420.9 fF
     - 567.3 fF

The planted layout fault ``tests/faults/isolated_well_margin.patch`` puts the level shifter
0.3 um inside its isolated p-well. DRC catches it (NW.d).

Step benches
------------

``benches/first_integrator_step.sp`` and ``benches/second_integrator_step.sp`` run one integrator
as extracted, with the schematic bias blocks at the code that calibration ends at at that corner,
the phase generator, the reference switch and the next stage as load. The second integrator is fed
by a schematic first integrator. ``benches/integrator_step.py`` takes the code from
``benches/calibrated_codes.csv`` (the final codes of the calibration bench in the CI run of
commit 886440c), so that table must be renewed when the calibration moves. The clock stops after
the step, which keeps the transfer phase open. The error is read 2.2 ns into the phase against
the mean over 14 to 16 ns, where the outputs have stopped moving.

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

The modulator's leak bench runs on the extracted integrators. At slow the first integrator leaks
15.2 % a cycle and the second 26.5 %, against 6.7 % and 10.2 % on the schematics (leak bench,
slow, commit ab5e038). The first layout gave 16.0 % and 30.9 % (commit 3eb7ff2).

.. image:: first_state_slow.png

In the transfer phase the gate and the plate nodes join the state, and in the sampling phase they
are driven to the input, a reference or ground. Their capacitance to any net that does not follow
the state therefore takes away a charge in proportion to the state every cycle. The island is
reset in the sampling phase and ends the transfer close to the state, so its capacitance to
ground leaks too, scaled by the branches' share of the island (two thirds in the first
integrator, three quarters in the second).

Capacitance to ground in fF, from the extracted netlists:

.. list-table::
   :header-rows: 1

   * - node
     - first, commit 3eb7ff2
     - first, commit ab5e038
     - second, commit 3eb7ff2
     - second, commit ab5e038
   * - gate
     - 4.9
     - 4.3
     - 3.8
     - 3.4
   * - a1
     - 27.2
     - 10.9
     - 11.9
     - 5.1
   * - a2a or a2
     - 14.7
     - 12.1
     - 9.8
     - 8.3
   * - a2b or a3
     - 14.0
     - 8.8
     - 7.7
     - 6.1
   * - y
     - 25.6
     - 24.8
     - 18.1
     - 14.0

Leak at slow in design runs of the leak bench, in %:

.. list-table::
   :header-rows: 1

   * - integrators
     - first
     - second
   * - first layout (commit 3eb7ff2)
     - 16.0
     - 30.9
   * - bottom plates on the island side only (commit d1b778e)
     - 15.7
     - 31.7
   * - channel order only, plates as first drawn
     - 15.3
     - 26.7
   * - both (commit ab5e038)
     - 15.2
     - 26.5
   * - both, without the capacitance to ground of y and the b nodes
     - 12.7
     - 22.3
   * - both, without the capacitance to ground of the gate and the plate nodes
     - 12.9
     - 21.3
   * - schematics
     - 6.7
     - 10.2

The last two extracted rows use copies of the netlists of commit ab5e038 with those capacitors
taken out. Turning the plates gains little, because the Metal5 plate of a unit in the first
integrator has only about 2 fF to ground and the island leaks as well. Most of what a1 lost came from the channel order,
since its track used to lie beside vss. The two removal runs account for about 5 points of the
8.5 points between the extracted and the schematic first integrator, and for about 9 of the
16 points in the second. We have not broken down the rest. The plot is made by
``layout/compare_states.py`` from the two runs' ``states.txt``.

Modulator on the extracted integrators
--------------------------------------

With both integrators extracted, the ones-density at typical misses by far more than on the
schematics: 0.165 at 75 mV and 0.215 at 150 mV, against 0.02 and 0.005 (design runs of
density_75mv and density_150mv on commits ea65e94 and 4620ae2, code 11). The bits run high at
both inputs. On the schematics the first state sits below zero on average, and the first
integrator's leak turns that mean into a density error of about 2 (1 - p) m / vref (see the
design notes). A leak of 15 % instead of 6 % multiplies that error by about 2.5, and the phase
lines in the channel beside the floating gate and state nodes may add an offset of their own. We
have not yet separated the two. Both integrators take part: with only the first integrator
extracted the error at 150 mV is 0.1 (design run at typical, commit de47da6, code 10), against
0.005 with both on the schematic and 0.215 with both extracted. Until the leak and the offset are mended, the density rows are
listed as open with these figures.
