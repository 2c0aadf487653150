# Gamrel

Gamrel is a fractional-N synthesizer IP for the local oscillator of a sub-6 GHz
5G transceiver, built on SKY130 at 1.8 V (plus or minus 5%) from -40 to 105 °C.
It takes a 100 MHz reference and delivers 2.90 to 3.04 GHz from a
complementary class-AB LC oscillator whose NMOS gates are biased through
blocking capacitors and whose NMOS bodies sit on their own forward-biased net.
A first-order accumulator sets the divider modulus, and its residue sets a
digital-to-time converter (DTC) on the reference path, so the phase detector
sees aligned edges on fractional channels. Every analog block is a
hand-written transistor-level SPICE subcircuit on the kit, and the
accumulator and DTC code path are synthesisable SystemVerilog, run inside the
ngspice loop through d_cosim.

## Block diagram

```
 ref 100 MHz --> [dtc] --refd--> [pfd] --up/dn--> [cp] --cpout--> [loop_filter] --vtune--> [vco] --outp/outn--> [lo_buffer] --> LO
                   ^      |        ^                ^                                         |  ^ bank, vg, vb
          dtc code |      +-> [bbpd] (early)        | icp                                     v  |
                   |                 +---- div <-- [divider: div_cml23 -> cml2cmos -> 3 x div_tspc23] <-+
                   |                                             ^ p[3:0]
              [gamrel_logic: accumulator, DTC word and LMS, sequencer, band search, lock, registers]
 [bias_gen] feeds cp, div_cml23, vco_bias and the vtune preset level
```

## Results

The table below gives the figures of `signoff run signoff/gamrel.toml` in a
clean-clone run of `.ci/run` on commit e63d7ce, each at its worst over the
channels, lock points, samples or values that the bench prints. The source
column says where each figure comes from: the schematic (kit models with
junction areas and estimated wire loads, no layout), the loop model
(gamrel_model, fed by block benches on the schematic at the same corner), or
RTL simulation in Icarus. The jitter is an estimate. Rows not yet met or not
yet built stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Coverage, low end (vco_low) | at most 2.90 GHz | 2.722 GHz | 2.605 GHz | 2.845 GHz | schematic |
| Coverage, high end (vco_high) | at least 3.04 GHz | 3.430 GHz | 3.301 GHz | 3.555 GHz | schematic |
| Overlap of adjacent bank codes (vco_overlap) | at least 10 MHz | 41.7 MHz | 31.8 MHz | 51.3 MHz | schematic |
| DTC range (dtc_range) | at least 380 ps | 871.1 ps | 1128.4 ps | 692.2 ps | schematic |
| DTC step (dtc_step) | at most 3 ps | 2.22 ps | 2.49 ps | 1.50 ps | schematic |
| Whole loop, hold wander (lock_typical) | at most 25 ps | 13.0 ps |  |  | schematic |
| Whole loop, start error (lock_typical_start) | at least 100 ps | 520.5 ps |  |  | schematic |
| Whole loop at every corner, hold wander (lock_corners) | at most 25 ps | 13.0 ps | 7.9 ps | 19.5 ps | schematic |
| Model against transistors, step response (model_agreement) | at most 20% | 2.0% | 5.2% | 5.2% | schematic and model |
| Power of the whole loop in lock (power) | at most 50 mW | 19.1 mW |  |  | schematic |
| Settling run, hold wander (lock_settle) | at most 25 ps | 11.9 ps | 13.2 ps | 22.4 ps | behavioural oscillator and divider, schematic elsewhere |
| Settling run, start error (lock_settle_start) | at least 100 ps | 510.4 ps | 514.7 ps | 535.0 ps | behavioural oscillator and divider, schematic elsewhere |
| In-lock run, cycles judged (lock_inlock_cycles) | at least 10 | 10 | 10 | 10 | schematic |
| In-lock run, count errors (lock_inlock_count) | 0 | 0 | 0 | 0 | schematic |
| In-lock run, corrections of the wrong sign (lock_inlock_sign) | 0 | 0 | 0 | 0 | schematic |
| Loop bandwidth over the lock range, low (bandwidth_low) | at least 1.3 MHz | 1.79 MHz | 1.92 MHz | 1.87 MHz | model |
| Loop bandwidth over the lock range, high (bandwidth_high) | at most 2.7 MHz | 2.53 MHz | 2.43 MHz | 2.26 MHz | model |
| Phase margin over the lock range (phase_margin) | at least 55 deg | 60.4 deg | 57.6 deg | 63.6 deg | model |
| Rms jitter, 10 kHz to 50 MHz, worst channel, estimate (jitter) | at most 2.0 ps | 0.42 ps | 0.57 ps | 0.38 ps | model, estimate |
| Fractional spur after calibration (frac_spur) | at most -35 dBc | -45.2 dBc | -44.9 dBc | -40.8 dBc | model |
| Lock time from reset, stretch (lock_time) | at most 40 us | 35.7 us | 39.5 us | 36.5 us | model |
| Reference spur, 8 mismatch samples (ref_spur) | at most -45 dBc |  | -73.4 dBc |  | schematic |
| Static phase error, 8 samples, stretch (static_phase_error) | at most 20 ps | 30.8 ps |  |  | schematic |
| Logic bench, failed cases (logic_bench) | 0 | 0 |  |  | RTL |
| Logic reset test, unknown outputs (logic_reset) | 0 | 0 |  |  | RTL |

The bandwidth and margin rows judge nine points a corner: each channel's
lock point (2.90, 2.97 and 3.04 GHz) and both ends of the permitted lock
range (vdd/2 plus and minus 0.45 V) on its bank code, with the pump code
that the sequencer takes from the local slope at the target. The one row
missed in this run is the stretch row static_phase_error, listed in
`signoff/pending`. The OpenROAD flow rows (flow_routed, flow_setup,
flow_hold) and the drawn DTC are not built yet.

The whole-loop run starts at 2.95 GHz (Nint 29, fraction 0.5) on the bank
code and pump code of its own settled oscillator fit, with `gamrel_logic`
itself loaded into its lock registers through d_cosim, vtune preset to the
fitted lock voltage, the tank on its settled orbit, the divider's latches
and the detector's flops set by `.ic`, and the divider edge 500 ps late; it
runs for 1.0 us with no device bypass. The loop settles within 2.0, 1.7 and
4.6 mV of the fitted lock voltage. The lock transient below is the loop
bench's tt run in the CI of cad25dd, whose circuits are those of e63d7ce and
whose hold wander it repeated (schematic, with the model's response drawn
over it); lock_ss.png and lock_ff.png in `doc/plots` are the other corners. The
phase noise comes from `python3 benches/model.py --corner tt --plot` (design
run of commit cad25dd, model from schematic blocks, estimate).

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

CPU minutes of the benches in the same run (tt, ss, ff): loop 23.8, 22.0
and 26.4, dtc 10.4, 9.6 and 12.5, settle 6.5, 6.8 and 7.7, in-lock 4.7, 4.3
and 6.0, vco 5.2, 4.9 and 6.3, model 3.2, 3.0 and 3.5, pump 7.6 for sixteen
samples, logic 1.1, the planted faults 0.2 and the transistor checks in
`make test` 1.3: about 177 in all, over the 160 that CI allows
(`ci_cpu_budget`), and the loop is over 15 a corner (`loop_bench_time`). The
run took 35.5 minutes of wall time on 8 cores.

## Drawn block

The DTC is the one drawn block so far. `layout/dtc.py` draws it with gdstk
(`make build` writes `build/gds/dtc.gds`), and `signoff/dtc.toml` judges it
alone: zero DRC errors in Magic and KLayout, an LVS match in netgen (257
devices, 13 ports) and the range row on its extracted netlist. Its area is
4486.6 um² (dtc.area_um2). The table below is the clean-clone run of `.ci/run`
on the commit that adds it (extracted layout, 5 ns reference pulse, codes 0
and 511).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Drawn DTC range (dtc_drawn_range) | at least 380 ps | 1059.2 ps | 1371.3 ps | 841.5 ps | extracted layout |

The sixteen taps of the delay line and the first multiplexer level are one
drawing repeated at a 2.6 um pitch, so every tap sees the same wiring.

![DTC layout](doc/plots/dtc_layout.png)

The benches of `signoff/gamrel.toml` still simulate the DTC's schematic, so
every DTC figure in the results table above comes from the schematic. On the
extraction the line runs 23% slower while the fine step barely moves, so a
tap spans 36.9 fine steps at tt (29.8 on the schematic) and the boundary
step reads 13.3 ps, and at ss the selector's shared nodes are too slow for
the 0.4 ns pulse of the 512-code table. A resized converter restored the span
(30.9, 31.8 and 31.1 steps at tt, ss and ff) but showed a tap-to-tap
pattern of up to 5.7 ps from wiring coupled into the selector's shared
nodes; doc/design_notes.rst section 5 gives the figures and the attempts.
Until the selector is redrawn the row `dtc_layout` stands in
`signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice with d_cosim, Icarus Verilog, Yosys and the SKY130 kit under
`$PDK_ROOT`, as the machine image provides them; Python packages from
`requirements.txt`).

| Command | What it does |
|---|---|
| `make run` | The loop model at typical on the default channel (2.95 GHz) from the block benches at tt, with `doc/plots/phase_noise_tt.png` (about 4 CPU minutes), then the whole synthesizer on transistors from a 500 ps phase step with `doc/plots/lock_tt.png` (about 25 CPU minutes) |
| `make test` | Builds the logic (Icarus, the d_cosim tops and a Yosys synthesis check of `gamrel_frac` and `gamrel_logic`) and runs the tests (pytest), among them five short transistor checks at tt: the vtune preset levels within 0.2 us, the varactor's mean vtune current under full swing at most 0.5 uA, the early-start run (divider 1 ns early through DTC code changes, no extra or missing reference edge), the oscillator bank's binary weights and the loop filter's zero, poles and integrating capacitance against their sizing |
| `make logic` | The logic bench: cocotb cases of `gamrel_logic` closed around the plant model, and the Icarus reset test |

Longer design runs are make targets whose results are recorded in
`doc/design_notes.rst`: `make crossings` (each block's shortest bench at four
crossings of process, supply, temperature and passives), `make dr3` (DTC code
sign in open loop), `make loop-dev` (behavioural loop), `make divider` and
`make div-margin` (divider at the corners and crossings), `make vco-plot` and
`make tables` (gm/ID and inverter delay tables).

The project's sign-off uses the `signoff` command, which must be installed on
the machine. `signoff run signoff/gamrel.toml` runs the benches at the
typical, slow and fast corners and holds each figure to the specification's
limits, copied unchanged in `signoff/gamrel.limits.toml`, and `signoff run
signoff/dtc.toml` judges the drawn DTC alone against
`signoff/dtc.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
item that failed stands in `signoff/pending`, the project's single list of
rows, cells and faults not yet built or met. CI (`.ci/run`) installs what it
uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the pending list. The logic bench runs cocotb 2.1
on Icarus, the model uses numba and the layout script gdstk, all from
`requirements.txt`; the drawn DTC's checks need Magic, netgen and KLayout.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, the levels vco, divider and synth, and the settling bench's behavioural oscillator and divider in `circuits/behavioural/` |
| `layout/` | The DTC's layout script (`dtc.py`, gdstk) |
| `rtl/` | Synthesisable SystemVerilog under the top `gamrel_logic` (registers, sequencer, counters, divider domain, accumulator and LMS), and the d_cosim wrapper and bench models in `rtl/sim/` |
| `model/` | The Python loop model (`gamrel_model`, numpy and numba), installable with `pip install ./model` |
| `benches/` | Signoff command benches (`vco.py`, `dtc.py`, `loop.py`, `settle.py`, `inlock.py`, `model.py`, `pump.py`, `logic.py`), transistor checks that `make test` runs at tt (`preset.py`, `varactor.py`, `early_start.py`, `bank.py`, `filter.py`), the last two also catching the planted bank and filter faults, design benches (`bias_start.py`, `bias.py`, `divider.py`, `vco_bias_step.py`), sizing sweeps and crossings in `benches/sweeps/`, the behavioural loop in `benches/dev/` |
| `gamrel/` | Measurement code, deck helpers, d_cosim helpers and the block fits (Python) |
| `signoff/` | The sign-off configurations (`gamrel.toml`, and `dtc.toml` for the drawn DTC), the locked limits and the pending list |
| `doc/` | Design notes, review findings, gm/ID and delay tables, plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
