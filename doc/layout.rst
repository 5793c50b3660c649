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

Each cell is three bands:

- a row of transistors and resistors at the bottom. Every transistor has its own substrate or
  well tie on its left. Its gates are joined by a poly bar above the fingers, its sources by a
  Metal1 comb below and its drains by a Metal2 comb above;
- a channel of Metal3 tracks, one for each net. Every terminal rises to its track on a Metal2
  strap;
- a row of MIM capacitors on top. Both plates come down to the channel on Metal4 straps, the top
  plate through a TopMetal1 tongue and TopVia1 outside the Metal5 plate.

Each follower is drawn as a group, in the order xrc, xrp, xm5, xm6, xm7, xm4, xm3 and xm1, with
its own capacitors straight above it. The follower of the integrator comes last of the followers,
so its input device xm1 sits beside the gate switches and the gate node stays short. We moved the
follower's capacitors above their devices after a first draft had them at the far end of the
capacitor row. There the compensation node ``shift`` carried 33 fF instead of 17 fF, and the
first integrator's step error was 1.99 % against 1.32 % now (first_integrator_step, typical,
extracted, design runs).

The level shifter xm3 of each follower sits in the kit's isolbox. The box must keep every active
area 1.24 um inside its buried layer (nmosi.b), so it is larger than the first schematic gave it.
The schematic now reads w = 9.5 um and l = 6.5 um + 5 um x size, which is the size drawn.

Capacitor arrays
----------------

C1, C2 (used when the bit is 1), the empty reference branch and Cu are each split into two equal
units. The units sit in one row that is mirrored about its middle, with a dummy unit at each
end:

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
     - 15.3
     - 10.4
     - 1
   * - x
     - 37.4
     - 26.0
     - 4 and 2
   * - y
     - 43.0
     - 35.5
     - 2 and none
   * - out
     - 63.7
     - 32.3
     - 40 and 20 (well)
   * - xfol_shift
     - 17.2
     - 16.5
     - 20 and 10 (xcf)

The gate node is about 15 times its estimate. Its capacitance to ground adds to the leak, so the
modulator's leak rows must be judged on these netlists.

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
     - 410.6 fF
     - 553.5 fF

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
the layout is not the main cause. Extracted figures are from the signoff runs of commits 0244f12
and e4aab73:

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
     - 1.32 (11.6)
     - no value
     - 2.05 (26.0)
     - 1.06 (24.6)
   * - slow
     - 17
     - 0.23 (7.9)
     - 0.53 (10.2)
     - 2.14 (23.5)
     - 2.74 (25.6)
   * - fast
     - 6
     - 0.20 (15.9)
     - no value
     - 2.92 (25.9)
     - 0.50 (23.7)
   * - cold
     - 31
     - 0.76 (9.0)
     - 0.79 (10.5)
     - 5.20 (27.9)
     - 0.21 (27.8)

"No value" means that the first follower's output still fell by more than 0.02 % of the step
between 14 and 16 ns (0.034 % at typical, 0.036 % at fast), so there is no final value to judge
against. Each step bench costs 80 to 130 s of CPU a corner.

Leak on the extracted integrators
---------------------------------

The modulator's leak bench now runs on the extracted integrators. At slow it gives a leak of
16.0 % for the first integrator and 30.9 % for the second, against 6.7 % and 10.3 % on the
schematics (leak bench, slow, commit b3b301e).

.. image:: first_state_slow.png

Part of the difference sits on the plate nodes that are charged in one phase and joined to the
state in the other. Their capacitance to ground in the first integrator is 27 fF on a1, 14.7 fF
on a2a and 14.0 fF on a2b. They include the Metal5 bottom plates of the MIM units, which the kit's
cap_cmim model leaves out. The schematic puts the bottom plate of C1, C2a and C2b on these nodes.
With those 56 fF taken out of a copy of the extracted netlist, the first integrator's leak at slow
is 11.8 % (design run), so they carry about half of the extra leak. We have not broken down the
rest. The plot is made by ``layout/compare_states.py`` from the two runs' ``states.txt``.
