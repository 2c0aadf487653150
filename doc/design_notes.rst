.. ============================================================================
.. design_notes.rst            Design failures met, with cause and fix
.. ============================================================================

=====================
Gamrel design notes
=====================

1. Block design
===============

Each failure met while the blocks were designed is given below with its cause
and its fix.

1.1 Sizing tables
-----------------

**gm/ID lookup on the short PMOS.** pfet_01v8 at L 0.15 um has a second gm/ID
hump below threshold (20.8 at 0.11 V, 14.2 at 0.41 V and 15.3 at 0.61 V at tt),
so a lookup from the global peak returned a deep-subthreshold point. The
lookup now takes the last crossing of the target, searching down from full
gate drive. At ss the strong-inversion side never reaches gm/ID 15, so PMOS
mirrors are sized at gm/ID 12 or below.

**fT from the model's cgg.** The BSIM4 cgg output of the kit FETs is the
intrinsic capacitance only, so fT from it read high. The gm/ID tables add
cgso, cgdo and cgbo. At nfet_01v8 W 5 um, L 0.15 um, Vgs 0.842 V the table
gives 36.0 GHz against 38.4 GHz from an AC current-gain run (schematic, tt).

**Picosecond tests hidden by a default tolerance.** numpy's allclose has an
absolute tolerance of 1e-8, which let a sign-swapped phase error of 30 ps
pass. The measurement tests compare with a relative tolerance of 1 ppm and an
absolute floor of 1e-18.

1.2 Oscillator
--------------

**Bank bit lost to a false operating point.** Codes 8 to 15 repeated codes 0
to 7 (overlap -99 MHz at tt). With bit 3 off, the first Newton solve settled
with that bit's bottom plates at +4.5 V and -5.5 V and 0.2 A in its switch.
The 64 um switch is now drawn as 8 fingers, and the vco bench checks every
bottom plate at 0 V or vdd in the operating point and fails otherwise.

**Varactor curve centred too low.** With standard devices, gates on the tank
and channels on vtune, Kvco fell from 52 to 6 MHz/V across 0.3 to 1.5 V. The
gates can sit no higher than the tank common mode. Low-threshold PMOS in the
core now lift the common mode, and a native nfet_03v3_nvt section carries the
middle and top of the range.

**Large start condition stalled the time step.** A 0.3 V differential initial
condition set about 160 mA in the coil at t = 0 (timestep too small), and
0.15 V stalled at ff. The benches now start at 0.05 V and allow 1.6 ns of
growth.

**Ripple on vtune.** The varactor couples the tank's common-mode swing at 2f
onto vtune (50 mV through a bare resistor). The vco bench holds vtune with a
0.2 pF kit MIM standing for C3 and checks the mean vtune of each step.

**Model bins.** pfet_01v8_lvt has no bin below L = 0.35 um, and nfet_03v3_nvt
bins end at 100 um total width, so the native section is split into two
instances a side.

1.3 Divider
-----------

**End-of-cycle flip-flop held for two periods.** At first the end-of-cycle
flop sampled modin and not q1. In a cell that swallows, and in the last cell
(whose modin is tied high), q1 stays low for two input periods, so the cell
before swallowed twice (26 for 25, 42 for 31 in the logic model). It now
samples modin and not (q1 or q2) on the edge where q1 rises, and every ratio
from 16 to 31 divides right.

**p0 ignored at ff, 2.4 GHz.** The CML reference level was first the mean of
outp and outn. The common mode of q1 dips at each clock crossing, so the
level sat only 30 mV above a low input and the q2 master never resolved
(28 or 30 counted where 29 or 31 was asked). The level now comes from a
replica, 50 uA of iref through about 4.4 kOhm of the load resistor type.

**CML tails in triode at ss.** With the clock gates at the tank common mode
(vdd/2) the tail nodes sat at 0.12 to 0.30 V and the swing fell from 0.5 to
0.3 V. A 48 um tail starved the current at each clock crossing and the
prescaler stopped. The clock is now coupled through 300 fF MIMs and held at
0.68 vdd by high-ohm poly, and the tail node sits at 0.20 V or more at ss.

**Counts misread when out lands on an input edge.** At ss, 2.90 GHz the
divider delay is almost exactly two input periods, and counting input edges
between out edges gave paired +1 and -1 errors on a working divider. The
bench now traces each out edge back through the clocks to the input edge that
caused it, and counts between those.

**No operating point.** Gmin and source stepping fail on the latches and the
dynamic TSPC nodes. The divider bench ramps the supplies from zero in 1 ns
and runs with uic.

**Late modulus bit.** p3 is sampled only about eight input periods after the
input edge behind each out edge (1.94 ns at ss, 3.04 GHz), so it must stay
static. It is 1 for every ratio from 24 to 31, which covers 29 to 31.

1.4 Fractional logic
--------------------

**One Icarus simulation a process.** A second d_cosim instance in one ngspice
run stops with "This VVP simulation has already run". The logic and any bench
models share one Verilog top, compiled with iverilog -s.

**Reset edge at time zero.** Icarus misses a reset edge at time zero, because
d_cosim sets the inputs to 0 before the processes wait, so the outputs stayed
unknown. Benches hold rst_n high for 1 ns and then pull it low.

**Lost output changes.** d_cosim drops the first of two output changes that
it posts in one call (for example ref_d just before a div edge), and the
behavioural loop lost about 10% of its reference edges near lock. The bench
models print edge times for measurement, and only div and the pump word leave
Icarus, with their changes apart in time.

**Code change under the falling reference edge.** The DTC code must not move
while the falling reference edge is inside the converter either. With the
divider high for 16 oscillator periods the code moves 0.59 ns after that edge
has left. With 12 periods it moves inside it, and a test keeps that case.

**Start-up code off the steady pattern.** With the accumulator reset to zero,
the converter's reset code 0 stands for a residue of 1 while the accumulator
holds 0, so the first comparison after reset sat one oscillator period off the
steady code pattern and a 300 ps start became a 39 ps step after one cycle.
The accumulator now resets one LSB short of a carry, so the first word after
reset continues the reset code's phase.

2. Closing the loop
===================

The loop was closed first on behavioural blocks (``benches/dev``), then block
by block on transistors. What each swap broke and how it was mended is given
below.

3. Runs recorded
================

The runs below were made outside CI and are recorded here.
