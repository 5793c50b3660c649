# laobuffermodulator

laobuffermodulator is a second-order, 1-bit switched-capacitor delta-sigma modulator for IHP
SG13G2 at 1.2 V. Its two integrators use pMOS source followers with correlated double sampling
instead of op-amps: each follower's gate is grounded while it resets, so every switch works
between ground and a few hundred millivolts and plain NMOS switches suffice. A replica of the
first follower and a 5-bit current DAC set the follower bias at start-up, under a
successive-approximation search in SystemVerilog. The input range is 15 to 285 mV against a
300 mV reference, at a 200 MHz clock; nearer full scale the loop overloads.

Every block is hand-written SPICE on the kit's devices; the repairs that followed the review of
the first cut are in. The two integrators, followers and capacitor arrays included, are drawn by
`layout/integrators.py`, and the modulator's rows simulate their extracted netlists. The other
blocks are simulated as schematics with estimated wire loads.

## Block diagram

```
            vin ──┬───────────────────────────────┐
                  │                               │ (fed forward)
                  ▼                               ▼
            ┌───────────┐  drain tap  ┌────────────────────┐ out2 ┌────────────┐ bit
  vref ───▶ │   first   │ ──────────▶ │       second       │ ───▶ │ comparator │ ──┬──▶
            │integrator │             │ integrator, zero   │ outt │ (StrongARM │   │
            └───────────┘             │ and threshold      │ ───▶ │  + SR)     │   │
                  ▲  ▲                │ followers          │      └────────────┘   │
                  │  │                └────────────────────┘             ▲         │
                  │  └───────── reference_switch (DAC select) ◀──────────┼─────────┘
                  │                                                      │ pc
   clk ──▶ phase_generator: p1, p1a, p2, p2a, p2d, pc ───────────────────┘

   bias_reference ─▶ bias_dac (code[4:0]) ─▶ vbp, vbc ─▶ every follower
   replica + comparator ─▶ cal_pass ─▶ calibration logic ─▶ code[4:0], cal_en
   reference_ladder: vref ─▶ 0.5 vref (calibration trip)
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, ground |
| clk | input | 200 MHz, 50 % duty, CMOS levels; p1 follows clk high |
| vin | input | 15 to 285 mV, sampled at the end of p1 and of p2 |
| vref | input | 300 mV |
| bit | output | ones-density u / vref; changes after the falling clk edge and is read on the next rising edge |
| cal_pass | output | replica test result; changes after the falling clk edge, 2.5 to 4.5 ns after the rising edge, and is registered by the logic |
| code[4:0] | input | bias code from the calibration logic |
| cal_en | input | high while calibrating: replica on, integrator states held at zero |

The calibration logic (`rtl/calibration.sv`) takes clk, rst_n and cal_pass and drives code[4:0],
cal_en, done and cal_fail. rst_n must stay low for at least 1 us after vdd has reached its
final value, so that the bias reference has started; a new low pulse reruns the calibration.
Once done has risen the logic stops its own clock with the kit's clock gate (sg13g2_lgcp_1).

## Results

Figures of the sign-off run of commit d9217c0 in CI on a clean clone ("CI run"), with both
integrators extracted and the followers' gate switches sized for gm Rs of about 1. That commit
registers cal_pass in the calibration logic, which adds a cycle to each trial; every row but the
calibration's cycles, the flow's slacks, the density at 150 mV and slow (0.12 against 0.125), the
stretch rows at 300 MHz at cold and the power's last digits gave the same figure, to four digits,
in the CI run of commit 5643f70. "CI run, schematic" is the sign-off run of commit 886440c, before
the integrators were drawn. Corners are given as typical, slow, fast, cold. Rows not met are listed in `signoff/pending` with their reasons.
The datasheet (`doc/datasheet.rst`) gives every row at each corner with its margin.

| row | limit | figure | run, view |
|---|---|---|---|
| ones-density error at 75 mV | at most 0.02 | 0.06, 0.085, 0.025, 0.045; not met | CI run, extracted integrators |
| | | 0.02, 0.04, 0.01, 0.02 | CI run, schematic |
| ones-density error at 150 mV | at most 0.02 | 0.07, 0.12, 0, 0.005; not met at typical and slow | CI run, extracted integrators |
| | | 0.005, 0.055, 0, 0.005 | CI run, schematic |
| calibration, cycles from rst_n release to done | at most 64 | 48 at every corner and in the ten mismatch samples | CI run, extracted integrators |
| cal_pass changes after the rising clk edge, whole circuit, against the flow's input delay | within 2.5 to 4.5 ns | 3.09 to 3.15, 3.41 to 3.67, 2.90 to 2.95, 3.44 to 3.67 ns, and 3.09 to 3.41 ns in the mismatch samples | CI run, extracted integrators |
| calibration, final code against the sweep's smallest passing code plus two | within 1 code | 0, 0, 0, 1, and at most 1 in the mismatch samples (final codes 11, 18, 6, 22) | CI run, extracted integrators |
| calibration, smallest passing code | at most 27 | 9, 16, 4, 21 | CI run, extracted integrators |
| headroom margin of the followers and the replica, 15 to 285 mV | at least 0 mV | +142, -88, +174, +17 mV; not met at slow | CI run, extracted integrators |
| reference current 2 us after a 1 us ramp | at least 1 uA | 10.04, 11.10, 9.91, 6.63 uA | CI run |
| power at typical, clocked at 200 MHz after calibration, 150 mV input, the calibration logic included | at most 1.5 mW | 1.480 mW: 1.477 mW from vdd and vref of the analog part and 0.003 mW from vdd of the logic (0.253 mW while it searches) | CI run; analog part with extracted integrators, logic as routed by the stock flow on the kit's cell netlists with its wire capacitance |
| leak of the first and second integrator | at most 1 % and 5 % | 12.2, 13.1, 12.8, 11.7 % and 8.9, 6.8, 10.1, 7.9 %; not met | CI run, extracted integrators |
| follower error 2.2 ns after a step, first and second | at most 0.2 % | 1.7, 7.0, no figure, 6.4 % and 0.18, 0.59, no figure, 0.24 %; not met (at fast the post stopped on a change of the reference selection) | CI run, extracted integrators |
| follower overshoot, first and second | at most 5 % | 29.7, 9.5, no figure, 34.5 % and 0.72, 0.60, no figure, 0.58 %; not met | CI run, extracted integrators |
| first follower error at the calibrated code, 2.2 ns | at most 0.2 % | 0.30, 0.17, 0.45, 0.04 %; not met at typical and fast | CI run, extracted integrators |
| bias line settling after a code step | at most 1 cycle | 5.88, 4.88, 4.88, 4.88 cycles; not met | CI run, extracted integrators |
| calibration comparator decision | at most 300 ps | 163, 250, 120, 250 ps | CI run |
| first integrator alone, step error | at most 0.2 % | 0.40, 0.15, 0.36, 0.07 %; not met at typical and fast | CI run, extracted |
| second integrator alone, step error | at most 0.2 % | 0.28, 0.26, 0.22, 0.12 %; not met but at cold | CI run, extracted |
| kit DRC, both integrators | no error | clean | CI run |
| LVS, both integrators | match | the twin without the isolbox matches in `make layout`; signoff's own LVS stops on the isolbox | CI run |
| model SNDR, 1 MHz band, -6 dBFS | at least 60 dB | 46.9, 42.2, 46.4, 46.1 dB; not met, set by the integrators' leak | CI run, model from the extracted integrators |
| model in-band input-referred noise, an estimate | at most 25 uVrms | 49.1, 55.1, 44.7, 42.1 uVrms; not met | CI run, model from the extracted integrators |
| model ones-density at 150 mV against the transistors | within 0.01 | 0.04, 0.035, 0.11, 0.115; not met | CI run, model and extracted integrators |
| calibration logic, self-checking bench and reset test | no failure, no unknown output | 0 failures, 0 unknown outputs | CI run |
| calibration logic through the stock OpenROAD flow | no negative slack, no violation | setup 0.685 and 0.585 ns, hold 0.298 and 0.126 ns at slow and fast, 0 routing violations, with cal_pass registered and timed from 2.5 to 4.5 ns after the rising edge | CI run |

## Tools

The project needs the machine's sign-off command, `signoff` (`signoff help`). It runs every bench
at the corners of `signoff/modulator.limits.toml` and holds each figure to the specification.
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the list of open items, `signoff/pending`. CI (`.ci/run`) runs every configuration in
`signoff/` (the modulator and the two drawn integrators), prints each one's report and verdict, and
ends with the last line of the configuration whose verdict is worst, ranked PASS, OPEN, PARTIAL,
FAIL, ERROR, for example `SIGNOFF OPEN modulator (not signed off): ...`. Its last line starts with
`SIGNOFF PASS` only when every configuration passed.

It also needs ngspice 45 with its Icarus Verilog co-simulation library (`ivlng`), Icarus Verilog,
KLayout, Python 3 with NumPy and gdstk, and the IHP SG13G2 kit under `$PDK_ROOT`. The calibration
logic's flow, which the power bench's netlist of the logic also comes from, needs
OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys (built with slang) on the path.

## Use

After cloning, with the tools above on the path:

    make density    # runs the modulator at typical and prints its ones-density at 150 mV
    make test       # builds the logic for co-simulation and runs the unit tests

`make layout` draws the integrators and extracts them (the density, sim and signoff targets
make it first). `make logic` places and routes the calibration logic with the stock flow and writes
it as a netlist of the kit's cells, with its wire capacitance, for the power bench (the sim and
signoff targets make it first). `make signoff` runs the whole sign-off, as CI does (`.ci/run`); it takes tens of minutes.
`make sim BENCH=settling CORNER=slow` runs one bench at one corner.
`make calibrated_codes` rewrites `benches/calibrated_codes.csv`, the bias codes that the benches
without the calibration take, from the calibration bench at every corner; CI fails when its
sign-off's calibration ends at another code.
`make flow` places and routes the calibration logic in `build/flow` and prints its worst slacks at
slow and fast and its routing violations.
`make model_sweeps` runs the loop model's longer records (SNDR against level, spectrum, clean
input range, calibration over 100 draws) from a parameter file of the model bench.
`make dc_sweep`, `make edges` and `make crossings` (all three: `make sweeps`) run the density over
the input range, at the input edges with an overload step, and at the corner crossings; they are
outside CI and their results go into the design notes.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file; `modulator.sp` only wires them |
| benches/ | ngspice testbenches, one per row |
| rtl/ | calibration logic, its clock gate and its co-simulation shell |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the logic |
| layout/ | the integrators' layout script and its extraction |
| tools/ | gm/ID table generator, measurement scripts, co-simulation and logic netlist builds |
| tables/gmid/ | gm/ID tables, generated by `tools/gmid.py` |
| tests/ | unit tests, test inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| doc/ | design notes, design review, design failures, layout notes |
| signoff/ | sign-off configuration, the locked limits and the open items |
