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

**Bias DAC units off their ratio.** The kit picks a model bin from a device's
whole width, so DAC units drawn as one wider or many-fingered device missed
their ratio by up to 30% (w=4 nf=4 gave 0.98 uA a finger against 1.42 uA, and
code 4 read below code 3), and the gate DAC stopped at 1.18 V. Every DAC
current in ``vco_bias`` is now a whole number of identical 1 um by 2 um
fingers, and the gate DAC reads 0.4958 to 1.1914 V in even steps of 46.4 mV
(``benches/vco_bias_step.py --corner tt``, 50 uA through the oscillator
bench's PMOS mirror, which reads 0.8% low).

**Bias nodes slow under swing.** The gate and body DAC outputs were resistor
nodes with hold capacitors, and under full swing they settled over hundreds of
nanoseconds. Both are now buffered (``benches/vco_bias_step.py``). The gate
buffer holds its feedback node at 0.35 V so that one PMOS pair serves every
code, and a feed-forward capacitor across the feedback resistor first made
every code step settle with 11 ns instead of 3 ns, until it was cut to 76 fF.
At tt every single-code step settles within 24 to 41 ns and the frequency
within 0.5 MHz in 50 ns. At ss the body step takes 68 ns (``vco_bias_buffer``
in ``signoff/pending``), at ff 27.5 ns.

**Well current under swing.** With a stiff source the p-well current under
full swing moved by several microamperes over a few millivolts of vbody, with
slopes up to about 1 mS that act as a negative conductance, and its sign
changed between 3 and 6 ps steps. A body buffer with 0.5 to 0.8 pF on its
output fell into a relaxation cycle of 50 to 80 ns at ss. The output stage
now sinks and sources (NMOS sink against a 48 uA pull-up) into 2 pF.

**Slower kick.** The gate buffer slews at about 40 mV/ns and the body sink at
about 5 mV/ns, so the start-up to 90% amplitude grew from 9.6 to 15.7 ns and
the body takes about 60 ns from code 0 to 7. The old DAC never reached its
kick values within the kick.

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

1.4 Digital-to-time converter
-----------------------------

**MIM units pushed the slow tap too far.** MIM units on the DTC line
stretched the slow-corner tap to 93 to 105 ps, so the fine step exceeded 3 ps.
The line's bare stages already give 75 ps a tap at ss. The line now carries
device capacitance only, and each fine unit is the gate of an NMOS whose
source and drain are switched between vss and vdd. The fine step and the tap
then move together within 1.3% from ff to ss, where MIM units move 28% and
PMOS units 16% (``benches/sweeps/dtc_track.py``). This departs from the plan's
MIM-loaded taps but keeps its aim, since tap and fine step scale with the same
device type.

**Mixed fine units.** With mixed NMOS and PMOS fine units the step-to-tap
ratio ran from 0.89 at ff to 1.10 at ss, which gave boundary steps of +6.6
and -5.0 ps. NMOS-only units fixed this.

**Stale tristate nodes.** With stacked tristate inverters as tap multiplexer
inputs, the first edge after a code change came 1 ps early when the enable sat
next to the output, and 17 ps early when it sat at the rail, because the
floating inner nodes loaded the shared node according to their history. Each
input is now an inverter that always runs, followed by a transmission gate.

**Bench step error from the time step.** The dtc bench read a 3.37 ps step at
codes 399 to 400 at tt, where a run capped at 1 ps reads 1.93 ps. The default
charge tolerance of 10 fC is larger than the line's node charges, so the
truncation error never limited the time step. Every point sat at the 20 ps
cap, and each delay carried 4 to 6 ps of error that changed by up to 1.5 ps
from code to code. The bench now sets chgtol to 0.2 fC and raises the cap to
100 ps, so the step follows the edges. It drives the converter with a 0.4 ns
pulse in a 3.5 ns period, so that both edges cross the line in one busy
window. Each delay then lies within 0.3 ps of a 2 ps capped run, and adjacent
steps agree within 0.1 ps. A 0.3 ns pulse was rejected because its falling
edge moves the rising delay by up to 0.7 ps. Device bypass saved 22% but let
code errors grow to 0.37 ps, so the dtc bench runs without it.

**Bench time.** The 512-code transient took 805 to 941 CPU seconds a corner,
a fifth of its time points spent on code changes, quiet time and the line's
tail. Each code now runs from its own operating point in one ngspice session
and stops at the first time point after the output falls, with the same
edges, step cap, ``chgtol`` and ``trtol``, so every delay stays within 0.085 ps
(tt) and 0.072 ps (ff) of the long transient. Every 17th run goes on to 4 ns
for the energy of both edges, and a separate 17 ns run of code steps gives the
energy of a code change. Settings that save points move the delays by more:
``trtol=1.5`` saves 9% but moves them by up to 0.18 ps, ``chgtol`` of 0.4 fC
saves 11% but shifts them by -0.12 ps. The Newton count is set by
``reltol`` (3.3 iterations a point even with a 10 mV ``vntol``). At ff every
operating point needs gmin stepping, about 400 iterations a code. The bench
takes 0.73 to 0.81 of its old CPU time.

1.5 Pump, phase detector and bias
---------------------------------

**Pump servo left the dump node floating.** The amplifier first trimmed the
up current instead of driving the dump node, so the dump node held the charge
of unequal pulses and the net charge depended on the previous cycle. The
amplifier now drives the dump node directly as a unity-gain buffer.

**Dump buffer could not hold the dump node.** At 10 and 25 uA tails the
buffer could not supply the up and down difference, and the dump node sat 50
to 270 mV from the output. The tails are now 50 uA, the PMOS switches wider,
and 2 pF sits on both bias lines against drain kickback. The dump node still
misses by 0.15 V at an output of 0.3 V.

**PFD edges misaligned with the pump.** The PMOS switches loaded up and upb
six times more than the NMOS switches loaded dn and dnb, so dn turned on about
50 ps before up. Dummy gate loads on dn and dnb, new driver ratios and a
weaker complement pull-up brought the untrimmed static error from 313 ps to
57 to 110 ps at tt.

**Bandgap output followed the supply.** The amplifier output sat on the
mirror gates, which follow vdd, and its systematic offset moved Icp x R1 by
7% between 1.71 and 1.89 V. The amplifier now drives an NMOS into a PMOS
master diode, so its output rests at a fixed NMOS threshold, and the spread
fell to 0.4%.

**Bandgap amplifier headroom at slow and cold.** VBE is 0.83 V at -40 C, so a
PMOS pair and its tail do not fit under 1.71 V. The amplifier inputs are taken
at 0.6 VBE taps of the emitter resistor.

**Kit model bins that stop the run.** nfet_01v8 with 2 um fingers at l = 1
(Dsub negative at tt), w = 0.42 at l = 20 (Pclm at ss) and 2 or 3 um fingers at
l = 0.15 (u0 at tt and ff) fail the model's parameter checks. Other finger
widths are used.

**Preset switch range.** The filter's preset switches are NMOS pass gates, so
vtune stalls at 1.16 V at tt when vdd - 0.3 V is asked. A full transmission
gate needs a vdd port on the filter. This is not fixed and stands in
``signoff/pending`` as ``loop_filter_preset``.

1.6 Fractional logic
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

The loop was closed first on behavioural blocks (``benches/dev``), then on
transistors. What broke on the way and how it was mended is given below.

**Behavioural loop.** The development loop (``benches/dev/loop_behavioural.py``,
ideal blocks around the RTL through d_cosim) locked at 2.95 GHz from a 300 ps
start, undershot to -37 ps and held a wander of 0.06 ps. The oscillator model
is XSPICE ``d_osc`` rather than a B-source integrator, because only its edges
reach the divider at their exact times.

**Whole loop too slow.** The first transistor loop (972 MOSFETs, 6.5 ps steps)
ran at about 16 ms a time point, so 2.0 us would have taken 80 minutes. The
static register bits now come from one kit buffer a level instead of one a bit
(132 transistors fewer), and the first cut ran with device bypass
(``bypass=1``) and ``reltol=2e-3``. Bypass is gone from every deck since (next
note). Without it the loop costs about 3.6 Newton iterations a time point,
each about 2.2 to 4 ms of device evaluation on one thread (``rusage`` of 30 ns
runs at tt, more when the machine is loaded), and the oscillator alone needs
3.4 iterations a point, so the count is set by the tank's swing and not by the
logic. KLU cut the factor and solve time by half (a tenth of the run).
``vntol=1e-4`` and ``abstol=1e-9`` cut the iterations at a 12 ps step by a
quarter and moved the oscillator's frequency by less than 0.3 MHz. A larger
step cap buys little: XSPICE forces ``trtol`` to 1, and the truncation error
then holds the loop near 8.4 ps whatever the cap. ``chgtol=1e-13`` let the loop
run at a 12 ps cap, but every such run stopped with ``timestep too small`` in
the core's p-well diode between 126 and 137 ns, with every node quiet up to
that point, so it was dropped. The loop runs at an 8 ps cap, 42 steps a cycle.

**Device bypass.** Bypass skips BSIM4 evaluations and loses charge. With it
the gate bias node wandered by 6 mV and the frequency by 0.5 MHz in a 2.5 us
run of the oscillator with its bias, and the whole loop's hold wander went
from 10 to 38 ps when ``reltol`` moved from 2e-3 to 3e-3. The first cut kept
bypass for speed and read 25.6 ps in CI. No deck uses it now. This build of
ngspice has bypass off by default (30 ns loop runs with and without
``bypass=0`` gave the same iterations and time points).

**Varactor current under swing (measurement error).** The first cut recorded
12 to 24 uA of DC current from the tank into vtune under full swing. That
sweep ramped vtune while it averaged the current, so it measured C dV/dt and
not a leakage. Held at a fixed vtune without bypass the varactor passes
0.04 to 0.26 uA. The pending row on it was withdrawn.

**vtune dip at the start.** In every loop run vtune falls from its preset
lock voltage to about 0.1 V within the first 10 ns, before the first
reference edge, and the phase error then grows from the 500 ps step to about
680 ps before the loop pulls it in. The first cut took this for the bias
settling (a phase excursion of about 1.5 ns). It is not the detector: with
both detector flops cleared by ``.ic`` at the start (now part of the loop
deck) the dip is the same. The oscillator grows from its 0.05 V kick, and the
varactor, whose channels sit on vtune, draws its inversion charge from C2 and
C3 as the swing grows. It is not mended (``loop_start_frequency`` in
``signoff/pending``).

**Oscillator fit off in place.** A fit 2 to 8 ns after a kick read up to 14 MHz
off the settled oscillator, because the core and its bias settle over some
tens to hundreds of nanoseconds, and the lock voltage then missed by up to
0.2 V. The fit (``gamrel/vco_fit.py``) now scans five bank codes at vdd/2
in one ngspice process and then holds the chosen code for 100 ns at the
estimated lock voltage with the loop's own bias chain (``bias_gen``,
``vco_bias``), its LO buffer and its loop filter, before it reads the
frequency at that voltage and 0.15 V either side. It fails if the frequency
still moves by more than 0.3 MHz over 5 ns at the end of the first hold. The
settled gate and body levels start the loop deck by ``.ic``.

**Divider operating point at ff.** With the divider in the fit fixture the
operating point at ff took over 200 000 iterations (five minutes a code), and
at ss source stepping warned of a singular matrix at the CML clock bias before
the transient operating point succeeded. The fit now carries the divider's
input as the estimated 25 fF a side of the oscillator bench, and its
operating point takes about 10 000 iterations at ff. A source-stepping warning
no longer voids a run; a failed operating point still does.

**Capital letters in a work path.** ngspice lower-cases the deck, the quoted
path in ``sim_args`` too, so a work folder with a capital letter left Icarus
unable to open its vvp file. ngspice only warned (``mismatched XSPICE/co-simulator
input counts: 2/0``), the logic never ran, and the divider divided by 16. Such
a warning and ``Unable to open`` now void a run, and the logic block refuses a
path with capitals.

**Loop bench at ss and ff.** In the first cut's CI the loop bench stopped at
ss because the divider output crosses mid-rail at time zero from its operating
point, which the aiming run took as the first divider edge. The aiming run
now counts only edges after the logic leaves reset. At ff the 20 ns aiming run
stalled in its operating point, like the fit above.

**First divider edge after 10 ns.** With the logic running from reset the
divider first counts 29 and its output falls at 5 ns, so the first rising edge
comes near 15 ns. The timing run lasts 20 ns.

**Divider edge before reset release.** The first divider edge came 3.5 ns
after start with the 8 ps step, before the logic left reset at 3.1 ns, and the
aiming run refused it. Reset now releases at 1.1 ns and the aiming run only
takes divider edges after 1.5 ns.

**Tank started from its settled orbit.** The loop started with the tank kicked
by 0.05 V, so the oscillator grew from a small amplitude while its mean
varactor charge moved, and the fit carried a 25 fF estimate for the divider
input. The fit now records the settled tank state (outp, outn, the NMOS gates
behind their blocking capacitors, VG and body) at the last peak of the coil
current in the hold window nearest the lock voltage, and the loop starts
there with ``.ic``. At a voltage peak the operating point would have put the
whole swing across the coil's series resistance. With the loop's own divider
at ratio 29 also in the fit's settled run, the lock vtune error moved from
-18.1 to -2.1 mV at tt and from -42.4 to +2.0 mV at ss (design runs,
``python3 benches/loop.py --corner tt`` and ``ss``, schematic), and the hold
wander to 14.1 and 9.5 ps. vtune still falls to about 0 V before the first
reference edge, now traced to the divider output crossing mid-rail at its
operating point and setting the PFD's down flop (``loop_start_frequency``).

**Fit without the divider.** With the divider in the fit's fixture each
scanned code's operating point took about 2.5 CPU minutes at ff, and at ff the
settled run's oscillator did not start (0.05 V peak at 90 to 100 ns). The fit
carries the divider's input load alone again (25 fF a side), and the tank state
start stays. With that fixture the ff fit chose code 26 at 1.100 V and
55.7 MHz/V in 1.6 CPU minutes (design run). In CI on commit 5a68985 (signoff
run, schematic) the loop with this fit and the settled-tank start read lock
vtune errors of -18.2, -42.6 and +4.7 mV and hold wanders of 20.8, 27.0 and
22.0 ps at tt, ss and ff, the same as with the small kick, so the gain at tt and
ss came from the divider in the fit and not from the tank start. The divider's
load and its step cuts must reach the fit some other way (for example its
operating point from ``.ic`` on its latches) before lock_vtune_error can be met
at every corner.

**Preset stalled and slew-limited.** The NMOS-only preset switches stalled
short of vdd - 0.3 V, and the preset buffer's 50 uA tails slewed 40 pF at about
2.6 V/us. The filter now has full transmission gates on the C1 plate and on
vtune (ports preset_b and vdd), and the buffer tails run at 450 uA a half with
their own diode loads and 2 pF each, off the bandgap's gate line, which had
rung for 150 ns. Each preset level is five repeated legs (6 kOhm at the ends,
40 kOhm a side at mid), so the input pairs no longer kick it. Near the rails
the buffer still leaves an offset of +20 to +22 mV at 0.3 V and -32 to -46 mV
at vdd - 0.3 V (``benches/preset.py`` at tt, ss and ff, schematic), and it
settles within 0.096 to 0.174 us.

**Varactor current without bypass.** The short varactor test
(``benches/varactor.py``) drives the tank sides in antiphase at 2.95 GHz with
0.90 V a side through 24 Ohm of kit poly and holds vtune at vdd/2 and
vdd/2 plus or minus 0.45 V. The largest mean vtune current is 0.011, 0.009 and
0.013 uA at tt, ss and ff (schematic), against the 0.5 uA allowed.

**Pump bench at the offset of zero net charge.** The pump bench
(``benches/pump.py``) now takes the static error where the net pump charge is
zero, and the 100 MHz sideband from the pump current there through the exact
filter with C3 including the varactor's measured load (0.427 pF at ss, 0.434 pF
at tt) and the Kvco of the corner's own fit. Design runs (schematic, seed 1):
ss -59.5 dBc and 154.2 ps, tt -63.8 dBc and 120.8 ps. Current mismatch explains
only 13 to 55 ps of the static error; the rest is switch timing or charge,
not matched yet. Under mismatch the oscillator fit's fixture did not start at
any code, so the bench fits the oscillator on nominal models.

**DTC bench time after the operating points.** Each code costs about 470
accepted and 170 rejected time points at 3.1 Newton iterations. The operating
point is 4% of the iterations at tt and, through gmin stepping, about 15% of
the time at ff. A pulse train with the code stepped between edges was
rejected, because the converter remembers its last edge for about 1.5 ns (a
rising edge 0.8 ns after a falling one comes 0.2 to 2.2 ps early), so each
code would need 2 ns and every edge would run to the end of the line; such a
train took 19 to 25% more iterations at tt. Fixed or looser time steps save
10 to 18% but move the range by 0.1 to 0.5 ps at some corner. The delay runs
now drive the static code bits through 1 kOhm instead of nine kit buffers,
and the energy run keeps the buffers. Side-by-side design runs went from
12.66 to 10.56 CPU minutes at tt and from 17.01 to 14.61 at ff, with range
and step within 0.02 ps at all three corners. The two load flops (D low) take
either state at the operating point, so at some codes the output edge also
flips Q; its effect on the delay is not measured.

**DTC operating points at ff.** ``rshunt=1e12`` and ``gminsteps=0`` were tried
against the gmin stepping of every code's operating point at ff; 64 codes took
107 to 113 CPU seconds either way, so the bench is unchanged.

**Gain LMS in the logic bench.** In the cocotb case on a fractional channel
the gain LMS walked from 3616 to 3266 within 10 us against about 3611 in the
plant. The plant gave each reference edge the word of the cycle before, and
the divider domain fed the LMS the sampler bit one edge short of its latency
of 2, which at fraction 0.537 flips the sign of the correlation. The plant now
takes each word from the time it moves, and the LMS takes the registered bit
with a residue register that moves with the code. The gain then settles
within 1.2% of the plant's from 30% high and low (RTL in Icarus against the
plant model). Gain and tap ratio trade against each other: with a step of 2
the ratio settles at 226 against 240.8 while the effective gain is right.

**Calibration failure raised in a converged loop.** The quiet-window rule
flagged a sampler that stopped toggling, but in a converged loop the residual
error (about 1.3 ps) lies inside the 4 ps trim step, so the sampler stops
toggling for good reason. The rule is gone; a sampler that never toggles
still shows as a trim at its end.

**Stuck detector cleared by one vote.** The count of votes at a limit was
cleared by any vote off the limit, so occasional votes kept an LMS at its
limit from ever being reported. The count now rises at a limit and falls off
it.

**Leak on the C1 plate.** The drifting-loop case leaked charge from the C1
plate, whose clamp at 0 V handed it back, so the loop never drifted. The
plant's leak now comes from the pump node.

**Pump charge of the wrong sign in lock.** The in-lock run
(``python3 benches/inlock.py --corner tt``, ``ss`` and ``ff``, design runs,
schematic) starts the whole loop at the fitted lock voltage with the divider
30 ps late. Every divider cycle counted the modulus asked for, but all ten
comparisons drew net down charge at each corner, so the loop is driven toward
the phase error of zero net charge, 123, 172 and 107 ps with the divider late
at tt, ss and ff, and not toward zero. The two current pulses are equally wide
within 30 ps and their plateaus differ by under 4%. The down branch's current
peaks near 1.0 mA at turn-on at tt (1.35 mA at ff) against 0.66 mA (0.74 mA)
for the up branch, most likely from charge sharing at the n source node when
the down pair steers. Make-before-break steering of dn and dnb, or an equal
surge on the up side, is the fix to try. Mended by the pump handover repair
below.

**Charge creep in the ISF kicks.** With 40 fC kicks all of one sign every
2.2 ns, outp took 18 uA of net current, the bias and frequency crept at about
0.6 mrad/ns, and Gamma_dc read 0.056. The kicks now alternate in sign, and
each phase step is the jump between line fits on either side of its kick.
Gamma_dc reads 0.022 and Gamma_rms 0.348 at tt (schematic).

**Poly resistor bodies are noiseless in .noise.** The kit's xhigh_po body is
a voltage-dependent expression, which ngspice's .noise treats as noiseless.
The filter's vtune noise read 5.2e-18 V^2/Hz, only the heads of about
270 Ohm, against 2.6e-16 expected for 16 kOhm. ``gamrel/jitter.py`` adds 4kT/R
across each filter resistor through the transfer that an AC run of a flat
copy of the filter gives. bias_gen's resistors and the core's gate resistors
still lack their noise in the estimate.

**Divider slow to start in the edge run.** At ss the divider gave its first
output edge only near 13 ns when started from uic, and the run failed. The
clock bias now starts at 0.68 vdd with the operating point taken at zero
supply, and the input sine starts at its peak.

**Edge path counted every toggling node.** Counting every node that switched
between a block's input and output edges gave 54 DTC and 22 divider stages,
with stacked inner nodes slewing at 0.6 V/ns, and the divider read 2.8 ps.
The path is now traced back from the output through the input that crossed
last, following the gates and any conducting pass gate (24 DTC and 9 divider
stages at tt).

**Fractional spur near integer channels (model).** The model bench read
-8.9 dBc at tt on the word 300 kHz below channel 30. After each residue wrap
the dead zone frees the LMS for about 44 cycles. The gain regressor passed one
high-pass section, so a wrap read as a pulse of one sign while the loop's
error reverses after about 16 cycles, and the gain walked away from either
side. Between tap crossings the fine code follows the residue ramp, so the
ratio regressor repeated the gain's and drove p to 192. Words near 1/4, 1/3
and 1/5 behaved alike. The gain regressor now passes a second section that
reads zero on a ramp. p holds while the residue lies within 1/64 of one of
the last 8 residues and for 8 edges after a load, and votes only with the
fine code more than 4 steps from its mean. The bench then reads -40.2, -37.8
and -38.8 dBc at tt, ss and ff (signoff sim, model from schematic blocks,
lean DTC table). On words near an integer channel or a fraction of small
denominator the ratio keeps the value learned on a mid word and only the gain
adapts. The -31.9 dBc once read with the LMS held came from the gain: the
wrap must span one oscillator period, which differs by 3.4% between channels
29 and 30.

**Bank steps inside one oscillator transient.** Turning bank bit 4 off inside
a running transient (code 21 to 15) lifted the frequency to 3.18 GHz, and it
fell back to 3.015 GHz over about 15 ns. The model bench therefore runs each
code from its own operating point, interleaves centre readings between the
control points to remove the bias chain's drift (5.7 MHz over the first 60 ns
at tt), and corrects trap's 0.19% at the 8 ps step.

**Pump operating point under signoff's compatibility mode.** signoff runs
ngspice with ``ngbehavior=hsa``, under which every operating point of
bias_gen together with the pump went through gmin stepping and threw the
xhigh_po resistor expression out of range at tt. The model bench solves
bias_gen alone and feeds the pump through a mirror fixture at the current it
measured. Design runs through ``dev_corner`` do not set that mode, and pump
currents differ by about 1.5% between the two.

**Pump bench at a fifth of its CPU.** The pump bench now runs one transient
with a divider offset that changes each cycle, a two-code scan and one short
settled curve of the oscillator. It kicks the tank about its running common
mode, because a kick about 0.6 vdd jolted the NMOS gates through their
blocking capacitors and cost about 100 ns of settling. It takes 0.47 to 0.60
CPU minutes a sample. The oscillator's Kvco and varactor load come from the
corner's nominal models, because at ss mismatch sample 8 the core at the
register codes does not sustain its swing in the fixture.

**Settling run on a behavioural oscillator and divider.** The settling bench
(``benches/settle.py``) counts oscillator cycles as volts on a behavioural
integrator whose rate is the settled fit's frequency at vtune. The divider's
edge rises when the count passes an edge count that a d_cosim model raises by
16 + p after each edge, so the run never steps at the oscillator's cycle.
With the loop's crystal sine and a 100 ps step cap the squared reference edge
moved by 17 ps and ref_d by 80 ps against a 10 ps cap, because a sine gives no
breakpoints. The bench now takes a pulse with 100 ps edges through 50 Ohm into
the same kit cells, and its phase errors lie within 3 ps of a 10 ps cap. A
1 ns cap made ngspice step back behind Icarus ("time reversal"), and the
default dynamic gmin stepping printed an error from a kit resistor's body
expression, so the deck takes gmin steps in a fixed count. Started from a
pure phase step, 2 us runs held 4.7, 4.6 and 2.6 ps at tt, ss and ff (design
runs, behavioural oscillator and divider, transistors elsewhere, schematic),
in 8.7 to 12.6 CPU minutes. The ff run held 6.8 ps over 1.0 to 1.5 us, so
the bench now runs 1.5 us. With the PFD's down flop set at the start it
reproduced the transistor loop's vtune dip, and its phase errors stayed
within 44 ps of the loop's over the first 1 us.

**Down flop set before the first reference edge.** The .ic on the PFD
outputs qup and qdn was undone at once by each flop's own latches. At tt the
divider's operating point left the down flop's master holding a one, so its
output rose within 0.5 ns and the pump sank current until the first reference
edge, 15 ns later, pulling vtune from 0.96 V to 0.04 V and the C1 plate down
by 12 mV in 8 ns. The loop deck now sets both flops' latch nodes to their
cleared state, which holds for either clock level, and vtune stays within a
few millivolts of the lock voltage until the first edge (20 ns design run
at tt, schematic).

**Divider latches set by .ic.** The divider's CML latches balance with their
clock at rest, so each operating point took minutes at ff and left the output
at mid-rail at ss, where it then rose and set the down flop. The fit fixture
and the loop deck now set every latch of the divider: the CML latches at full
swing and each TSPC stage's output and dynamic nodes as just after the
divider's output has risen. Setting the TSPC outputs alone did not hold: the
dynamic nodes from the operating point flipped them at once, and the first
rising edge came at 1.4 ns (tt) and 2.9 ns (ss), before the reference could
be placed ahead of it. With the whole state set, the first rising edge comes at
6.1 ns (tt) and 7.0 ns (ss). The oscillator fit now carries the divider itself
(ratio 29) in its settled runs, and at ff it starts and takes its operating
point in seconds.

**Bank codes in one run.** Scanning the bank codes in turn in one transient,
to save the operating point of each code, read the same frequency for codes 0,
16 and 31 (ss and ff design runs): an off bit's plates sit at vdd, so a switch
turned on has no gate drive until its plates have discharged through 48 kOhm,
tens of nanoseconds. The scan keeps one operating point a code, now for three
codes instead of five.

**Pump operating point.** With bias_gen in the pump gain deck, the direct
operating point failed at some lock voltages and gmin stepping overflowed in a
kit resistor's body expression. A 1 TOhm shunt on each node lets the direct
solve through.

**Loop and fit at different trtol.** ngspice forces trtol to 1 in a deck
with XSPICE devices, while the fit decks keep 7, so the loop stepped at about
5.8 ps on average at ff against the fit's 8 ps and settled 15 mV from the
fitted lock voltage. The loop deck now sets xtrtol to 7, the step is 10 ps in
both, and the lock vtune error read -2.2, +1.5 and -6.8 mV at tt, ss and ff
(design runs, schematic).

**Slow start of the bias generator.** With the enable stepped through a kit
buffer, iref_cp of bias_gen reached 2% of its final value 6.6 us after enable
at tt and 7.2 us at ss (schematic, ``benches/bias_start.py``), while the
sequencer waits 1 us. While the core current times Ra is below one VBE, both
branches run on their Ra alone, va and vb agree within millivolts, and the
amplifier moves its 1 pF output with a fraction of a microamp. The sense
branch's 4 uA pull-down released the kick inside that region. The sense
branch now loads its mirror with a copy of Ra, so the kick holds until the
branch current times Ra passes the inverter threshold (0.82 to 0.88 V,
against 1.2 V at the working point), and the kick charges the amplifier's
compensation node instead of pulling pg, so the drive device stands at its
level when the kick lets go. Every output is within 2% 0.17 to 0.48 us after
enable at tt, ss, ff and the four crossings (design runs, schematic), with the
settled currents unchanged to five digits and 0.008 to 0.025 mW added.

**False operating point of the bias bench.** The bias bench's 83.9 uA and
12.5 mW at ss_cold came from its .nodeset, which led Newton to vb at 3.35 V
above a 1.71 V supply with the supply taking current in, a solution that the
kit's poly resistor model admits. Power-up transients at ss_cold settle at
43.59 uA, and the bias bench takes no nodeset now. A multi-start search of 36
operating points a corner found no second state inside the rails.

**Pump handover left its source nodes floating.** The down complement fell one
stage before the true output rose, and the down source node sagged 0.23 V
while neither switch conducted. That charge was taken back from out when the
pump turned on but from the dump node when it turned off, 54 fC a cycle, which
set most of the 97 to 138 ps of static error on nominal models and drove the
in-lock run toward 107 to 172 ps of phase error. Each steering pair now turns
its new switch on before the old one lets go, both pulses end on one gated
reset edge, and the dump buffer runs at 200 uA a half, so its smaller miss at
the range ends does not feed through the brief overlap. Design runs read 1 to
8 ps on nominal models, and the pump bench (signoff sim, ss, 8 samples) reads
29 to 68 ps with mismatch against the 20 ps stretch row, from current and
clock-to-Q mismatch; the spur reads -65.4 to -62.4 dBc. The pump draws about
0.3 mA more. Seven attempts are recorded with the pump bench's figures:
complement drive only (-10.8 / -27.2 ps at tt / ss), with a stronger up
inverter (+64.7 / +67.7), with a 1.5 um up inverter (4.0 / -7.3 / 8.7 ps, ss
samples up to 70.5), a common reset edge (11.2 / -2.3 / 14.4, ss samples up
to 38.0 but failing at the low range end), a delayed down complement (1.7 /
2.1 / 6.0), the dump buffer at 200 uA (3.6 / 0.8 / 7.9, ss samples up to
44.7, kept) and weak devices at 0.3 um length (ss samples up to 64.6,
dropped).

3. Runs recorded
================

The runs below were made outside CI and are recorded here. Every figure is
from the schematic (kit models, estimated wire loads, no layout).

3.1 Oscillator at three corners
-------------------------------

The oscillator bench was run once at each corner with
``python3 benches/vco.py --corner X``. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Coverage (GHz)
     - 2.722 to 3.433
     - 2.604 to 3.302
     - 2.846 to 3.560
   * - Smallest overlap of adjacent codes (MHz)
     - 42.7
     - 32.3
     - 52.7
   * - Kvco, all 32 codes (MHz/V)
     - 41.3 to 99.6
     - 29.3 to 92.0
     - 44.0 to 103.0
   * - Kvco, codes that reach 2.90 to 3.04 GHz (MHz/V)
     - 47.9 to 76.9
     - 44.2 to 78.7
     - 44.0 to 73.1
   * - Core current at register codes (mA)
     - 3.45
     - 3.39
     - 3.75
   * - Core current at kick codes (mA)
     - 4.92
     - 4.78
     - 6.10
   * - Start-up to 90% amplitude (ns)
     - 9.6
     - 14.4
     - 5.9
   * - Amplitude at kick and after the step back (V differential peak)
     - 1.82 and 1.80
     - 1.59 and 1.58
     - 2.01 and 1.99
   * - CPU time (s)
     - 233
     - 221
     - 231

At ss and ff the channel Kvco dips to about 44 MHz/V at one lock point, below
the 46 MHz/V that the bandwidth budget assumes. A 400 ns run of code 19 at
0.9 V (tt) showed the frequency settle from 2.9499 to 2.9442 GHz and the
differential amplitude from 1.695 to 1.734 V with a time constant of about
50 ns, with no sign of squegging.

3.2 DTC code sign (DR-3)
------------------------

``make dr3`` runs the accumulator and DTC code path through d_cosim in open
loop against a behavioural converter and oscillator at tt. At fractional parts
0.25 and 0.5 the PFD error is flat to 0.001 ps and 0.000 ps peak to peak
(one DTC step is 0.756 and 0.750 ps), with no code change while a reference
edge is inside the converter. With the planted sign error
(``tests/faults/dtc_code_sign.patch``) the same run is far from flat, which
``tests/test_rtl_dr3.py`` checks.

3.3 DTC at three corners
------------------------

The dtc bench was run once at each corner with
``python3 benches/dtc.py --corner X``. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Range (ps)
     - 912.8
     - 1167.7
     - 737.8
   * - Largest step (ps)
     - 2.25
     - 2.89
     - 1.76
   * - Mean fine step (ps)
     - 1.889
     - 2.423
     - 1.499
   * - Mean tap (ps)
     - 56.95
     - 72.81
     - 46.09
   * - Largest boundary step (ps)
     - 2.25
     - 2.89
     - 0.92
   * - Power at 100 MHz (uW)
     - 138.1
     - 127.9
     - 147.7
   * - CPU time (s)
     - 808
     - 805
     - 941

At ss the largest step is a tap boundary where the fine span overshoots the
tap, 0.11 ps inside the 3 ps limit (2.93 ps in a run capped at 2 ps). The
falling edge is not trimmed by the fine bank and steps by 15 to 44 ps at the
tap boundaries, which no row judges.

3.4 Whole loop without bypass
-----------------------------

The loop bench was run outside CI with ``python3 benches/loop.py --corner X``
on the sources of commit 1d4d725 (the body DAC's floor current then 0.3 uA),
with no device bypass, an 8 ps step cap, KLU, the settled oscillator fit and
the sine reference, 1.0 us from a 500 ps step. CPU minutes are for the whole
bench on one thread, with up to eight runs sharing the machine. The results
are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Bank code, fitted lock voltage (V)
     - 19, 0.9614
     - 13, 1.0072
   * - Kvco at the lock voltage (MHz/V)
     - 63.97
     - 64.03
   * - start_error_ps
     - 401.8
     - 387.4
   * - hold_wander_ps
     - 19.3
     - 23.6
   * - lock_vtune_error_mv
     - -17.8
     - -43.2
   * - power_mw
     - 16.5
     - 13.7
   * - CPU minutes
     - 26.5
     - 25.7

The run at ff was stopped in its 1.0 us transient. The same bench in CI
(``signoff run`` on a clean clone of commit eaeb79c, body DAC floor 0.15 uA)
read a hold wander of 20.4, 25.7 and 22.9 ps at tt, ss and ff, start errors of
413.8, 415.2 and 428.1 ps, lock vtune errors of -18.1, -42.4 and 5.1 mV,
16.5 mW at tt, and 23.7, 23.8 and 32.7 CPU minutes. In the same CI the vco
bench took 3.7 to 4.0 CPU minutes a corner and the dtc bench 12.5, 11.4 and
16.0, 131.5 CPU minutes in all, and the whole ``.ci/run`` took 34 minutes on
8 cores. A second CI run (commit 956b46c, a test run of 221 tests beside it)
gave the same figures in 33.1, 33.0 and 43.8 CPU minutes for the loop and
12.9, 11.5 and 17.8 for the dtc bench, 163 CPU minutes in all and 45 minutes
of wall time, so the time limits are now 140 minutes for the loop and 60 for
the dtc bench. The
static phase offset in lock is 98 ps at tt (divider late), against 150 to
185 ps with bypass. Runs with a 12 ps cap and ``chgtol=1e-13`` (all stopped
between 126 and 137 ns), with the pulse reference at an 8 ps cap (stopped at
71 ns at ss) and with a 12 ps cap and the fit read with the divider in its fixture
(hold wander 33.2 ps and a lock vtune error of -49.8 mV, the loop still
settling) are in section 2.

3.5 Whole loop at typical with bypass (first cut)
-------------------------------------------------

The loop bench was run outside CI with ``python3 benches/loop.py --corner tt``
under four numerical settings, each a whole run with its own fits. The results
are given below. CPU minutes are for the whole bench on one thread, with up to
eight runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Time step, tolerance
     - hold_wander_ps
     - start_error_ps
     - power_mw
     - CPU minutes
   * - 6.5 ps, reltol 2e-3, bypass
     - 12.9
     - 152.1
     - 17.2
     - 44.5
   * - 8 ps, reltol 3e-3, bypass
     - 38.3
     - 174.0
     - 17.5
     - 35.2
   * - 8 ps, reltol 2e-3, bypass (the bench's setting)
     - 10.1
     - 115.2
     - 17.4
     - 34.4
   * - 10 ps, reltol 1e-3, bypass
     - 8.5
     - 135.3
     - 16.7
     - 39.8

The same bench in CI (``signoff run`` on a clean clone of commit 4e3540a, with
the ss and ff loop runs beside it) read a fitted lock voltage of 0.914 V, a
hold wander of 25.6 ps, a start error of 137.3 ps and 17.3 mW in 41.7 CPU
minutes. The hold wander misses the 25 ps limit and stands in
``signoff/pending``. Between runs the fits move by a few millivolts and a
tenth of a fine step, and the numerical part of the wander moves with them.

The first run used the accumulator's earlier reset and 6.5 ps in the
oscillator fit as well. The plan estimated 20 minutes for 500 transistors. The
loop has about 840 (DTC 247, divider 192, PFD 88, logic buffers 78,
bias_gen 61, pump 53, sampler 48, oscillator and buffer 53), which with the
8 ps step leaves about 15% of the 40-minute bench limit in hand.

3.6 CI with the logic, preset and varactor benches
--------------------------------------------------

CI on a clean clone of commit 5a68985 (``.ci/run``, 8 cores, 31 minutes wall)
passed 357 tests and ended SIGNOFF OPEN with both planted faults caught. The
benches took these CPU minutes (tt, ss, ff): loop 20.5, 19.8 and 26.4, dtc
11.2, 10.1 and 14.5, vco 3.3, 3.4 and 3.6, and the logic bench 0.4, about 124
in all with the faults. The loop held 20.8, 27.0 and 22.0 ps (schematic), with
Kvco at lock 63.5, 71.5 and 55.6 MHz/V and 18.1 mW at tt. The preset and
varactor benches are in the configuration but no row reads them, so signoff
did not run them; their figures above come from design runs.

3.7 Crossings
-------------

``make crossings`` (``benches/sweeps/crossings.py``) runs each block's
shortest bench once, as signoff would, at four crossings of the corners:
slow transistors at 1.71 V and -40 °C with high passives (ss_cold), fast
transistors at 1.71 V and 105 °C with low passives (ff_hot), slow transistors
at 1.71 V and 105 °C with low passives (ss_passives_low) and fast transistors
at 1.89 V and -40 °C with high passives (ff_passives_high). The coil Q moves
with the passives (10 high, 12 low). The figures below are from the schematic.
The divider crossings were run earlier with ``make div-margin`` and are
repeated here at 3.04 GHz.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot
     - ss_passives_low
     - ff_passives_high
   * - vco: band (GHz)
     - 2.648 to 3.371
     - 2.830 to 3.508
     - 2.883 to 3.571
     - 2.580 to 3.275
   * - vco: smallest overlap (MHz)
     - 27.5
     - 44.4
     - 61.8
     - 31.0
   * - vco: start-up to 90% (ns)
     - 38.5
     - 14.6
     - 33.7
     - 2.8
   * - vco: smallest amplitude over the trim steps (V)
     - 1.59
     - 1.60
     - 1.46
     - 1.92
   * - varactor: mean vtune current (uA)
     - 0.017
     - 0.005
     - 0.007
     - 0.017
   * - preset: worst time to level (us)
     - fails, still moving
     - 0.102
     - 0.112
     - 0.155
   * - divider: count errors at 3.04 GHz
     - 0
     - 0
     - 0
     - 0
   * - DTC: fine step (ps)
     - 2.13
     - 1.70
     - 2.42
     - 1.50
   * - DTC: tap over fine step
     - 34.2
     - 32.7
     - 30.0
     - 30.7

Every band covers 2.90 to 3.04 GHz, and ss_passives_low has the least margin
at the low end (17 MHz). The oscillator keeps oscillating through the trim
steps at every crossing.

**Preset at slow and cold.** At ss_cold the preset's mid level is still
moving in the last fifth of the preset bench's window (vpreset 0.876 V at
300 ns, 0.855 V at 449 ns), so no time is read. The bias current is settled
there, so the creep is the preset buffer's. Not mended yet; listed as
``crossing_preset_ss_cold``.

**Tap longer than 32 fine steps.** At ss_cold and ff_hot a tap spans 34.2 and
32.7 fine steps, more than the 32 codes of the fine field, so each tap
boundary leaves a gap of 2.2 and 0.7 fine steps (about 4.7 and 1.2 ps) that
the tap-ratio LMS, limited to 32, cannot close. At ss_cold that breaks the
3 ps step. Not mended yet; listed as ``crossing_dtc_tap_ss_cold``.

The bias generator's slow start, first seen in these runs, is mended (section 2).

3.8 CI with the model, settle, in-lock and pump benches
-------------------------------------------------------

CI on a clean clone of commit 2540239 (``.ci/run``, 8 cores) passed 687 tests
and ended SIGNOFF OPEN with all three planted faults caught, in 54 minutes
wall (spec check 38 minutes, faults 12 minutes). The benches took these
CPU minutes (tt, ss, ff): loop 29.7, 26.7 and 31.4, dtc 11.5, 10.6 and 14.8,
settle 10.4, 10.1 and 11.7, in-lock 6.9, 4.5 and 8.3, vco 5.6, 5.4 and 7.0
(with the trim-stepped start-up run), model 3.5, 3.2 and 3.8, pump 8.2 for
sixteen samples and logic 0.8, about 214 in all, and the planted faults
34.4, about 248 against the 160 that CI allows (``ci_cpu_budget``).
Every figure matched the signoff sim runs made just before on the same files.
The loop held 23.4, 16.3 and 44.1 ps. At ff the undershoot after the step
decays with the filter zero (R1 C1 near 0.36 us at ff), which the model
follows within 6.4%, so the hold window of the 1.0 us run still sees the
tail; moving the zero or the step is the next attempt.

4.6 Preset with the larger C1
-----------------------------

With C1 at 60 pF the preset bench (``benches/preset.py``, schematic, design
runs) took 0.196, 0.258 and 0.143 us at tt, ss and ff, set in each case by the
low level from vdd. Near 0.3 V the n-input half of the buffer is cut off, and
at ss the p-input half slewed the plate with 360 to 750 uA and then settled
the last 0.1 V with a time constant of about 36 ns, which its pair's gm of
2.2 mS into the plate accounts for. The plate gate dropped under 0.1 V at the
full slew current and added about 8 ns, so neither slew nor loop settling
alone set the time, and the gate was left at its size. Both follow the tail
current of the half that is left.

Each tail now has 70 fingers at 10 uA (700 uA) at 0.3 V and vdd - 0.3 V, and
the input pairs and mirrors are widened by the same ratio. At vdd/2, where both
halves drive the plate, a source switch opened by the mid select takes 25
fingers out of each tail, so the buffer there draws about what it drew
before. The extra fingers' channel charge pulls the tail gate lines at the
select edge, so their diodes now run at 40 uA and restore the lines within a
few tens of nanoseconds. The buffer has no preset input, so the tails run
whether the preset is on or not.

The figures before and after the change are given in the following table
(worst of vtune and the plate, 5 mV band).

.. list-table::
   :header-rows: 1

   * - corner
     - time before (us)
     - time after (us)
     - error at 0.3 V (mV)
     - error at vdd - 0.3 V (mV)
   * - tt
     - 0.196
     - 0.141
     - +21.3
     - -38.5
   * - ss
     - 0.258
     - 0.185
     - +21.5
     - -32.3
   * - ff
     - 0.143
     - 0.103
     - +20.1
     - -45.4

The level errors moved by under 0.3 mV, and vdd/2 stays within 2 mV. At tt
bias_gen draws 1.09, 1.33 and 1.17 mA with the low, mid and high level
selected (0.80, 1.30 and 0.90 mA before), the same with the preset off. The
``preset_level_error`` row stays open on both counts.

Three designs were run. With all 70 fingers always on (and 10 uA diodes) the
times were 0.132, 0.176 and 0.093 us at tt, ss and ff, but bias_gen drew
1.82 mA at vdd/2 at tt. With the switched fingers on 10 uA diodes the gate
lines recovered only over some 100 ns after the select edge, and the low
level at ss took 0.203 us with 4 um of switch fingers and 0.198 us with four
times that width. A slew boost that costs no standing current needs the
preset itself inside bias_gen (a new port) or a class-AB output stage.

The model bench at ff (``benches/model.py --corner ff``, design run with the
branch's model package) found its operating points with the old buffer, the
always-on tails and the switched tails alike. Its code scan passes through
true gmin stepping five times in each, and its figures agree within 0.3 fs of
pump jitter (an estimate) and the fourth digit elsewhere. The three runs took
4.0, 4.5 and 4.8 CPU minutes.
