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

The table below gives the figures of `signoff run signoff/gamrel.toml` in CI
on a clean clone of commit 5a68985. Every transistor figure comes from the
schematic (kit models with junction areas and estimated wire loads, no
layout). The logic figures come from RTL simulation in Icarus. No figure comes
from the model yet, because the model bench is not finished. Rows not yet met
or not yet built stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Lock on transistors, hold wander (lock_typical) | at most 25 ps | 20.8 ps | | | met |
| Lock on transistors, start error (lock_typical_start) | at least 100 ps | 414.2 ps | | | met |
| Power of the whole loop in lock (power) | at most 50 mW | 18.1 mW | | | met |
| Whole loop at every corner (lock_corners) | at most 25 ps | 20.8 ps | 27.0 ps | 22.0 ps | ss not met, pending |
| Coverage, low end (vco_low) | at most 2.90 GHz | 2.722 GHz | 2.605 GHz | 2.845 GHz | met |
| Coverage, high end (vco_high) | at least 3.04 GHz | 3.430 GHz | 3.301 GHz | 3.555 GHz | met |
| Overlap of adjacent bank codes (vco_overlap) | at least 10 MHz | 41.7 MHz | 31.8 MHz | 51.3 MHz | met |
| DTC range (dtc_range) | at least 380 ps | 912.7 ps | 1166.3 ps | 735.1 ps | met |
| DTC step (dtc_step) | at most 3 ps | 2.11 ps | 2.61 ps | 1.73 ps | met |
| Logic reset test, unknown outputs (logic_reset) | 0 | 0 | | | met |
| Logic bench, failed cases (logic_bench) | 0 | 1 (fractional_channel) | | | pending |
| Model, pump, settle, in-lock and flow rows | | not built | | | pending |

The loop run starts at 2.95 GHz (Nint 29, fraction 0.5) on the bank code of
its own settled oscillator fit (19 at tt) with vtune preset to the fitted lock
voltage (0.973 V at tt), the tank on its settled orbit and the divider edge
500 ps late, and runs for 1.0 us with no device bypass. The start is not yet a
pure phase step: vtune falls from the lock voltage before the first reference
edge, so the phase error first grows to about 680 ps before the loop pulls it
in. The hold-window mean of vtune lies -18.2, -42.6 and +4.7 mV from the
fitted lock voltage at tt, ss and ff, against the 15 mV that the model
comparison needs. The Kvco at the lock voltage read 63.5, 71.5 and 55.6 MHz/V.
In the same CI the benches took these CPU minutes: loop 20.5, 19.8 and 26.4,
dtc 11.2, 10.1 and 14.5, vco 3.3, 3.4 and 3.6, logic 0.4, so the loop is
still over the 15 minutes a corner that CI allows (`loop_bench_time`). The
plot below comes from `python3 benches/loop.py --corner tt` on commit 1d4d725
(hold wander 19.3 ps, schematic).

![Lock transient at tt](doc/plots/lock_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice with d_cosim, Icarus Verilog, Yosys and the SKY130 kit under
`$PDK_ROOT`, as the machine image provides them; Python packages from
`requirements.txt`).

| Command | What it does |
|---|---|
| `make run` | The loop model at typical on the default channel (2.95 GHz) from the block benches at tt, with `doc/plots/phase_noise_tt.png` (about 4 CPU minutes), then the whole synthesizer on transistors from a 500 ps phase step with `doc/plots/lock_tt.png` (about 25 CPU minutes) |
| `make test` | Builds the logic (Icarus, the d_cosim tops and a Yosys synthesis check of `gamrel_frac` and `gamrel_logic`) and runs the tests (pytest) |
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
limits, copied unchanged in `signoff/gamrel.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
item that failed stands in `signoff/pending`, the project's single list of
rows, cells and faults not yet built or met. CI (`.ci/run`) installs what it
uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the pending list. The logic bench runs cocotb 2.1
on Icarus, and the model uses numba, both from `requirements.txt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, the levels vco, divider and synth, and the settling bench's behavioural oscillator and divider in `circuits/behavioural/` |
| `rtl/` | Synthesisable SystemVerilog under the top `gamrel_logic` (registers, sequencer, counters, divider domain, accumulator and LMS), and the d_cosim wrapper and bench models in `rtl/sim/` |
| `model/` | The Python loop model (`gamrel_model`, numpy and numba), installable with `pip install ./model` |
| `benches/` | Signoff command benches (`vco.py`, `dtc.py`, `loop.py`, `settle.py`, `inlock.py`, `model.py`, `pump.py`, `logic.py`, `preset.py`, `varactor.py`), design benches (`bias_start.py`, `bias.py`, `divider.py`, `vco_bias_step.py`), sizing sweeps and crossings in `benches/sweeps/`, the behavioural loop in `benches/dev/` |
| `gamrel/` | Measurement code, deck helpers, d_cosim helpers and the block fits (Python) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, review findings, gm/ID and delay tables, plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
