laobuffermodulator datasheet
============================

laobuffermodulator is a second-order, 1-bit switched-capacitor delta-sigma modulator for IHP SG13G2
at 1.2 V. It converts inputs of 15 to 285 mV against a 300 mV reference at a 200 MHz clock, for a
1 MHz band after decimation. Nearer full scale the loop's second state grows without bound, so the
modulator overloads there. Both integrators are pMOS source followers with correlated double sampling, so
every switch works between ground and a few hundred millivolts. A replica of the first follower
and a 5-bit current DAC set the follower bias at start-up, under the calibration logic.

The decimation filter is not part of the IP. The two integrators are drawn; the other analog
blocks are simulated as schematics with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground
   * - clk
     - input
     - 200 MHz, 50 % duty, CMOS levels
   * - vin
     - input
     - 15 to 285 mV, sampled at the end of each clock phase
   * - vref
     - input
     - 300 mV
   * - bit
     - output
     - ones-density vin / vref; changes while clk is low and is read on the next rising clk edge
   * - rst_n
     - input
     - low starts a calibration, asynchronous assertion
   * - done
     - output
     - high once the calibration has ended
   * - cal_fail
     - output
     - high if the replica failed at every code

code[4:0], cal_en and cal_pass connect the analog part to the calibration logic inside the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
   * - supply vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - -40
     - 25
     - 125
   * - clock (MHz)
     -
     - 200
     -
   * - reference vref (mV)
     -
     - 300
     -
   * - input vin (mV)
     - 15
     -
     - 285

The figures below were taken with source impedances of 200 ohm on vin, 50 ohm on vref and 50 ohm on
clk, and 50 ps clock edges. The corners are typical (tt, 1.2 V, 25 C), slow (ss, 1.08 V, 125 C),
fast (ff, 1.32 V, -40 C) and cold (ss, 1.08 V, -40 C), with the passives at their matching corner.

Calibration
-----------

rst_n must stay low for at least 1 us after vdd has reached its final value, so that the bias
reference has started. After rst_n rises the logic holds both integrator states at zero (cal_en
high) and searches the bias code by successive approximation. Each trial runs the replica follower
for nine cycles against three times the sampling load with a full-reference step, and the replica
passes when it comes within 10 % of its final value by the end of the half period in the fifth to
eighth of them; the logic reads cal_pass through a flip-flop, so the ninth cycle reads the last
decision. The search keeps the largest failing code and ends at the smallest passing code plus
two, at most 31. done rises 48 cycles after rst_n (57 when every trial passed and code 0 is
tried), and bit follows the input from the next cycle. cal_fail rises with done when code 31
fails. A new low pulse on rst_n reruns the calibration.

.. image:: calibration_search.png

The search and the bench's own sweep of the codes below its result, on the same replica,
comparator and DAC (calibration bench, typical, extracted integrators, design run of commit
5096bd7). Each trial holds its code for nine cycles. The replica's result lags a code change by up
to two cycles.

.. image:: follower_step.png

The first follower through the transfer phase after a 150 mV step (first_integrator_step, typical,
extracted, code 11, CI run of commit 0c0f65b). With its gate switch sized for gm Rs of about 1 it
overshoots by 0.13 %, and it is 0.40 % from its final value at 2.2 ns and 0.28 % at 3 ns, against
the specification's 0.2 %; the rest is the step's kick on the cascode bias.

Power
-----

The power row is taken at typical, clocked at 200 MHz after the calibration, with a 150 mV input.
It counts vdd and vref of the analog part, with both integrators extracted, averaged over 40 cycles
from 25 after done, and vdd of the calibration logic, averaged over 20 cycles from 5 after done.
The logic is simulated on transistors as the stock flow routes it, on the kit's cell netlists with
each net's routed wire capacitance and 10 fF on every output. Once done has risen the logic stops
its own clock, so only its clock gate still switches. clk and vin are not counted.

.. list-table::
   :header-rows: 1

   * - supply
     - power (mW)
   * - vdd and vref, analog part
     - 1.477
   * - vdd, calibration logic after done
     - 0.003
   * - total
     - 1.480
   * - vdd, calibration logic while it searches
     - 0.253

Figures of the power bench at typical (CI run of commit d9217c0).

Performance
-----------

Every row of the specification at each corner. "Worst margin" is the distance to the limit, negative
where the row is not met. Transistor rows are judged over 200 cycles after a real calibration. The
model's noise is an estimate from .noise and kT/C. Rows not met are listed with their reasons and
best figures in the open items of the sign-off (``signoff/pending``). The flow's slack rows time
cal_pass with an input delay of 2.5 to 4.5 ns after the rising clk edge, and the calibration bench
fails on any change of cal_pass outside that window.

.. include:: datasheet_rows.rst

Layout
------

.. image:: first_integrator_layout.png

.. image:: second_integrator_layout.png

The first and the second integrator as drawn by ``layout/integrators.py``, clean in the kit's DRC
deck (CI run of commit 3db6b41).
