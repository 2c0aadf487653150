# Gamrel

Gamrel is a fractional-N synthesizer IP for the local oscillator of a sub-6 GHz
5G transceiver, built on SKY130 at 1.8 V (plus or minus 5%) from -40 to 105 °C.
It takes a 100 MHz reference and delivers 2.90 to 3.04 GHz from a complementary
class-AB LC oscillator with adaptive overdrive. The fractional part is handled
by a first-order accumulator on the divider modulus, whose residue sets a
digital-to-time converter (DTC) on the reference path, so the phase detector
sees aligned edges on fractional channels.

## Block diagram

```
 ref 100 MHz --> [dtc] --refd--> [pfd] --up/dn--> [cp] --> [loop_filter] --vtune--> [vco] --outp/outn--> [lo_buffer] --> LO
                   ^      |        ^                ^                                  |  ^ bank, vg, vb
          dtc code |      +-> [bbpd]                | icp                              v  |
                   |         early  +--- div <-- [divider: div_cml23 -> cml2cmos -> 3 x div_tspc23] <-+
                   |                                          ^ p[3:0]
              [gamrel_frac: accumulator and DTC code path]  (SystemVerilog)
 [bias_gen] feeds cp, div_cml23, vco_bias and the vtune preset level
```

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT` installed):

| Command | What it does |
|---|---|
| `make run` | The whole synthesizer on transistors at typical on the default channel (2.95 GHz), with its lock plot in `doc/plots/lock_tt.png` |
| `make test` | Builds the logic and runs the tests (pytest) |

The project's sign-off uses the `signoff` command, which must be installed on
the machine. `signoff run signoff/gamrel.toml` runs every bench at the
typical, slow and fast corners and holds each figure to the specification's
limits. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`,
the project's single list of rows, cells and faults not yet built or met.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and the levels vco, divider and synth |
| `rtl/` | Synthesisable SystemVerilog, and the d_cosim wrapper in `rtl/sim/` |
| `benches/` | Signoff command benches, sizing sweeps, development decks |
| `gamrel/` | Measurement code, deck helpers and block fits (Python) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, review findings, tables and plots |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
