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
clean-clone run of `.ci/run` on commit 6790fe3, each at its worst over the
channels, lock points, samples or values that the bench prints. The source
column says where each figure comes from: the schematic (kit models with
junction areas and estimated wire loads, no layout), the DTC's extracted
layout within otherwise schematic benches, the loop model (gamrel_model, fed
by block benches at the same corner), or RTL simulation in Icarus. The
jitter is an estimate. Rows not yet met or not yet built stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Coverage, low end (vco_low) | at most 2.90 GHz | 2.722 GHz | 2.605 GHz | 2.845 GHz | schematic |
| Coverage, high end (vco_high) | at least 3.04 GHz | 3.430 GHz | 3.301 GHz | 3.555 GHz | schematic |
| Overlap of adjacent bank codes (vco_overlap) | at least 10 MHz | 41.7 MHz | 31.8 MHz | 51.3 MHz | schematic |
| DTC range (dtc_range) | at least 380 ps | 925.7 ps | 1158.9 ps | 760.6 ps | extracted layout |
| DTC step (dtc_step) | at most 3 ps | 2.06 ps | 2.55 ps | 1.77 ps | extracted layout |
| Whole loop, hold wander (lock_typical) | at most 25 ps | 13.3 ps |  |  | schematic, DTC extracted |
| Whole loop, start error (lock_typical_start) | at least 100 ps | 518.9 ps |  |  | schematic, DTC extracted |
| Whole loop at every corner, hold wander (lock_corners) | at most 25 ps | 13.3 ps | 8.0 ps | 19.1 ps | schematic, DTC extracted |
| Model against transistors, step response (model_agreement) | at most 20% | 2.1% | 5.3% | 5.2% | schematic, DTC extracted, and model |
| Power of the whole loop in lock (power) | at most 50 mW | 19.1 mW |  |  | schematic, DTC extracted |
| Settling run, hold wander (lock_settle) | at most 25 ps | 15.2 ps | 11.7 ps | 22.4 ps | behavioural oscillator and divider, DTC extracted, schematic elsewhere |
| Settling run, start error (lock_settle_start) | at least 100 ps | 509.3 ps | 513.3 ps | 532.8 ps | behavioural oscillator and divider, DTC extracted, schematic elsewhere |
| In-lock run, cycles judged (lock_inlock_cycles) | at least 10 | 10 | 10 | 10 | schematic, DTC extracted |
| In-lock run, count errors (lock_inlock_count) | 0 | 0 | 0 | 0 | schematic, DTC extracted |
| In-lock run, corrections of the wrong sign (lock_inlock_sign) | 0 | 0 | 0 | 0 | schematic, DTC extracted |
| Loop bandwidth over the lock range, low (bandwidth_low) | at least 1.3 MHz | 1.79 MHz | 1.92 MHz | 1.87 MHz | model |
| Loop bandwidth over the lock range, high (bandwidth_high) | at most 2.7 MHz | 2.53 MHz | 2.43 MHz | 2.26 MHz | model |
| Phase margin over the lock range (phase_margin) | at least 55 deg | 60.4 deg | 57.6 deg | 63.6 deg | model |
| Rms jitter, 10 kHz to 50 MHz, worst channel, estimate (jitter) | at most 2.0 ps | 0.39 ps | 0.55 ps | 0.34 ps | model, estimate |
| Fractional spur after calibration (frac_spur) | at most -35 dBc | -42.6 dBc | -43.9 dBc | -42.0 dBc | model, DTC table extracted |
| Lock time from reset, stretch (lock_time) | at most 40 us | 35.7 us | 38.1 us | 36.3 us | model, DTC table extracted |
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
flow_hold) are not built yet.

The whole-loop run starts at 2.95 GHz (Nint 29, fraction 0.5) on the bank
code and pump code of its own settled oscillator fit, with `gamrel_logic`
itself loaded into its lock registers through d_cosim, vtune preset to the
fitted lock voltage, the tank on its settled orbit, the divider's latches
and the detector's flops set by `.ic`, and the divider edge 500 ps late; it
runs for 1.0 us with no device bypass. With the DTC extracted the loop
settles within 2.0, 1.7 and 4.6 mV of the fitted lock voltage at tt, ss and
ff. The lock transient below is the loop bench's tt run in the CI of cad25dd
(schematic DTC, with the model's response drawn over it), whose hold wander
the CI of e63d7ce repeated; lock_ss.png and lock_ff.png in `doc/plots` are the other corners. The
phase noise comes from `python3 benches/model.py --corner tt --plot` (design
run of commit cad25dd, model from schematic blocks, estimate).

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

CPU minutes of the benches in the same run (tt, ss, ff): loop 48.1, 45.3
and 55.0, dtc 14.2, 13.2 and 16.0, settle 11.5, 10.7 and 15.5, in-lock 7.5,
7.3 and 12.6, vco 6.3, 6.0 and 7.9, model 4.5, 4.4 and 4.5, pump 10.5 for
sixteen samples, logic 1.9, the planted faults 0.3 and the transistor checks
in `make test` about 3: about 315 in all, over the 160 that CI allows
(`ci_cpu_budget`), with the loop, and the dtc, settle and in-lock benches
at ff, over 15 a corner (`loop_bench_time`, `dtc_bench_time`). The run took
69.5 minutes of wall time on 8 cores, over the 60 this machine must keep.
The clean-clone run of e63d7ce, with the DTC's schematic, took about 177
CPU minutes and 35.5 minutes of wall time.

## Drawn block

The DTC is the one drawn block so far. `layout/dtc.py` draws it with gdstk
(`make build` writes `build/gds/dtc.gds`). Every bench of
`signoff/gamrel.toml` that holds the DTC (dtc, model, loop, settle, in-lock)
simulates its extracted netlist, so every DTC figure in the results table
comes from the extracted layout. `signoff/dtc.toml` judges the block alone:
zero DRC errors in Magic and KLayout, an LVS match in netgen (321 devices,
13 ports) and the range row on its extracted netlist. Its area is
4494 um² (dtc.area_um2, `signoff run signoff/dtc.toml` on this change).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Drawn DTC range (dtc_drawn_range) | at least 380 ps | 925.7 ps | 1158.9 ps | 760.6 ps | extracted layout |

The tap code picks which of sixteen identical NAND2 and inverter cells the
reference edge enters, and the edge runs through every cell below the entry
to one output; no shared selector node sits on the path. The cells are one
drawing repeated at a 2.9 um pitch, with a cell without entry at each end.
On the extraction a tap spans 30.8, 30.8 and 32.1 fine steps at tt, ss and
ff, and the sixteen taps agree within 0.22 ps (`signoff sim
signoff/gamrel.toml dtc`, design run). doc/design_notes.rst section 5 gives
the first drawing (a multiplexed line whose shared nodes made the taps
differ by 3 to 6 ps once drawn) and the steps to the chain.

![DTC layout](doc/plots/dtc_layout.png)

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
