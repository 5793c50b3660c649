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
| bit | output | ones-density u / vref; changes 2.5 to 3 ns after a rising clk edge, read on the next rising edge |
| cal_pass | output | replica test result, timed like bit |
| code[4:0] | input | bias code from the calibration logic |
| cal_en | input | high while calibrating: replica on, integrator states held at zero |

The calibration logic (`rtl/calibration.sv`) takes clk, rst_n and cal_pass and drives code[4:0],
cal_en, done and cal_fail. rst_n must stay low for at least 1 us after vdd has reached its
final value, so that the bias reference has started; a new low pulse reruns the calibration.

## Results

Figures after the repairs of the first cut and the redrawn integrators. The run and view that made
each figure are named beside it: "CI run" is the sign-off run of commit 3db6b41 in CI on a clean
clone, with both integrators extracted; "CI run, schematic" is the sign-off run of commit 886440c,
before they were drawn. Corners are given as typical, slow, fast, cold. Rows not met are listed in
`signoff/pending` with their reasons. The datasheet (`doc/datasheet.rst`) gives every row at each
corner with its margin.

| row | limit | figure | run, view |
|---|---|---|---|
| ones-density error at 75 mV | at most 0.02 | 0.025, 0.06, 0.02, 0.03; not met at typical, slow and cold | CI run, extracted integrators |
| | | 0.02, 0.04, 0.01, 0.02 | CI run, schematic |
| ones-density error at 150 mV | at most 0.02 | 0.005, 0.1, 0, 0; not met at slow | CI run, extracted integrators |
| | | 0.005, 0.055, 0, 0.005 | CI run, schematic |
| calibration, cycles from rst_n release to done | at most 64 | 43 at every corner and in the ten mismatch samples | CI run, extracted integrators |
| calibration, final code against the sweep's smallest passing code plus two | within 1 code | 0 at every corner (final codes 12, 18, 7, 24) and in every mismatch sample | CI run, extracted integrators |
| calibration, smallest passing code | at most 27 | 10, 16, 5, 22 | CI run, extracted integrators |
| headroom margin of the followers | at least 0 mV | -85, -229, -41, -197 mV, set by the second follower; not met | CI run, extracted integrators |
| reference current 2 us after a 1 us ramp | at least 1 uA | 10.04, 11.10, 9.91, 6.63 uA | CI run |
| power from vdd and vref, clocked, 150 mV input | at most 1.5 mW | 1.626 mW at typical; not met | CI run, extracted integrators |
| leak of the first and second integrator | at most 1 % and 5 % | 12.1, 13.0, 12.8, 11.4 % and 9.5, 8.3, 10.1, 8.4 %; not met | CI run, extracted integrators |
| follower error 2.2 ns after a step, first and second | at most 0.2 % | 0.87, 7.9, 0.88, 6.0 % and 2.8, 2.4, 2.1, 5.3 %; not met | CI run, extracted integrators |
| follower overshoot, first and second | at most 5 % | 17 to 43 % and 33 to 42 %; not met | CI run, extracted integrators |
| bias line settling after a code step | at most 1 cycle | 5.88, 4.88, 4.88, 4.88 cycles; not met | CI run, extracted integrators |
| calibration comparator decision | at most 300 ps | 163, 248, 120, 249 ps | CI run |
| first integrator alone, step error | at most 0.2 % | 0.65, no value (still moving after the final window), 0.18, 0.26 %; not met | CI run, extracted |
| second integrator alone, step error | at most 0.2 % | 0.91, 0.93, 1.20, 1.94 %; not met | CI run, extracted |
| kit DRC, both integrators | no error | clean | CI run |
| LVS, both integrators | match | the twin without the isolbox matches in `make layout`; signoff's own LVS stops on the isolbox | CI run |
| model SNDR, 1 MHz band, -6 dBFS | at least 60 dB | 49.0 dB at typical, 48.7 dB at fast; not met, set by the integrators' leak | model, design runs of commits b630f40 and 3f08296 |
| model in-band input-referred noise, an estimate | at most 25 uVrms | 43.6 uVrms at typical, 39.5 at fast; not met | model, design runs of commits b630f40 and 3f08296 |
| model ones-density at 150 mV against the transistors | within 0.01 | 0.055 at typical, 0.04 at fast; not met | model and extracted integrators, design runs of commits b630f40 and 3f08296 |
| calibration logic, self-checking bench and reset test | no failure, no unknown output | 0 failures in 169 cases, 0 unknown outputs in 14 cases | Icarus, design run of commit b018a16 |
| calibration logic through the stock OpenROAD flow | no negative slack, no violation | setup 0.478 and 1.379 ns, hold 0.297 and 0.125 ns at slow and fast, 0 routing violations | design run of commit 39f535d |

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
logic's flow needs OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys (built with
slang) on the path.

## Use

After cloning, with the tools above on the path:

    make density    # runs the modulator at typical and prints its ones-density at 150 mV
    make test       # builds the logic for co-simulation and runs the unit tests

`make layout` draws the integrators and extracts them (the density, sim and signoff targets
make it first). `make signoff` runs the whole sign-off, as CI does (`.ci/run`); it takes tens of minutes.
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
| rtl/ | calibration logic and its co-simulation shell |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the logic |
| layout/ | the integrators' layout script and its extraction |
| tools/ | gm/ID table generator, measurement scripts, co-simulation build |
| tables/gmid/ | gm/ID tables, generated by `tools/gmid.py` |
| tests/ | unit tests, test inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| doc/ | design notes, design review, design failures, layout notes |
| signoff/ | sign-off configuration, the locked limits and the open items |
