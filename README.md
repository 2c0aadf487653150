# Gamrel

Gamrel is a fractional-N synthesizer IP for the local oscillator of a sub-6 GHz
5G transceiver, built on SKY130 at 1.8 V (plus or minus 5%) from -40 to 105 °C.
It takes a 100 MHz reference and delivers 2.90 to 3.04 GHz from a
complementary class-AB LC oscillator whose NMOS gates are biased through
blocking capacitors and whose NMOS bodies sit on their own forward-biased net.
A first-order accumulator sets the divider modulus, and its residue sets a
digital-to-time converter (DTC) on the reference path, so the phase detector
sees aligned edges on fractional channels. The DTC word is made over six
divider edges and loads into the converter on the falling edge of its own
output, so the code never moves while a reference edge is in the chain. Every analog block is a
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
clean-clone run of `.ci/run` on commit 5b77289, each at its worst over the
channels, lock points, samples or values that the bench prints. The source
column says where each figure comes from: the schematic (kit models with
junction areas and estimated wire loads, no layout), the DTC's extracted
layout (a capacitance-only extraction by Magic, as `signoff` makes it)
within otherwise schematic benches, the loop model (gamrel_model, fed by
block benches at the same corner), or RTL simulation in Icarus. The
jitter is an estimate. Rows not yet met or not yet built stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Coverage, low end (vco_low) | at most 2.90 GHz | 2.722 GHz | 2.605 GHz | 2.845 GHz | schematic |
| Coverage, high end (vco_high) | at least 3.04 GHz | 3.430 GHz | 3.301 GHz | 3.555 GHz | schematic |
| Overlap of adjacent bank codes (vco_overlap) | at least 10 MHz | 41.7 MHz | 31.8 MHz | 51.3 MHz | schematic |
| DTC range (dtc_range) | at least 380 ps | 851.3 ps | 1065.1 ps | 691.9 ps | extracted layout (capacitance only) |
| DTC step (dtc_step) | at most 3 ps | 2.50 ps | 2.37 ps | 1.80 ps | extracted layout (capacitance only) |
| Whole loop, hold wander (lock_typical) | at most 25 ps | 16.1 ps |  |  | schematic, DTC extracted |
| Whole loop, start error (lock_typical_start) | at least 100 ps | 531.0 ps |  |  | schematic, DTC extracted |
| Whole loop at every corner, hold wander (lock_corners) | at most 25 ps | 16.1 ps | 10.0 ps | 23.7 ps | schematic, DTC extracted |
| Model against transistors, step response (model_agreement) | at most 20% | 3.9% | 5.3% | 5.0% | schematic, DTC extracted, and model |
| Power of the whole loop in lock (power) | at most 50 mW | 18.8 mW |  |  | schematic, DTC extracted |
| Settling run, hold wander (lock_settle) | at most 25 ps | 13.7 ps | 13.4 ps | 24.2 ps | behavioural oscillator and divider, DTC extracted, schematic elsewhere |
| Settling run, start error (lock_settle_start) | at least 100 ps | 521.7 ps | 524.3 ps | 551.5 ps | behavioural oscillator and divider, DTC extracted, schematic elsewhere |
| In-lock run, cycles judged (lock_inlock_cycles) | at least 10 | 10 | 10 | 10 | schematic, DTC extracted |
| In-lock run, count errors (lock_inlock_count) | 0 | 0 | 0 | 0 | schematic, DTC extracted |
| In-lock run, corrections of the wrong sign (lock_inlock_sign) | 0 | 0 | 0 | 0 | schematic, DTC extracted |
| Loop bandwidth over the band and lock range, low (bandwidth_low) | at least 1.3 MHz | 1.53 MHz | 1.54 MHz | 1.39 MHz | model |
| Loop bandwidth over the band and lock range, high (bandwidth_high) | at most 2.7 MHz | 2.24 MHz | 2.24 MHz | 2.13 MHz | model |
| Phase margin over the band and lock range (phase_margin) | at least 55 deg | 62.2 deg | 59.9 deg | 65.3 deg | model |
| Rms jitter, 10 kHz to 50 MHz, worst channel, estimate (jitter) | at most 2.0 ps | 0.43 ps | 0.54 ps | 0.32 ps | model, estimate |
| Fractional spur after calibration (frac_spur) | at most -35 dBc | -43.5 dBc | -42.2 dBc | -42.6 dBc | model, DTC table extracted |
| Lock time from reset, stretch (lock_time) | at most 40 us | 35.7 us | 38.4 us | 37.2 us | model, DTC table extracted |
| PFD pulses under the verify presets (verify_pump_idle) | 0 | 0 | 0 | 0 | schematic |
| Reference spur, 8 mismatch samples (ref_spur) | at most -45 dBc |  | -73.4 dBc |  | schematic (signoff sim, commit a893228) |
| Static phase error, 8 samples, stretch (static_phase_error) | at most 20 ps | 30.8 ps |  |  | schematic (signoff sim, commit a893228) |
| Logic bench, failed cases (logic_bench) | 0 | 0 |  |  | RTL |
| Logic reset test, unknown outputs (logic_reset) | 0 | 0 |  |  | RTL |

The bandwidth and margin rows judge nine points a corner: each channel's
lock point (2.90, 2.97 and 3.04 GHz) and both ends of the permitted lock
range (vdd/2 plus and minus 0.45 V) on its bank code, with the pump code
that the sequencer takes from the local slope at the target. They also
judge every channel from 2.90 to 3.04 GHz at 1 MHz through the packaged
model, each verify count at its floor or one more (the window's phase). The
verify counts are read at the vtune of a transistor run of the verify
presets with the pump as `synth` wires it: `pump_on` low holds the PFD
cleared, so the pump steers into its dump node while vtune is preset
(row verify_pump_idle, planted fault pump_on_unwired). The
fractional spur is the worst over the model bench's spur words on the
2.97 GHz band curve with the gain trained once and over eight channels
within 2.6 MHz of an integer run from the reset registers
(`doc/datasheet.rst` section 4); `make spur-sweep` runs 171 channels that
way. The one row missed in this run is the stretch row static_phase_error,
listed in `signoff/pending`. The OpenROAD flow rows (flow_routed,
flow_setup, flow_hold) are not built yet.

The whole-loop run starts at 2.95 GHz (Nint 29, fraction 0.5) on the bank
code and pump code of its own settled oscillator fit, with `gamrel_logic`
itself loaded into its lock registers through d_cosim, vtune preset to the
fitted lock voltage, the tank on its settled orbit, the divider's latches
and the detector's flops set by `.ic`, and the divider edge 500 ps late; it
runs for 1.0 us with no device bypass. With the DTC extracted the loop
settles within 3.9, 1.5 and 6.1 mV of the fitted lock voltage at tt, ss and
ff. The in-lock run takes 2.912 GHz (Nint 29, fraction 0.12), whose ten
cycles hold two accumulator wraps that step the DTC's tap up by four taps or
more, at every corner. The lock transient and the phase noise below come
from `make loop` and `make run` on commit 6cf3a74 (design runs at tt, schematic blocks with
the DTC extracted, the model's response drawn over the transistors; phase
noise from the model, an estimate). lock_ss.png and lock_ff.png in
`doc/plots` are the other corners in the CI of cad25dd, with the DTC's
schematic of that time.

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

CPU minutes of the benches in the same run (tt, ss, ff): loop 39.9, 32.9
and 40.8 (of which the 1.0 us main run 34.7, 28.8 and 33.7), dtc 12.7, 12.0
and 14.8, settle 9.5, 10.0 and 12.1, in-lock 7.6, 7.0 and 12.3, vco 6.2, 5.9
and 7.9, model 4.3, 4.2 and 5.0, pump 10.2 for sixteen samples, logic 1.9,
the five planted faults 0.9 and the transistor checks in `make test` about
4: about 262 in all, against about 207 in the CI of fe081e7, whose unchanged
dtc and vco benches took 13 to 35% less, and over the 160 that CI allows
(`ci_cpu_budget`), with the loop bench over 15 a corner
(`loop_bench_time`). Every bench prints its CPU by group
(`cpu_fits_minutes`, `cpu_main_minutes`, `cpu_operating_points_minutes` and
so on) beside `cpu_minutes`. The run took 57.9 minutes of wall time on 8
cores.

## Drawn block

The DTC is the one drawn block so far. `layout/dtc.py` draws it with gdstk
(`make build` writes `build/gds/dtc.gds` and, through `signoff extract`, its
capacitance-only extraction `build/extracted/dtc.spice`, which the design
runs use). Every bench of `signoff/gamrel.toml` that holds the DTC (dtc,
model, loop, settle, in-lock) simulates its capacitance-only extraction, so
every DTC figure in the results table comes from the extracted layout.
`signoff/dtc.toml` judges the block alone: zero DRC errors in Magic and
KLayout, an LVS match in netgen (321 devices, 13 ports) and the range row on
its extracted netlist. Its area is 4632 um² and its wiring 417.6 fF
(dtc.area_um2 and dtc.wiring_fF in the clean-clone CI of 5b77289).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Drawn DTC range (dtc_drawn_range) | at least 380 ps | 851.3 ps | 1065.1 ps | 691.9 ps | extracted layout (capacitance only) |

The tap code picks which of sixteen identical NAND2 and inverter cells the
reference edge enters, and the edge runs through every cell below the entry
to one output; no shared selector node sits on the path. The cells are one
drawing repeated at a 2.9 um pitch, with a cell without entry at each end,
and the fine units' gates are strapped on met1 at every second gate. The
chain's NAND2 rise, its inverter's fall and the fine driver are sized so
that a tap and a fine step track over process, supply and temperature: a
tap spans 29.65, 30.06 and 29.80 fine steps at tt, ss and ff and 29.8 to
30.5 at the four crossings, so the fine field holds every tap with more than
one step to spare and every boundary step lies between -2.5 and -0.9 ps
(design runs on the capacitance-only extraction, doc/design_notes.rst 6.2).
A resistive extraction, outside CI, lengthens the tap by 36% and the fine
step by 32% at tt, and at ff_hot and ss_cold the window no longer holds
there (`dtc_resistive_extraction` in `signoff/pending`, notes 6.3).

The code register loads on the falling edge of ref_d, because a tap that
steps up while the reference is high gives ref_d a second rising edge
through the entry chain (notes 6.1). `benches/dtc_edges.py` drives the
extraction through the largest upward tap steps with the code from kit
flops and counts one ref_d edge per reference edge at tt in `make test`, at
tt, ss and ff in `make dtc-edges` and at the crossings in `make crossings`.
The DTC's code-to-delay table at tt, from the dtc bench of the same CI, is
in `doc/plots/dtc_tt.png`.

![DTC layout](doc/plots/dtc_layout.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice with d_cosim, Icarus Verilog, Yosys and the SKY130 kit under
`$PDK_ROOT`, as the machine image provides them; Python packages from
`requirements.txt`).

| Command | What it does |
|---|---|
| `make run` | The model bench at typical (block benches at tt, then the loop model on the default channel, 2.95 GHz) with `doc/plots/phase_noise_tt.png`, then the packaged model's report on that channel with `doc/plots/channel_tt.png` (about 6 CPU minutes) |
| `make loop` | The whole synthesizer on transistors at typical, the DTC extracted, from a 500 ps phase step with `doc/plots/lock_tt.png` (about 45 CPU minutes) |
| `make test` | Builds the logic (Icarus, the d_cosim tops and a Yosys synthesis check of `gamrel_frac` and `gamrel_logic`) and the DTC's drawing and extraction, and runs the tests (pytest), among them six short transistor checks at tt: the vtune preset levels within 0.2 us, the varactor's mean vtune current under full swing at most 0.5 uA, the DTC's edge count through its largest upward tap steps, the early-start run on the extracted DTC (fraction 0.3 with two upward tap steps of four taps, the divider 1 ns early and at the two leads where a code moved on its falling edge would meet either reference edge inside the converter; no extra or missing reference edge and no code change while the reference is high), the oscillator bank's binary weights and the loop filter's zero, poles and integrating capacitance against their sizing |
| `make logic` | The logic bench: cocotb cases of `gamrel_logic` closed around the plant model, and the Icarus reset test |

Longer design runs are make targets whose results are recorded in
`doc/design_notes.rst`: `make crossings` (each block's shortest bench at four
crossings of process, supply, temperature and passives), `make dr3` (DTC code
sign in open loop), `make loop-dev` (behavioural loop), `make divider` and
`make div-margin` (divider at the corners and crossings), `make div-sweep`
(divider counts with the tank's drive at 1.71 to 1.89 V, -40 to 105 °C and
2.40 to 3.60 GHz on typical, slow and fast transistors), `make vco-plot` and
`make tables` (gm/ID and inverter delay tables), `make dtc-edges` and `make
dtc-edges-divider` (the DTC's edge count at tt, ss and ff with the code on
ref_d's or on the divider's falling edge), `make timing` (a quick synthesis
of `gamrel_logic` onto the slow Liberty with OpenSTA, worst path of each
clock), `make lock-grid` (lock time over reset words and sampler offsets,
from a model bench record) and `make spur-sweep` (the fractional spur of
171 channels calibrated from reset, from a model bench record). `make crossings` runs the DTC's edge count and
its tap ratio on the extraction as well, and the divider with the tank's
drive at its ratio held at 29 and 31 there and at fast and typical
transistors at 1.89 V and 105 °C, where any count error fails the run.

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

## Loop model

The Python model of the loop (`model/`) installs on its own and runs without
a circuit simulator. Given a corner's parameter record from the model bench
and a channel from 2.90 to 3.04 GHz, it gives the phase-step response, the
bandwidth and phase margin, the jitter estimate, the fractional spurs and the
lock time; a channel outside that range is refused with an error naming the
range. The tt record (`tests/cases/model_params_tt.json`, generated by `make
model-params`) serves as the example:

    pip install ./model
    python -m gamrel_model tests/cases/model_params_tt.json --channel 2.95e9
    python model/examples/channel_report.py tests/cases/model_params_tt.json --channel 2.95e9

From Python, `gamrel_model.report(path, channel_hz)` returns the same
figures. At tt and 2.95 GHz the model gives a 2.089 MHz bandwidth, 64.39° of
phase margin, a 0.387 ps rms jitter estimate, a worst fractional spur of
-39.26 dBc and a 35.50 us lock time (model bench record of commit 7f6f90c,
schematic blocks with the extracted DTC table; jitter and spurs are
estimates). `model/README.md` describes the interface and how channels
between the measured lock points are served.

## Datasheet

The datasheet, `doc/datasheet.rst`, gives the pins, registers, operating
conditions, the results with each figure's source and run, the start-up
sequence and its timing, calibration, the plots, area and the unmet figures.
Its area table and its list of unmet figures are generated by `make
datasheet` from `circuits/*.spice` and `signoff/pending`, and `make area`
prints the device area of every block (an estimate from device areas, apart
from the drawn DTC).

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, the levels vco, divider and synth, and the settling bench's behavioural oscillator and divider in `circuits/behavioural/` |
| `layout/` | The DTC's layout script (`dtc.py`, gdstk) |
| `rtl/` | Synthesisable SystemVerilog under the top `gamrel_logic` (registers, sequencer, counters, divider domain, accumulator and LMS), and the d_cosim wrapper and bench models in `rtl/sim/` |
| `model/` | The Python loop model (`gamrel_model`, numpy and numba), installable with `pip install ./model` |
| `benches/` | Signoff command benches (`vco.py`, `dtc.py`, `loop.py`, `settle.py`, `inlock.py`, `model.py`, `pump.py`, `logic.py`), transistor checks that `make test` runs at tt (`preset.py`, `varactor.py`, `dtc_edges.py`, `early_start.py`, `bank.py`, `filter.py`), the early-start run and the last two also catching the planted code-timing, bank and filter faults, design benches (`bias_start.py`, `bias.py`, `divider.py`, `vco_bias_step.py`), sizing sweeps and crossings in `benches/sweeps/`, the behavioural loop in `benches/dev/` |
| `gamrel/` | Measurement code, deck helpers, d_cosim helpers, the block fits, the benches' CPU report and the quick synthesis timing's report reader (Python) |
| `flow/` | The quick synthesis timing run of `make timing` (Yosys and OpenSTA scripts and the SDC) |
| `signoff/` | The sign-off configurations (`gamrel.toml`, and `dtc.toml` for the drawn DTC), the locked limits and the pending list |
| `doc/` | Design notes, review findings, gm/ID and delay tables, plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
