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
              [gamrel_frac: accumulator and DTC code path, SystemVerilog]
 [bias_gen] feeds cp, div_cml23, vco_bias and the vtune preset level
```

## Results

The table below gives the figures of the first cut. Every figure comes from
the schematic (kit models with junction areas and estimated wire loads, no
layout), and none from the model, which is not built yet. The CI column is
what `signoff run signoff/gamrel.toml` measures at every landing. Rows not yet
met or not yet built stand in `signoff/pending`.

| Row | Limit | Figure at tt | Run that made it | Status |
|---|---|---|---|---|
| Lock on transistors, hold wander (lock_typical) | at most 25 ps | 25.6 ps in CI; 10.1 ps in a design run | `signoff run`, loop bench at tt; `benches/loop.py --corner tt`, schematic | not met in CI, pending |
| Lock on transistors, start error (lock_typical_start) | at least 100 ps | 137.3 ps in CI; 115.2 ps in the design run | same runs | met |
| Power of the whole loop in lock (power) | at most 50 mW | 17.3 mW in CI; 17.4 mW in the design run | same runs | met |
| Coverage, low end (vco_low) | at most 2.90 GHz | 2.721 GHz (ss 2.603, ff 2.845) | `signoff run`, vco bench at each corner, schematic | met |
| Coverage, high end (vco_high) | at least 3.04 GHz | 3.430 GHz (ss 3.300, ff 3.558) | same runs | met |
| Overlap of adjacent bank codes (vco_overlap) | at least 10 MHz | 42.4 MHz (ss 32.0, ff 52.6) | same runs | met |
| DTC range (dtc_range) | at least 380 ps | 912.7 ps (ss 1166.4, ff 735.1) | `signoff run`, dtc bench at each corner, schematic | met |
| DTC step (dtc_step) | at most 3 ps | 2.11 ps (ss 2.70, ff 1.79) | same runs | met |
| Whole loop at ss and ff (lock_corners) | at most 25 ps | not closed | loop bench at ss and ff in CI | pending |
| All other rows (model, pump, logic, flow, settle and in-lock runs) | | not built | | pending |

The CI figures come from `signoff run signoff/gamrel.toml` on a clean clone
of commit 4e3540a (sources as in this commit), the design-run figures from
`python3 benches/loop.py --corner tt` on the same sources. The loop run starts
at 2.95 GHz (Nint 29, fraction 0.5) on bank code 19 with vtune preset to the
fitted lock voltage (0.897 V in the design run, 0.914 V in CI) and the divider
edge 300 ps late. It settles within about 0.5 us (`doc/plots/lock_tt.png`,
from the design run) and took 34 CPU minutes in the design run and 42 in CI.
The hold wander of the CI run, 25.6 ps, misses the 25 ps limit. Part of the
wander is numerical, from the device bypass that keeps the run near its time
limit. The static phase offset in lock is 150 to 185 ps (divider late), set by
the pump's untrimmed mismatch and by a DC current that the varactor model
passes under full swing, so the start error reads less than the 300 ps step.

![Lock transient at tt](doc/plots/lock_tt.png)


## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice with d_cosim, Icarus Verilog, Yosys and the SKY130 kit under
`$PDK_ROOT`, as the machine image provides them; Python packages from
`requirements.txt`).

| Command | What it does |
|---|---|
| `make run` | The whole synthesizer on transistors at typical on the default channel (2.95 GHz), from a 300 ps phase step, about 40 CPU minutes; it prints the loop figures and draws `doc/plots/lock_tt.png` |
| `make test` | Builds the logic (Icarus and a Yosys synthesis check) and runs the tests (pytest) |

Longer design runs are make targets whose results are recorded in
`doc/design_notes.rst`: `make dr3` (DTC code sign in open loop),
`make loop-dev` (behavioural loop), `make divider` and `make div-margin`
(divider at the corners and crossings), `make vco-plot` and `make tables`
(gm/ID and inverter delay tables).

The project's sign-off uses the `signoff` command, which must be installed on
the machine. `signoff run signoff/gamrel.toml` runs the benches at the
typical, slow and fast corners and holds each figure to the specification's
limits, copied unchanged in `signoff/gamrel.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
item that failed stands in `signoff/pending`, the project's single list of
rows, cells and faults not yet built or met. CI (`.ci/run`) installs what it
uses, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the levels vco, divider and synth |
| `rtl/` | Synthesisable SystemVerilog, and the d_cosim wrapper and bench models in `rtl/sim/` |
| `benches/` | Signoff command benches (`vco.py`, `dtc.py`, `loop.py`), design benches, sizing sweeps in `benches/sweeps/`, the behavioural loop in `benches/dev/` |
| `gamrel/` | Measurement code, deck helpers, d_cosim helpers and the block fits (Python) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, review findings, gm/ID and delay tables, plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
