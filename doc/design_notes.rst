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

4. Calibration from reset
=========================

4.1 Logic reset and calibration
-------------------------------

The register reset values are held in one table,
``model/gamrel_model/registers.py``. ``gamrel/reset_table.py`` writes them
into ``rtl/gamrel_reset.svh`` as localparams (``make reset-table``), which the
register block, the sequencer, the LMS, the crossings of ``gamrel_logic`` and
the defaults of ``rtl/sim/gamrel_logic_cosim.sv`` include, and the benches,
the loop model and the logic bench's plant read the same table. The part now
resets to the values below. A test compares the committed header with the
generator's output, and an Icarus run reads every register back through the
port after reset and compares it with the table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Register
     - Reset
     - Source of the value
   * - VG, body
     - 2, 2
     - the codes every bench runs (0.59 V gate, 0.12 V body)
   * - VG kick, body kick
     - 10, 7
     - the vco bench's start-up run (0.97 V gate, 0.42 V body)
   * - DTC gain, tap ratio
     - 1457, 243
     - the built DTC at tt (9.3 and 6.3 fixed point)
   * - Pump code, trim, bank
     - 2, 16, 16
     - unchanged
   * - Channel
     - N 29, fraction 0.5
     - unchanged

**Reset codes that no bench ran (DR-20).** The register block reset VG to 8
and the kick codes to 15 and 7 while every bench ran VG 2. The codes now come
from the shared table, as above.

**Reset gain of a converter that was not built (DR-19).** The gain reset to
3616, right for a 0.75 ps fine step, against about 1457 for the built DTC at
tt. It now resets to 1457 and the ratio to 243. ``lock_time_us`` now runs from
the reset registers: the sequencer time from the reset codes, then the loop
from the released preset with the reset gain and ratio. Both LMS loops run
bit-exact with the RTL from the first edge of calibration at the earliest
(1108 comparisons after close: four lock windows and the shortest centring),
with the sampler centred on the mean phase error as the centring does.
Without that centring the model's gain stalled where its sawtooth sank under
the loop's static phase error (about -21.6 ps with the pump's -2.9% mismatch).

**Trim that never ended at a top code (DR-17).** The trim compared the codes
with 4- and 3-bit sums, so VG 15 or body 7 wrapped the limit to 0. The
comparison is now one bit wider, and each sequencer state that waits on a
comparison has a time-out, as in the table below. ``tests/faults/trim_compare_narrow.patch``
plants the narrow compare, and its time-out ends the trim with an oscillator
failure after 16 steps (Icarus).

.. list-table::
   :header-rows: 1
   :widths: 14 36 26 24

   * - State
     - Waits on
     - Time-out
     - Status bit
   * - trim
     - VG and body codes at their registers
     - 16 steps of 10 cycles
     - oscillator failure (2), then failed
   * - lock
     - four good 256-cycle counts
     - 2000 cycles, back to kick three times
     - lock failure (4)
   * - centre
     - a change of the sampler's mean sign or a trim end
     - 2000 cycles, on to calibrate
     - centre time-out (15)

Bias, kick and close run on their timers, and search and verify on count
windows that the counter always ends after 2^w cycles. The watchdog raises
oscillator failure (bit 2) from search to calibrate, and a stuck LMS raises
calibration failure (bit 3). The status word reads lock (bit 0), band failure
(1), oscillator failure (2), calibration failure (3), lock failure (4), trim
at its end (5), state (9 to 6), bank (14 to 10) and centre time-out (15).

**Ratio on hold counted as stuck (DR-18).** The stuck count added one for
every update while the ratio sat at 256, its reset value and upper limit, even
on hold. The count now lives in ``gamrel_lms`` and adds one only for an update
whose gain vote or moving ratio vote a clamp cut, and takes one off for any
other update, so a ratio on hold casts no vote. The model's LMS carries the
same count bit-exactly, and the Icarus vector tests compare it every cycle,
with a gain pinned at its ceiling reaching 4096 and a ratio held at 256 on the
reset channel never counted.

**Second LMS load lost across the crossing.** With the gain reset no longer
equal to the gain that the d_cosim loader writes, the loader's gain write was
lost: two loads in one transfer toggled the load flag back, and the ratio
write took the live gain still on its way back. The loads are now counted
with four bits, and a written value is kept for the next load until the live
value shows it.

**First register write lost in the logic bench.** The cocotb harness wrote
one cycle after reset, while the port's reset synchroniser still held the
registers, so the cases ran at the reset LMS step. The harness now waits
three cycles.

**Sampler offset against a static phase error.** On the model bench's tt
blocks the loop holds -21.7 ps of static phase error, so the centring of a
30 ps sampler offset ends near trim 19, not 23. The case now expects
16 + (30 ps + static error) / 4 ps within 1.5 codes.

**Pump code at 30 MHz/V.** The verify span there is 6.4 counts, read as 6 or
7 by the window's phase, which gives pump code 6 or 5. The trim now takes
eight steps from the reset kick codes, which moved the window's phase, and the
directed test accepts both codes.

The logic bench (``python3 benches/logic.py``, RTL in Icarus against the plant
on ``tests/cases/plant_params_tt.json``, commit 3bddd54's record) ran 18 cases
in 1.41 CPU minutes with 0 unknown outputs in the reset test. Sixteen pass.
``fractional_channel`` (LMS step 2) and ``lms_gain_low`` (30% low, step 1)
converge to within 1% of the converter's delay scale (effective gain 1421 and
1433 against 1434) but fail their check that the gain and ratio hold still for
250 cycles within 4000, because the built DTC's steps keep the sampler
toggling and the gain and ratio walk along the valley of constant delay
(1385 to 1469 and 231 to 246 over 6000 cycles at step 1). Both stay in as
listed misses. On the reset channel with 1 ps rms sampler noise the
calibration-failure bit stayed 0 over 8020 edges, with the stuck count at 0,
and with a 34-step tap on fraction 0.3712 the ratio sat at 256 and the count
ended at 0.

The model bench at tt (``python3 benches/model.py --corner tt``, commit
3bddd54, 3.7 CPU minutes, schematic blocks and model) prints lock_time_us
34.52 from the reset registers against 35.04 from the trained gain before. On
the same tt blocks a gain 22% below the right one (1141) takes 45.4 us and one
26% above (1832) takes 50.3 us (model), so at ss and ff, where the reset gain
is about 28% high and 20% low, lock from reset is expected near 45 to 50 us,
above the 40 us stretch row; not run at ss and ff here.

**Gain and ratio walking together on the built converter.** Both sign-sign
loops moved one register step a vote. A step of p changes the delay scale
g x p_true / p by 1/243, as much as about six steps of g, and along the line
of constant g / p the error left is only the fine code's share of the tap
error, which the built converter's uneven steps mask. p therefore walked on
votes that carried little of its own error, and g followed it at nearly
constant delay. p now moves once its net votes reach 16, and g runs through
four gears, in which it moves by 8, 4, 2 and 1 register steps a vote. A gear
ends after a window of 64 running edges whose net votes of g and of p both
stay under 16, and a window with more starts again in the same gear. A load
or a clear of the LMS starts gear 0. The windows count frozen edges too, so
that a word near an integer, which votes only in the edges after a wrap,
reaches gear 3 within a few windows and keeps one step a vote there. The
model's LMS carries the gear and both vote counts bit-exactly, and the Icarus
vector tests trace the gear every cycle, with four new cases: a gain 25% high
to the last gear, step 3, and the restart of gear 0 after a clear and after a
load.

The variants below were run on the logic bench and on the model bench's spur
words at tt (model). The first three read frac_spur with each spur word's LMS
on from its first comparison, as the model then ran them, and the last with
the start described in the next note. Only the last passes both.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Variant
     - Logic bench
     - frac_spur
   * - gears 0 to 7, the last four needing 2, 4, 8 and 16 net votes of g,
       each gear 64 updates long
     - 17 of 18 (lms_gain_high 3.2% high)
     - not run
   * - the same, leaving a gear only after a window of 64 updates with
       fewer than 16 net votes
     - 18 of 18
     - -22.8 dBc
   * - the same with windows of 64 running edges
     - not run
     - -13.2 dBc
   * - gears 0 to 3, p once in 16 net votes, windows of 64 running edges
     - 18 of 18
     - -41.1 dBc

**Spur words starting the LMS on unsettled filters.** The model ran each spur
word with the LMS on from the first comparison, while its regressor filters
still settled from zero. In gear 0 that start moved g from 1439 to 1095 on
the word 10 kHz below an integer, and the few votes after each wrap did not
bring it back (-13.2 dBc, third variant). In the part the filters run from
reset and the LMS starts only once the loop has pulled in, so the spur words
now run the LMS from comparison 256. The third variant read -26.2 dBc this
way, on the word 300 kHz above an integer, because with g needing 16 net
votes in its last gear the near-integer words lose most of each wrap's votes.

**Lock from reset held back by the calibration start.** With the gears alone
a gain 22% low (1141) locked in 44.0 us and one 26% high (1832) in 44.2 us,
since the LMS still started 1108 comparisons after close, after four lock
windows and the centring, and the sequencer takes 32.8 us to close the loop.
The sequencer now enables the LMS from the first good lock window, stops it
while the sampler is centred, and enables it again in calibration, where it
starts from gear 0. ``lock_time_us`` finds that window in a run without the
LMS, keeps the sampler at its own offset (taken as zero) until calibration,
centres it there, and clears the LMS over the 64 comparisons of the
centring. An LMS left on through the centring shifted where the centring
ended, and ``fractional_channel``'s gain and ratio then did not hold still
within 4000 cycles (logic bench), hence the pause.

The runs below are on commit f587d76. The logic bench
(``python3 benches/logic.py``, RTL in Icarus) ran 18 cases, all passing, in
1.43 CPU minutes, with 0 unknown outputs in the reset test. The gains and
ratios it reached are given below, against 1434 for the converter's delay
scale.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 16 18

   * - Case
     - Start gain
     - Gain, ratio
     - Effective gain
     - Held after
   * - fractional_channel (step 2)
     - 1457
     - 1449, 243
     - 1438
     - 1250 cycles
   * - lms_from_reset
     - 1457
     - 1439, 242
     - 1434
     - 750 cycles
   * - lms_gain_high
     - 1864
     - 1454, 243
     - 1443
     - 750 cycles
   * - lms_gain_low
     - 1004
     - 1449, 243
     - 1438
     - 2250 cycles

The model bench (``python3 benches/model.py --corner X --workdir
build/model``, schematic blocks and model) was run at each corner, tt on
commit f587d76 and ss and ff on commit 14a2f19, with the same LMS. The table
below gives its figures, and beside them the figures of the LMS before these
changes on the same records (lock time as the model then computed it). The
ss and ff converters need gains of about 1119 and 1817 against the reset
gain of 1457.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Corner
     - frac_spur, before
     - frac_spur
     - lock_time, before
     - lock_time
   * - tt
     - -40.9 dBc
     - -41.1 dBc
     - 34.5 us
     - 34.6 us
   * - ss
     - -37.9 dBc
     - -38.0 dBc
     - 48.9 us
     - 43.9 us
   * - ff
     - -39.9 dBc
     - -46.9 dBc
     - 45.1 us
     - 35.6 us

The runs took 3.9, 3.9 and 4.8 CPU minutes. On the tt record a gain of 1141
locks in 35.8 us and one of 1832 in 36.1 us (model), against 45.4 and 50.3 us
before.

**Lock at ss still over 40 us.** Before the centring the sampler sits at its
own offset, taken as zero, while the loop's static phase error is -25.5 ps at
ss. The LMS then stops at gain 1300 as the sawtooth's top reaches the sampler
and the sampler stops toggling, which leaves the error 25.2 ps from its mean,
just outside the 25 ps that counts as settled. The error settles only once
the sampler is centred and calibration moves g on to about 1110, 1111
comparisons after close, hence 43.9 us. At tt (-21.6 ps) and ff the stalled
sawtooth lies inside 25 ps. Centring the sampler right after the first good
lock window would remove this stall. The model with the sampler centred from
comparison 337 on (the first window and a centring of 64 comparisons) and the
LMS running from there locks in 36.4 us at ss, but that sequence was not
built here.

4.2 Loop sizing over the lock range
-----------------------------------

The loop gain is held over the whole lock range (vdd/2 plus and minus
0.45 V on each channel's bank code) by the pump code, and the filter zero is
placed for settling within the 1.0 us of the whole-loop run. The model bench
prints bandwidth_mhz and phase_margin_deg at each channel's lock point and at
both lock-range ends of its code, so the bandwidth and margin rows judge
nine points a corner.

**Bandwidth low at the lock-range ends.** The pump code followed the mean
slope of the verify span (0.3 V to vdd - 0.3 V), but the varactor's slope
is about 1.13 times that mean in the middle of the span and 0.7 to 0.9 times
it at the ends, so the model bench read 1.33 to 1.50 MHz at the range ends
against 1.96 to 2.22 MHz at the lock points. The sequencer now takes the
local slope as the mean slope times the varactor's shape at the eighth of the
span that holds the target (compared with the verify counts, like the verify
move), and keeps Icp x local slope x 1.2 V at 3.35 x 2^w counts, with each
threshold halfway between codes. The same rule is in
``gamrel_model.band.pump_code``, and ``tests/test_pump_code.py`` checks the
two bit for bit on random counts through ``tests/cases/gamrel_pump_code_tb.sv``.
The shape in each eighth is the mean of the local over mean slope of the nine
measured curves (three channels at tt, ss and ff, model bench design runs of
commit 9842c9a), given below in sixteenths.

.. list-table::
   :header-rows: 1

   * - Eighth of the span
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Local over mean slope, tt, ss, ff
     - 0.82, 0.72, 0.90
     - 0.99, 0.93, 1.03
     - 1.11, 1.06, 1.11
     - 1.13, 1.13, 1.13
     - 1.12, 1.13, 1.10
     - 1.04, 1.10, 1.02
     - 0.94, 1.01, 0.91
     - 0.80, 0.88, 0.79
   * - Shape used (sixteenths)
     - 13
     - 16
     - 17
     - 18
     - 18
     - 17
     - 15
     - 13

The 3.35 (429 / 128) centres the bandwidth near 2.1 MHz. What is left of the
spread comes from the pump code's steps (20 to 25%), the counts' resolution
(5.7 MHz, about 8% of the span) and the shape within an eighth.

**Slow tail after the phase step at ff.** With C1 at 40 pF the zero sat at
0.44 MHz (R1 C1 near 0.36 us at ff), and the undershoot after the 500 ps step
still moved through the hold window (44.1 ps at ff, schematic). The edge
model (``gamrel_model.step_response``) with the ff loop's figures gave 32 ps at
C1 35.5 pF and 592 uA, 22 ps with the pump at 740 uA, and 15 ps with C1 at
53 pF and 740 uA. C1 is now 60 pF (six 10 pF plates), which also raises the
margin at a given bandwidth by 1.5 to 3.4 degrees (exact network). The plate's preset gate kept its size: with it
widened by half the operating point of the model bench's code scan at ff went
through gmin stepping and failed in a kit resistor's body expression.

**Preset slower with 60 pF.** The preset buffer slews the larger C1, so the
preset bench (``benches/preset.py``, schematic) settles within 0.196, 0.258
and 0.143 us at tt, ss and ff against 0.174 us at ss with 40 pF. The
sequencer waits 0.24 us before each verify count, so at ss the low level is
still within a few millivolts when the count starts.

**Verify levels in the loop bench's fit.** The loop bench now runs the pump
code that the sequencer takes on its channel, from its own fit's frequencies
at 0.3 V and vdd - 0.3 V, read in two 15 ns windows after the fit's three
points. The first runs stopped on the fit's 10 mV check of vtune: after a
step of up to 1.2 V, R3 with C3 and the varactor (about 4 ns) left the
window's mean of vtune 31.6 mV above 0.3 V at ff and 63.5 mV below
vdd - 0.3 V at ss. Each reading is now accepted within 0.1 V and moved onto
its level along the mean slope of the two, which leaves about 1 MHz (0.2 of a
count) where the local slope is 0.8 of the mean. The two windows add 30 ns to
the fit's 150 ns run, about 0.3 CPU minutes of the loop bench.

The model bench (``python3 benches/model.py --corner X``, design runs, model
from schematic blocks) gave the figures below before the change (commit
9842c9a, C1 40 pF, pump code from the mean slope) and after it (tree of
commit d0f76ad, C1 60 pF, pump code from the local slope). Bandwidth and
margin are taken over the nine points a corner, lock points and lock-range
ends. The jitter is an estimate. The runs after the change took the jitter
estimate's pump at the code nearest its current (0.48, 0.62 and 0.44 ps at
tt, ss and ff). With the sequencer's code (commit d359529, 3.42 and 3.88 CPU
minutes) it reads 0.72 ps at ss and 0.39 ps at ff, every other figure as
below; at tt the two codes agree.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - ss before
     - ff before
     - tt after
     - ss after
     - ff after
   * - Bandwidth, lock points (MHz)
     - 2.01 to 2.22
     - 1.96 to 2.06
     - 2.00 to 2.18
     - 2.04 to 2.47
     - 2.05 to 2.40
     - 2.00 to 2.19
   * - Bandwidth, all nine points (MHz)
     - 1.50 to 2.22
     - 1.33 to 2.06
     - 1.47 to 2.18
     - 1.76 to 2.48
     - 1.64 to 2.44
     - 1.86 to 2.25
   * - Phase margin, worst point (deg)
     - 60.5
     - 59.0
     - 61.1
     - 59.7
     - 58.0
     - 63.7
   * - Fractional spur (dBc)
     - -40.89
     - -37.86
     - -39.85
     - -42.04
     - -41.11
     - -39.92
   * - Lock time from reset (us)
     - 35.04
     - 35.55
     - 34.52
     - 36.03
     - 36.60
     - 35.35
   * - CPU minutes
     - 4.11
     - 3.32
     - 3.90
     - 3.73
     - 3.64
     - 4.35

The fractional spur after the change runs on the middle channel's measured
band curve, each word's channel moved to the middle channel's lock voltage,
where before each word ran on a straight line of the lock point's Kvco. The
lock time rose by about 1 us at every corner, still under the 40 us of its
row; how much of that comes from C1 and how much from the pump codes was not
separated. The CPU minutes move by up to 0.5 with
the load of the machine from run to run.

The whole-loop bench (``signoff sim signoff/gamrel.toml loop --corner X``,
schematic) with C1 at 60 pF and the sequencer's pump code gave the figures
below. At ff the fitted code 26 counts 511 and 524 at the verify levels, and
2.95 GHz lies in eighth 6 of the span (shape 15/16), so the sequencer takes code 3
(654 uA of pump gain), where the mean-slope rule took code 2; at tt and ss it
takes code 2 as before. Before the change the same bench held 23.4, 16.3 and
44.1 ps (CI of commit 2540239).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Commit
     - f72b7e9
     - d359529
     - b6f0779
   * - Pump code and gain (uA)
     - 2, 462.0
     - 2, 397.7
     - 3, 653.7
   * - Lock vtune (V) and Kvco there (MHz/V)
     - 1.003, 61.8
     - 1.015, 71.3
     - 1.169, 52.6
   * - Hold wander (ps)
     - 13.08
     - 8.31
     - 21.79
   * - Start error (ps)
     - 532.1
     - 541.9
     - 536.1
   * - Step error against the model (%)
     - 2.05
     - 7.15
     - 7.02
   * - Lock vtune error (mV)
     - -2.19
     - 1.45
     - -5.01
   * - Power in lock (mW)
     - 18.67
     - 15.37
     - 22.78
   * - Main run, time points
     - 101207
     - 101255
     - 101220
   * - CPU minutes, main run and whole bench
     - 25.9, 31.7
     - 24.6, 29.4
     - 28.0, 36.3

The first run at ff stopped in the fit on the 30 mV check of its verify
readings, and the first at ss on the 60 mV check (both within the first two
CPU minutes), before the check was set to 0.1 V. The CPU minutes are above
those of the last CI (29.7, 26.7 and 31.4) with the same number of time
points, as the machine carried other engineers' runs at the same time; the
fit's two verify windows account for about 0.3 of them.

The settle bench at ff (``signoff sim signoff/gamrel.toml settle --corner ff``,
tree of commit d0f76ad, still at pump code 2 from the register table) held
12.2 ps with a start error of 506.8 ps, in 12.99 CPU minutes, against 9.1 ps
with C1 at 40 pF in the last CI.

**Synthesis of the pump-code logic not closed.** With the target's eighth
the sequencer alone did not finish Yosys synthesis within 100 to 200 s
(``synth -top gamrel_sequencer``), against 3 s with the mean-slope rule. With
the eighth's comparators taken out, or with nothing downstream of them, it
finished within 90 s, so the seven 56-bit comparisons of the shifted target
behind the code's comparators are the cost. Forming each shape's code before
the eighth selects it did not cure it. Not mended yet.


4.3 Pump zero of net charge
---------------------------

The loop settles where the pump's net charge a reference cycle is zero, so
that offset is the static phase error. It is read two ways: the in-lock bench
fits the charge of each of its ten cycles against the phase error
(``zero_charge_ps``, divider minus ref_d), and the pump bench finds the
divider offset of zero net charge over four fine cycles, on nominal models
and with eight mismatch samples (``static_offset_ps``).

**Design runs off the signoff runs.** A bench's design mode
(``python3 benches/X.py --corner C``) runs ngspice without the ``.spiceinit``
that signoff writes (``ngbehavior=hsa``, ``ng_nomodcheck``), and the kit's
devices then carry other currents at the same bias. At ss a 192 um
pfet_01v8_lvt at Vgs -0.81 V drew 655 uA in design mode and 733 uA under
signoff, a 128 um nfet_01v8 513 and 484 uA. The in-lock run at ss read +0.2 ps
in design mode and -26.0 ps under ``signoff sim`` on the same files, and the
held pump bench -0.9 and -23.8 ps. The 1 to 8 ps recorded for the handover
repair were design-mode figures. Every figure below comes from runs with
signoff's ``.spiceinit``: ``signoff sim`` for the benches, and short decks of
the pump bench's fixture with that file in their folder. Design mode itself
lives in ``gamrel/spice.py`` and was not changed here.

**Slow release of the up out switch at ss.** With signoff's settings the held
pump bench read -23.8, -10.5 and -4.9 ps at ss, tt and ff (nominal). The
timing of the four switch gates at zero input offset shows why. The up out
switch lets go when upb rises, after the weak 2.5 um pull-up of its NAND
(``xupb1_pg``) has charged the switch gate. That edge came 80, 111 and
162 ps after the down out switch let go at ff, tt and ss, twice as late at ss
as at ff, while every other gate edge moved by 1.3 to 1.6 times. The up
branch therefore fed out longer at ss. The pull-up is now 4 um, and the
up NAND's pull-down (``xup1_n``, ``xup1_ng``) and the down complement's
middle pull-down (``xdnb2_n``) were resized to centre the zero again.

**Held fixture against the loop.** After the first resize the held pump
fixture read -0.5, +2.4 and +2.8 ps at ss, tt and ff, but the in-lock bench
read +4.7 ps at ss and +11.4 ps at tt, so the loop now sat 5 to 9 ps above
the fixture, where before the resize it had sat within 2.6 ps of it. The
fixture run into the kit loop filter, with a kit MIM for the varactor's load
and after the bench's two 2 ns cycles, read 5.4 and 11.2 ps, within 0.7 ps of
the loop, and it served for the second resize. That agreement is a chance of
the sequence: its fine cycles fall while out recovers from the 2 ns cycles
(0.92 to 1.00 V against 1.018 V at tt). Into the same filter without those
cycles the fixture reads -9.8, -1.7 and -10.0 ps against -8.5, -3.9 and
-10.5 ps held, so a pump bench run into the loop filter, tried for the zero
and the spur, was dropped. What in the loop adds the 5 to 8 ps is not found.
The loop's charge slope (373, 445 and 511 uA at ss, tt and ff, against 500 uA
in the held fixture) points at the history of out and of the dump node from
cycle to cycle.

**Sizes against the zero.** Each size was stepped alone on the handover
repair's PFD in the held fixture on nominal models with signoff's settings, at
out 1.056, 0.96 and 1.16 V. The zero of net charge moved as given below, from
-23.8, -10.5 and -4.9 ps at ss, tt and ff. The stepped device was drawn
without junction areas in these runs, and adding them to the first resize
moved its zero by a further -9.4, -6.0 and -4.7 ps. The weak devices move ss
most, the up NAND's pull-down moves ff most, and the down complement's middle
pull-down moves all three alike.

.. list-table::
   :header-rows: 1

   * - Device, width
     - ss (ps)
     - tt (ps)
     - ff (ps)
   * - xupb1_pg, 2.5 to 4 um
     - +19.7
     - +20.3
     - +25.2
   * - xupb1_pg, 2.5 to 6 um
     - +48.5
     - +37.3
     - +41.7
   * - xdnb2_p, 1.25 to 2 um
     - +18.8
     - +23.9
     - +24.7
   * - xdnb2_p, 1.25 to 3 um
     - +43.2
     - +43.1
     - +40.6
   * - xupb1_p, 6 to 4 um
     - -50.9
     - -31.9
     - -25.3
   * - xup1_n and xup1_ng, 3 to 4 um
     - -36.2
     - -22.6
     - -23.4
   * - xdnb2_n, 4 to 6 um
     - -29.9
     - -16.5
     - -10.8

**Static phase error with mismatch.** Over the eight samples every offset fell
on the same side, with the divider early, about 16 ps below nominal on average
(9.7 to 37.1 ps at tt after the PFD resize). Two terms set it. The samples' up
current exceeded the down current by 0.2 to 3.7% at tt, and 2% over the 0.7 ns
overlap is 14 ps. The mismatch of the flops and their output gates moved the
down out switch's turn-on by up to 25 ps against nominal (sample 1 at tt),
which no size in the pump can take back. The up current is copied twice (the
up-side reference pair, then its sources) and the down current once, so the
reference pair (``xpref_n``, ``xpref_p``) now has four times its area at four
times its current (150 uA more). That narrowed the current mismatch of the
samples at tt to 0.6 to 2.8% and their offsets to 5.2 to 30.8 ps (5.2 to 51.3
ps at ss), and moved the nominal offsets by under 0.7 ps. Moving the nominal
zero to centre the samples would move the in-lock zero at tt past 10 ps, since
the loop already sits 8 ps above the held fixture there. The row stays unmet.
The next attempt is a PFD flop built from devices larger than the kit cell's
0.42 um ones.

**Runs.** Each attempt was run with ``signoff sim`` on this branch: the
in-lock bench at ss, tt and ff on nominal models, the pump bench with its
eight mismatch samples at tt and ss (schematic). The handover repair's
figures at tt and ff and its pump bench figures are those of CI on commit
2540239, its in-lock figure at ss is ``signoff sim`` on commit 9842c9a. The
results are given below, as in-lock ``zero_charge_ps``, the number of
comparisons of the wrong sign at ss, the range of ``static_error_ps`` over
the samples and the worst ``ref_spur_dbc`` at ss.

.. list-table::
   :header-rows: 1

   * - Attempt
     - zero_charge_ps, ss / tt / ff
     - wrong_sign, ss
     - static error, tt / ss (ps)
     - ref_spur, ss (dBc)
   * - Handover repair, as found
     - -26.0 / -7.9 / -3.3
     - 1
     - 16.5 to 43.1 / 29 to 68
     - -62.4
   * - 1. xupb1_pg 4 um, xup1_n 4 um, xdnb2_n 5 um (commit ba488ad)
     - +4.7 / +11.4 / not run
     - 0
     - not run
     - not run
   * - 2. xup1_n 5 um, xdnb2_n 5.5 um (commit c4b7387)
     - -3.4 / +4.2 / -4.1
     - 0
     - 9.7 to 37.1 / 13.3 to 54.1
     - -71.6
   * - 3. pump bench into the loop filter (commit 19cebb8, dropped)
     - as attempt 2
     - 0
     - 8.0 to 36.6 / not run
     - not run
   * - 4. up-side reference at four times its area (commit 011ec6f, kept)
     - -4.2 / +4.2 / -3.4
     - 0
     - 5.2 to 30.8 / 5.2 to 51.3
     - -73.4

The in-lock bench took 5.3, 6.6 and 7.7 CPU minutes at ss, tt and ff for
attempt 4, and the pump bench 5.0 and 4.4 CPU minutes for eight samples at tt
and ss, on one thread each with other runs sharing the machine. The pump's
zero of net charge in the loop now lies within 4.3 ps of zero at all three
corners on nominal models, and every comparison beyond 20 ps draws charge of
the right sign. The PFD change moves the loop's static phase error by +22 ps
at ss, +12 ps at tt and none at ff, so the whole loop's final phase, and with
it the start error of the loop and settle runs, moves by as much. The
whole-loop bench was not run on this change. The shortest pump pulse at ff,
the reset overlap, rose from 0.48 to 0.55 ns (held fixture, signoff's
settings, nominal), and the pump bench at ff with attempt 4 (signoff sim,
eight samples, 4.9 CPU minutes) reads it at 0.543 to 0.572 ns, with static
errors of 10.5 to 31.3 ps. Design runs of the fixture take about 12 CPU
seconds a corner.


4.4 DTC fine field over the crossings
-------------------------------------

The fine field held a tap within its 32 codes at every corner and crossing
on the schematic of the multiplexed line that this section describes. The
drawn converter's capacitance-only extraction did not (30.8, 30.8 and 32.1
fine steps a tap at tt, ss and ff, 33.6 at ss_cold), and section 6.2 gives
the repair. Each fine unit is a PMOS gate (w 1.42 um) on a fine node that
rises through the driver's 3.78 um pull-up, with its source and drain at
vdd when its bit is set. A single input inversion and an added output stage (ob) give
the fine node its rising edge, and a minimum inverter ahead of each switch
inverter gives the set level vdd. The taps, the tap select and the unit counts
are unchanged.

**Tap longer than the fine field at slow and cold.** The NMOS units sat on a
falling fine node with their channel at vss when set. At slow transistors,
1.71 V and -40 C a tap took the same 73 ps as at ss, but the fine step fell
from 2.42 to 2.13 ps, so a tap spanned 34.2 fine steps and each boundary
opened by 7.1 ps (lean fit, schematic). ``benches/sweeps/dtc_track.py``, which
now runs tt, ss, ff, ss_cold and ff_hot with each unit on the edge it loads in
the converter, gives a tap of 20.6 to 25.0 NMOS unit steps and 25.6 to 26.9
PMOS unit steps (MIM 6.3 to 11.2, commit bceb532). PMOS units on a rising node replaced the
NMOS units.

**The step across a tap boundary bounds the ratio from below.** In binary
order the step from code 32k+31 to 32(k+1) is the tap less 31 fine steps, so
``dtc_step`` needs a tap of at least 31 - 3/f fine steps for a fine step of
f ps, while the ratio LMS needs at most 32. At tt (1.82 ps) that window is
29.35 to 32 fine steps. With the 4 to 5% spread that the units leave over
the corners and crossings, a tap of 29.5 fine steps at the worst crossing,
which would leave room for the extracted line's slower taps, puts 28.2 at tt.
A tap of R fine steps gives a boundary step of 31 - R fine steps, which at the
present fine steps is about 5 ps at tt for 28.2, and 11 ps at tt and 14 ps at
ss for a tap of 25. That aim is therefore not taken. The schematic is
centred in the window instead (29.8 at tt, 31.2 at ss_cold), and the unit
width is to be trimmed again on the extracted line, where the same window
applies.

The attempts below were lean fits (``gamrel/dtc_fit.py``, 8 codes, schematic)
at tt, ss, ff, ss_cold and ff_hot. The crossings ss_passives_low and
ff_passives_high give the same DTC figures as ss and ff, since the converter holds no kit resistor
or capacitor. Each row gives the tap in fine steps at those five points. The
PMOS rows but the last carry two added stages (a pre-driver and ob) and both
input inversions.

.. list-table::
   :header-rows: 1

   * - Fine field
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - NMOS units, w 1.68 (previous)
     - 30.07
     - 30.05
     - 30.66
     - 34.21
     - 32.68
   * - Low-threshold NMOS units, w 1.68
     - 28.14
     - 28.44
     - 28.51
     - 31.08
     - 30.72
   * - PMOS units on a rising node, two added stages, w 1.68
     - 27.23
     - 27.84
     - 27.99
     - 28.23
     - 28.44
   * - The same, w 1.52
     - 29.93
     - 30.54
     - 30.75
     - 31.10
     - 31.23
   * - Low-threshold PMOS units, w 0.6, l 0.35
     - 23.07
     - 24.81
     - 22.83
     - 23.71
     - 24.10
   * - PMOS units, w 1.0, l 0.25
     - 23.92
     - 25.30
     - 23.60
     - 25.54
     - 24.65
   * - PMOS units, w 1.52, output stage n 0.42 / p 1.68
     - 28.58
     - 28.52
     - 29.66
     - 30.76
     - 29.83
   * - PMOS units, one input inversion, w 1.42 (built)
     - 29.79
     - 30.14
     - 30.56
     - 31.16
     - 30.72

The PMOS units moved 4 to 5% over the five points against 14% for the NMOS
units. A weaker pre-driver or a 0.42 um driver pull-down left that spread
unchanged. Two further attempts failed. Units of the larger bits written as
one device with nf fingers moved the weight of c4 by 6% at ss_cold and stopped
ngspice at ff on a BSIM4 parameter check, since the kit's threshold shift and
bin follow the total width. A PMOS unit turned round (gate on the switch
node, channel on a falling fine node) gave 18.5 to 20.8 fine steps a tap over
tt, ff and ff_hot and no rising output edge at ss. Taking out one of the two
input inversions shortened the tap from 56.95 to 54.31 ps at tt, since the
taps then carry falling edges, and dropped the pre-driver that the two-stage
version needed.

The dtc bench was run at tt, ss and ff with ``signoff sim signoff/gamrel.toml
dtc --corner X``, and at ss_cold and ff_hot with ``benches/dtc.py`` under the
crossing's corner variables, as ``benches/sweeps/crossings.py`` runs its
benches (schematic, commit 5c36713). The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Range (ps)
     - 871.1
     - 1128.4
     - 692.2
     - 1100.1
     - 850.9
   * - Largest step (ps)
     - 2.22
     - 2.49
     - 1.50
     - 2.28
     - 1.81
   * - Mean fine step (ps)
     - 1.822
     - 2.332
     - 1.418
     - 2.208
     - 1.728
   * - Mean tap (ps)
     - 54.31
     - 70.40
     - 43.22
     - 68.78
     - 53.16
   * - Tap in fine steps
     - 29.81
     - 30.18
     - 30.48
     - 31.15
     - 30.76
   * - Largest boundary step (ps)
     - 2.22
     - 1.99
     - 0.95
     - 0.61
     - 0.67
   * - Power at 100 MHz (uW)
     - 133.4
     - 124.8
     - 142.1
     - 116.5
     - 132.7
   * - CPU minutes
     - 11.52
     - 11.05
     - 14.48
     - 12.40
     - 13.22

At tt the largest step is a tap boundary, where the fine span overshoots the
tap by 2.2 ps. At the other points it is a fine step. The fine steps within
a tap now vary by 0.14 ps at tt, where the NMOS units gave
a slope of about 0.2 ps over each tap. ``make crossings`` run for the DTC
alone (``benches/sweeps/crossings.py --bench dtc``, commit 5c36713) gave fine steps of 2.207,
1.730, 2.335 and 1.419 ps and taps of 31.16, 30.72, 30.14 and 30.56 fine steps
at ss_cold, ff_hot, ss_passives_low and ff_passives_high. The plot
``doc/plots/dtc_tt.png`` was drawn from that tt run's table; section 6.7
gives the one it now shows.

The model bench (``python3 benches/model.py --corner tt``, commit 5c36713,
schematic blocks, 3.9 CPU minutes) converges to a DTC gain of 1486 and a tap ratio of 235 with
this converter, with a fractional spur of -40.07 dBc, a lock time of 35.05 us
and 0.48 to 0.50 ps of jitter (estimate).

**Bench time.** The converter has 257 devices against 247, since each fine
bit gained a minimum inverter ahead of its switch inverter, and every device
is evaluated at each Newton iteration. The accepted time points stayed at 473
a code at tt (476 before), but the dtc bench is slower. Full 512-code runs of
the previous and the present converter, side by side on the same load
(``gamrel/dtc_fit.py`` as the bench runs it, design corners), took 11.77 and
12.09 CPU minutes at tt (2.7% more) and 15.32 and 15.50 at ff (1.2% more).
The energy run of the code changes is 1.1% of the bench and the tails of the
31 runs to 4 ns are 1.2% of its time points, so neither can give the time
back. ``dtc_bench_time`` stays unmet.


4.5 Logic in the transistor loop and bench times
------------------------------------------------

The loop and in-lock benches run ``gamrel_logic`` itself through d_cosim
(``gamrel/logic_cosim.py`` around ``rtl/sim/gamrel_logic_cosim.sv``) in place
of ``gamrel_frac`` alone. After reset the wrapper writes the registers that
the sequencer holds in lock (the channel, the bank code of the bench's
oscillator fit, the pump code of the static register bits, and the gain and
ratio of the bench's own DTC fit), takes the sequencer from BIAS to LOCK by
bring-up on its own clock, and only then hands both clock domains to the
deck's reference and divider. The modulus and code bits reach the divider
and the DTC through kit buf_2 cells as before, and the static register bits
stay on one kit buffer a level. The logic also reads the sampler's output.
A bench fails when the load report is missing, when the logic is not in LOCK
at the hand-over, when the divider rises before it, or when the pump enable
falls during the run.

**Load slower than the first divider edge.** The wrapper first loaded on a
2 GHz clock and took about 15 ns, while the loop's divider gives its first
rising edge 11 ns after reset (12.2 ns at tt). The load clock is now 20 GHz,
and the load takes about 3.1 ns.

**Hand-over under a high divider.** In the in-lock deck the divider starts
high from its operating point and falls at 5.16 ns at tt. A hand-over while a
deck clock is high gives the logic a rising edge that the divider never made,
which steps the accumulator once out of turn. The wrapper now waits until
both deck clocks are low (hand-over at 4.21 ns in the loop deck and 5.17 ns
in the in-lock deck at tt).

**Gain and ratio lost in the load.** A write of the ratio register reloads
the gain from its live LMS value, so the two writes in a row left the LMS at
its reset words (3616 and 256). The converter's code on the loop's channel
was then 226 where 93 and 96 were due, and the first in-lock run at tt still
met its rows, with phase errors alternating between -232 and +30 ps. The
wrapper now waits for each word to come back live before the next write and
reports a failed load otherwise. A test of the block at gain 179.25 and
ratio 30 reads the codes 93, 0, 96 and 0 on the falling edges.

The runs below are ``signoff sim signoff/gamrel.toml BENCH --corner X`` on
the schematic, with the previous CI (commit 2540239) beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - In-lock cycles judged
     - 10 (10)
     - 10 (10)
     - 10 (10)
   * - In-lock count errors
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - In-lock corrections of the wrong sign
     - 0 (0)
     - 1 (1)
     - 0 (0)
   * - In-lock phase error range (ps)
     - -36.5 to 30.5
     - -60.8 to 29.8
     - -28.0 to 30.4
   * - In-lock zero of net charge (ps)
     - -7.9
     - -26.0
     - -3.4
   * - In-lock CPU minutes
     - 5.4 (6.9)
     - 4.8 (4.5)
     - 6.7 (8.3)

At ss the one comparison of the wrong sign is again -24.9 ps, beyond the
20 ps floor, with the pump's zero of net charge 26.0 ps early.

The loop bench at tt with the whole logic held 23.5 ps (23.4 ps in CI), with
a start error of 532.3 ps (532.4), a step error against the model of 2.4%
(2.4%) and 18.7 mW (18.7 mW), on the schematic. It took 29.3 CPU minutes
(29.7 in CI), 24.4 of them in the 1.0 us run at 101 210 time points and 3.74
Newton iterations a point, so the logic's Icarus run and its three added
buffers cost no measurable time.

**Early start.** ``benches/early_start.py`` runs the DTC, both detectors, the
pump on bias_gen (its output held at mid-rail by 20 pF and kit poly) and the
logic through d_cosim on the loop's channel, with the divider fed as a pulse
through kit poly into a kit buffer and high for 2.7 ns, as the transistor
divider (2.75 ns at tt). It counts the edges of ref_d against those of the
reference, both senses, over five cycles with a code change in each. The
built divider is high for about 8 oscillator periods, not 16, so with the
divider 1 ns early the code moves about 3 ns before the falling reference
edge enters the converter, and no edge is inside it. The same run was made at
the two leads where the code moves while an edge is inside: 3.2 ns early
(every change 0.30 to 0.33 ns after the rising edge entered) and 2.35 ns late
(0.40 to 0.42 ns after the falling edge entered). ``make test`` runs all three
at tt (``tests/test_early_start.py``) and fails on a missing or extra edge, on
a lead more than 0.25 ns from the one asked, and on a change outside the
passage it aims at.

.. list-table::
   :header-rows: 1

   * - Divider lead (ns)
     - Lead read (ns)
     - Changes inside an edge
     - Missing or extra edges
     - CPU minutes
   * - 1.0
     - 0.91 to 1.09
     - none of 5
     - 0
     - 0.56
   * - 3.2
     - 3.08 to 3.32
     - 5 of 5, rising
     - 0
     - 0.54
   * - -2.35
     - -2.44 to -2.26
     - 4 of 4, falling
     - 0
     - 0.61

**Settle run at 1.0 us.** The settle run now lasts 1.0 us like the loop run,
with the same hold window (last 50 reference cycles). At ff it misses the
25 ps row, with the slow undershoot tail that the transistor loop shows at ff
(behavioural oscillator and divider, schematic elsewhere).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Hold wander (ps), 1.0 us
     - 23.8
     - 21.9
     - 43.2
   * - Hold wander (ps), 1.5 us in CI
     - 9.0
     - 11.3
     - 9.1
   * - Start error (ps), 1.0 us
     - 519.6
     - 538.8
     - 531.5
   * - Start error (ps), 1.5 us in CI
     - 500.1
     - 516.0
     - 498.2
   * - CPU minutes, 1.0 us
     - 6.7
     - 7.2
     - 8.4
   * - CPU minutes, 1.5 us in CI
     - 10.4
     - 10.1
     - 11.7

**Varactor and preset checks.** No row read the varactor and preset benches,
so signoff never ran them. They are out of the sign-off configuration, and
``make test`` runs each at tt through its design mode. The varactor check
read 0.0107 uA of mean vtune current (at most 0.5 uA) in 0.04 CPU minutes,
and the preset check reached the low, mid and high levels in 0.132, 0.058
and 0.108 us (within 0.2 us) in 0.08 CPU minutes.

The CPU minutes of the changed benches and checks are given below, from the
runs above on this shared machine, against the last CI.

.. list-table::
   :header-rows: 1

   * - Bench or check
     - CPU minutes
     - Last CI
   * - loop, tt
     - 29.3
     - 29.7
   * - in-lock, tt, ss and ff
     - 16.9
     - 19.7
   * - settle, tt, ss and ff
     - 22.3
     - 32.2
   * - varactor and preset, tt (make test)
     - 0.12
     - not run
   * - early start, three leads at tt (make test)
     - 1.53
     - not run

Together these take about 12 CPU minutes less than before, so the CI sum
falls from about 248 to about 236 CPU minutes, still over the 160 that CI
allows.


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


4.7 Design runs against signoff runs
------------------------------------

A design run (``python3 benches/X.py --corner C``) ran ngspice without the
front-end settings that a signoff run gives it (``ngbehavior=hsa``,
``ng_nomodcheck``), so the kit's devices carried 6 to 12% other currents: a
192 um low-threshold PMOS drew 655 uA in a design run and 733 uA under
``signoff sim`` at the same bias, and the in-lock run's zero of net charge
at ss read +0.2 ps in a design run against -26.0 ps under signoff on the
same files. The design figures recorded before this section (the pump
handover's 1 to 8 ps on nominal models, the crossings of section 3.7, the
design runs of the preset, bias and divider benches) therefore carry that
difference. Design runs now write the same settings into each run folder's
``.spiceinit`` (``gamrel/spice.py``), and ``tests/test_spice.py`` checks it.

The in-lock and settle runs take the pump code that the sequencer would
choose on their channel, from their own oscillator fit's frequencies at
0.3 V and vdd - 0.3 V (the loop bench's rule, section 4.2), instead of the
reset code. With the loop sizing, the resized DTC and the pump repair merged,
``signoff sim`` gave at ss for the in-lock run code 3, ten cycles, no count
error, no wrong sign and a zero of net charge at -7.6 ps (6.2 CPU minutes),
and at ff for the settle run code 2, a hold wander of 22.2 ps and a start
error of 535.0 ps over 1.0 us (10.5 CPU minutes), both schematic.

4.8 Clean-clone run with every part merged
------------------------------------------

``.ci/run`` on a clean clone of commit cad25dd beside the shared folder, with
an empty HOME, passed ``make test`` (823 tests) and ran ``signoff run
signoff/gamrel.toml`` whole. It met every row met before except frac_spur at
ss (-34.43 dBc on the word 10 kHz above an integer channel, -40.30 and
-41.45 dBc at tt and ff, model from schematic blocks), and it met
lock_corners (13.0, 7.9 and 19.5 ps at tt, ss and ff), lock_settle (11.9,
13.2 and 22.4 ps), lock_inlock_sign (no wrong sign, zero of net charge at
+3.1, -7.6 and -5.3 ps) and the bandwidth and margin rows over the lock
range (1.79 to 2.53, 1.92 to 2.43 and 1.87 to 2.26 MHz, at least 60.4, 57.6
and 63.6 degrees). lock_time from the reset registers read 35.5, 44.2 and
36.1 us (model). The reset gain of 1491 walks to the gains that the model
converges to, 1489, 1165 and 1919 at tt, ss and ff, so at ss about a fifth
of the delay scale is walked in calibration and the gain LMS stalls before
the sampler is centred (section 4.1), which makes ss the slow corner.

**Fractional spur at ss after the merge.** Each part alone held frac_spur at
ss in design runs (the LMS in gears on the old DTC -38.0 dBc, the loop sizing
with C1 at 60 pF on the old DTC -41.1 dBc), but with the resized DTC's ss
table the word 10 kHz above an integer channel reads -34.43 dBc. On that
word the residue sweeps the DTC once every 10 000 edges and the gain LMS
votes only near the wrap, where it walks from 1147 to 1187; the phase-error
sawtooth grows from 7.2 ps (LMS held, -37.18 dBc) to 12.9 ps peak to peak.
Starting the word's LMS in its last gear changes nothing. The row stands in
``signoff/pending``.

**CPU.** Every transistor bench read 10 to 25% more CPU than in design runs
with the same time points, since all of them ran at once: loop 36.1, 32.8
and 40.2, dtc 13.1, 12.2 and 15.1, settle 7.9, 8.3 and 10.4, in-lock 6.6,
5.6 and 10.5, vco 5.5, 5.1 and 6.7, model 4.3, 4.0 and 4.4 CPU minutes at
tt, ss and ff, pump 9.9 for sixteen samples and logic 1.5.

4.9 Block checks for the planted faults
---------------------------------------

The bank fault (``tests/faults/vco_bank_bits_swapped.patch``) and the filter
fault (``tests/faults/loop_filter_r1_short.patch``) were caught on whole
corner benches, the first by the overlap row of the vco bench and the second
by the low bandwidth row of the model bench, each at three corners (18.9 and
12.0 CPU minutes in the clean-clone run of commit cad25dd). Each is now caught
by a short check of its own block at tt, which the faults group of
``signoff/gamrel.toml`` runs as a command with ``--check``. Both checks are
kept for their blocks and run in ``make test`` at tt.

**Bank weights.** ``benches/bank.py`` runs six copies of ``vco_bank`` in one
deck, one with every bit off and one with each bit alone on. Each copy's
sides sit at the tank common mode (0.6 vdd) and are driven in antiphase at
3 GHz through 24 Ohm of kit poly, and its bits come through kit buf_2 cells,
so an on bit's plates sit at 0 V and an off bit's at vdd through the 48 kOhm
pull resistors. The differential capacitance is the imaginary part of the
differential admittance over the angular frequency, and a bit's switched
capacitance is its copy's reading minus the all-off reading. The bench
judges each bit against twice the one below within 5%, and checks at the
operating point that every on plate is within 0.1 V of ground and every off
plate within 0.1 V of vdd. The drawn pairs double in area but not in
perimeter, which brings their ratios to 1.96 at tt and 1.94 at the high-cap
corner (0.19 and 0.35 fF/um), and the switches' off-state capacitance moves
a ratio by under 1% more, so 5% leaves about 2 points in hand.

The design runs (``python3 benches/bank.py --corner X``, tree of commit
abd95cb, schematic) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - LSB, bank_lsb_ff (fF)
     - 17.44
     - 20.40
     - 14.75
   * - bank_ratio_1 to bank_ratio_4
     - 1.971, 1.962, 1.986, 1.977
     - 1.950, 1.940, 1.976, 1.965
     - 1.993, 1.987, 1.998, 1.989
   * - Worst ratio error (%)
     - -1.9
     - -3.0
     - -0.6
   * - All bits off (fF)
     - 615.1
     - 690.8
     - 543.6
   * - bank_weights
     - pass
     - pass
     - pass
   * - CPU time (minutes)
     - 0.027
     - 0.028
     - 0.034

With the swapped pairs the ratios of bits 3 and 4 read 4.11 and 0.44 at tt
(4.03 and 0.45 at ss, 4.18 and 0.43 at ff), and bank_weights is FAIL. The LSB
reads 17.4 fF at tt against the 16 fF of the bank's comments. The coverage
rows are met with it, so the bank is unchanged.

**Loop filter network.** ``benches/filter.py`` runs ``loop_filter`` with the
preset off (preset and preset_b through kit buf_2 cells, vpreset at vdd/2
through 1 kOhm of kit poly) and a 0.434 pF kit MIM on vtune, the varactor's
load at the lock vtune at tt (pump bench design run). An AC current drives
the in node through a 0 V sense source, and the node is held at vdd/2 through
100 kOhm of kit poly. The transimpedance Z = v(vtune) / i(in) from 1 kHz to
1 GHz (10 points a decade) is fitted to the exact network's form
Z = (1 + s tz) / (s (C + b1 s + b2 s^2)), which is linear in its four
coefficients once multiplied out, with each pass weighted by the last pass's
denominator. The fit gives the zero, the two upper poles and the
integrating capacitance, and fails when it misses the measured Z by more
than 2% rms or its poles are not real and negative. These are judged at tt
within 5% of the network the loop was sized on (R1 12 kOhm, C1 60 pF, C2
1.0 pF, R3 4 kOhm, C3 0.2 pF with the 0.434 pF load): 221.05 kHz, 7.908 and
108.1 MHz, and 61.63 pF. The kit's parts at tt read within 0.5% of those
values (R1 11.998 kOhm, C1 60.00 pF, read alone), the load MIM reads
0.434 pF, and the preset switches add under 1% on vtune, while any one part at
half or twice its size moves a figure by 10% (C3 beside its larger load) to
100%. The other corners move every part by the kit's passive spread, so
there the bench prints its figures without a verdict.

The design runs (``python3 benches/filter.py --corner X``, commit 346c1e9,
schematic) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Zero, filter_zero_khz (kHz)
     - 221.1
     - 172.2
     - 293.0
   * - Upper poles, filter_pole2_mhz and filter_pole3_mhz (MHz)
     - 7.890 and 107.7
     - 6.097 and 83.5
     - 10.55 and 144.1
   * - Integrating capacitance, filter_c_int_pf (pF)
     - 61.66
     - 68.95
     - 54.72
   * - Worst error against the sized network (%)
     - -0.36
     - -22.9
     - +33.4
   * - filter_network
     - pass
     - not judged
     - not judged
   * - CPU time (minutes)
     - 0.014
     - 0.012
     - 0.012

With R1 at half its length the zero reads 435.6 kHz (+97%) and the lower
upper pole 14.69 MHz (+86%) at tt, and filter_network is FAIL.

**Faults run.** ``signoff run signoff/gamrel.toml --only faults -j 2`` on
commit 346c1e9 caught all three planted faults and passed the clean copy of
each, in 12 s of wall time and 0.28 CPU minutes in all, signoff's copies of
the project included. The bank check took 0.016 and 0.020 CPU minutes (clean
and planted), the filter check 0.010 and 0.010 and the logic case 0.094 and
0.096, against about 31 CPU minutes for the same three faults before.

4.10 Sequential pump-code search
--------------------------------

The pump code of section 4.2 is now found by a short search after each
verify, in ``rtl/gamrel_verify.sv``, which also holds the verify decision.
One 32-bit subtractor serves every step, and the code keeps the rule of
``gamrel_model.band.pump_code`` unchanged. The steps are given below, in
reference cycles from the cycle after the high-end count.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Step
   * - 0
     - load 8 x target - 8 x low end, in units of 2^24 (target floored)
   * - 1 to 7
     - subtract the span, and count one eighth for each difference that is not negative
   * - 8
     - load the limit (PUMP_LIMIT x 2^w) minus 16 x the span times the eighth's shape
   * - 9 to 15
     - subtract 4 and then 8 x the shaped span, and count one code for each difference that is not negative
   * - 16
     - code in the sequencer, verify decision taken (close, bank move or band failure)

A negative difference is not kept, so the remainder never wraps and each
count stops where the model's comparisons stop passing. The code output
holds its previous value until the search is done, and the sequencer takes it
and decides on the same cycle, so every verify lasts 16 cycles more and the
code is settled before CLOSE turns the pump on. The model's sequencer time
adds ``PUMP_SEARCH_US`` (0.16 us) to each verify, which raises
``sequencer_us`` from the reset registers from 32.78 to 32.94 us and each
lock_time figure by 0.16 us (model).

**Pump-code cone not mapped by ABC.** The code from the target's eighth was
one combinational cone of seven compares of the shifted target against
multiples of the span, five shaped spans and their code bounds. A full
``synth -top gamrel_logic`` with ABC on commit b78be13 was stopped after 612 s
of wall time (yosys-abc 10 min 3 s of CPU) without a result, so the check in
``make build`` had run ``synth -noabc``. Forming that cone's span one way
only did not cure it (``synth -top gamrel_sequencer`` still in ABC after
5 minutes). The sequential search removes the cone, and the check is a full
``synth -top gamrel_logic`` with ABC again.

**Span as a difference of products.** The first cut of ``gamrel_verify``
formed the span as the difference of the two scaled ends (both products of a
count and Nint), and ABC took 373 s on that block alone (136 s with the
verify compares taken out). The span is now one product, (high - low) x
Nint, and the top end is the low end plus the span, and the block maps in
0.8 s.

The synthesis check before and after the repair is given below (Yosys
generic gates, one thread).

.. list-table::
   :header-rows: 1

   * - RTL
     - Command
     - Wall time
     - Cells
   * - b78be13, combinational code
     - ``synth -top gamrel_logic -noabc``
     - 3.4 s
     - 19 626, unmapped
   * - b78be13, combinational code
     - ``synth -top gamrel_logic``
     - stopped at 612 s
     - none
   * - sequential search
     - ``synth -top gamrel_logic``
     - 4.2 s
     - 10 751 (gamrel_verify 2 759, the rest of the sequencer 1 765)

The search takes the limit from the window's own log2, as the target does,
where the cone took the verify_log2 register, and the two differ only when
that register is written during a verify. The decision flag is now cleared
on every state entry, so a commit or a stopped core in the decision cycle
leaves no stale decision for the next verify.

``tests/test_pump_code.py`` runs 38 995 searches through
``tests/cases/gamrel_pump_code_tb.sv`` and compares the verify move, the
eighth and the code with the model on each. The vectors hold 3 000 random
counts, targets one fraction step either side of every eighth's edge,
spans one count either side of every code's threshold for each shape, a
dense sweep of low count, span and fraction around five channels (Nint 1 to
31, windows 2^0 to 2^15) and both code ends. Every search takes 16 cycles,
the code never leaves its previous value before done, and the planted
``tests/faults/pump_code_early.patch`` (the code following the running
count) is caught. In the sequence bench at 30 MHz/V the pump code stays at
its reset value 2 through the search and becomes 6 on the cycle that CLOSE
is entered, VERIFY lasts 10.94 us against the model's 10.88 us, and LOCK
is reached 33.20 us after reset against the model's 32.94 us (Icarus, RTL).
The model leaves out the entry cycle of each state and the cycles that
start and end each count window. The logic bench (``python3
benches/logic.py``, design run on commit 41a7315) passed 18 of 18 cases with
0 unknown outputs in 1.16 CPU minutes.

4.11 Gain LMS on words near an integer
--------------------------------------

**Gain walk at the wraps.** On a word 10 kHz above an integer channel the
residue sweeps the converter once every 10 000 edges, and the first
section of the gain regressor leaves its dead zone only for the 43 edges
after each wrap. In the last gear each of those edges moved the gain by one
step, and over the later 30 of them the sampler reads the loop's own
settling and the converter's nonlinearity rather than the wrap's step. The
votes of one wrap summed to between -23 and +29 (model on the ss record of
the clean-clone run of cad25dd), the gain walked from 1147 to 1187, and the
word read -34.43 dBc. A vote now also needs the second section outside
2.5 x 2^24. After a wrap of 2^28 that holds the pulse's first lobe, eleven
edges in which the loop's error still carries the wrap's step, and cuts the
zero crossing and the reversed lobe, which peaks at 0.144 of the wrap. The
same word then reads -48.9 dBc at ss. Of the thresholds tried (model on
the records of tt, ss and ff, every spur word, gear windows of running
edges), 2^24 and 2^25 changed little (-34.3 dBc at ss), 2.5 x 2^24 to
3.5 x 2^24 gave -39.4 to -47 dBc worst at each corner, and 2^26 and 2^27
read -39.3 and -37.8 dBc worst, on other words near an integer. A larger
dead zone on the first section alone (2^26) gave -39.2 dBc at ss and
-38.97 dBc at tt. 2.5 x 2^24 had the best worst of the three corners.

**Gears that never leave gear 0.** With eleven votes a wrap no window of
64 edges on such a word can hold 16 net votes, so the gear windows, which
counted every running edge, read balanced and reached gear 3 before the
first wrap (the windows of running edges of section 4.1). From a gain 30%
high or low on a word 300 kHz below channel 30
the gain then moved only 150 to 190 steps in 6000 edges against the 421
needed. The windows now count votes, so a window near an integer spans about
six wraps and stays in its gear while the wraps agree. Windows of votes
alone let a channel change restart a converged gain in gear 0, where eight
steps a vote on a word with a wrap every 10 000 edges read -31.0 dBc at ss.
The LMS therefore keeps a trained bit, set when it reaches gear 3 and
cleared by a register load, and a clear (the LMS off, or the sampler's
centring) restarts a trained LMS in gear 3. Windows of 16 votes with a
balance of 8, and of 32 votes with 12, were tried instead of the trained bit
and read -35.1 and -32.8 dBc worst at ss.

**Result.** In ``signoff sim signoff/gamrel.toml model`` at tt, ss and ff
(model from schematic blocks, commit b78be13) frac_spur reads -45.24,
-44.93 and -40.78 dBc, the LMS converges to gains 1494, 1161 and 1922 and
ratios 239, 240 and 244, and lock_time from the reset registers reads
35.52, 39.32 and 36.32 us (35.54, 44.19 and 36.09 before), so the stretch
row is met at ss too: centring now restarts the trained gain in gear 3. The
gain from 1825 and from 983 on the word 300 kHz below channel 30 reaches
1414 and 1412 in 6000 edges (1404 expected, ``tests/test_model_logic.py``),
and the logic bench passes its 18 cases. The RTL and the model match on
every cycle of the Icarus vectors, two new ones included (a clear in gear 1
before training restarts in gear 0, a clear after training in gear 3). With
the sequential pump-code search of section 4.10 (0.16 us more in the
sequencer), the clean-clone CI of commit e63d7ce reads lock_time 35.68,
39.48 and 36.48 us and the same frac_spur figures.

4.12 Crossings after the repairs
--------------------------------

``make crossings`` was run again after the pump, bias, preset and DTC
repairs of this part (one process a crossing, ``benches/sweeps/crossings.py
--crossing NAME``, commit b78be13, whose circuits are those of cad25dd;
schematic, design runs). The table below gives the figures, with those of
section 3.7 replaced.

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
     - 14.5
     - 33.7
     - 2.8
   * - varactor: mean vtune current (uA)
     - 0.017
     - 0.005
     - 0.007
     - 0.017
   * - preset: worst time to level (us)
     - fails, still moving
     - 0.112
     - 0.122
     - 0.162
   * - divider: count errors at 3.04 GHz
     - 0
     - 0
     - 0
     - 0
   * - bias: Icp x R1 (V)
     - 6.002
     - 5.973
     - 5.983
     - 5.961
   * - pump: up and down mismatch (%)
     - -5.47
     - 4.63
     - 0.10
     - fails, oscillator fit
   * - pump: static offset, nominal models (ps)
     - 107.0
     - -40.3
     - 11.3
     - fails, oscillator fit
   * - pump: reference spur (dBc)
     - -62.4
     - -73.2
     - -72.3
     - fails, oscillator fit
   * - DTC: fine step (ps)
     - 2.207
     - 1.730
     - 2.336
     - 1.419
   * - DTC: tap over fine step
     - 31.17
     - 30.67
     - 30.14
     - 30.47

On the schematic of the multiplexed line every tap spans fewer than the 32
codes of the fine field, so no tap boundary leaves a gap at any crossing
(34.2 and 32.7 fine steps at ss_cold and ff_hot before the fine field was
resized, section 4.4). These DTC figures do not hold for the drawn
converter, whose extraction was first run at the crossings in section 6.2.
Icp x R1 holds within 0.7% over the crossings. The preset's mid level at ss_cold still
moves in the last fifth of its window (``crossing_preset_ss_cold``).

**Pump at the crossings.** The pump bench had not been run at the crossings
before. At ss_cold its zero of net charge on nominal models sits at 107 ps
(divider early) with 5.5% more down than up current, against 11 to 40 ps at
the other crossings; the up switch's release at 1.71 V and -40 °C comes late,
as it did at ss before the PFD drivers were resized (section 4.3). At
ff_passives_high the bench stops in its oscillator fit: on bank code 12 the
frequency still moves by -0.31 MHz over 3 ns after 16 ns, so no pump figure
is read. Both are listed in ``signoff/pending`` (``crossing_pump_ss_cold``,
``crossing_pump_ff_passives_high``).

4.13 CPU and wall time after the repairs
----------------------------------------

The clean-clone run of ``.ci/run`` on commit e63d7ce (8 cores, one light
helper process beside it) took 35.5 minutes of wall time (66 in the run of
cad25dd) and about 177 CPU minutes (about 273 before): loop 23.80, 22.01
and 26.44, dtc 10.39, 9.58 and 12.51, settle 6.51, 6.82 and 7.67, in-lock
4.67, 4.31 and 6.01, vco 5.24, 4.94 and 6.27, model 3.21, 3.00 and 3.45 at
tt, ss and ff, pump 7.6 for sixteen samples, logic 1.13, planted faults
0.23 and the transistor checks in ``make test`` 1.33. The planted faults
moved from the vco and model benches (about 31 minutes) to the short bank
and filter checks; the rest of the drop is the machine's load, since the
transistor benches ran the decks and circuits of the run of cad25dd. The
sum is still over the 160 minutes of ``ci_cpu_budget`` and the loop over
15 a corner (``loop_bench_time``); both stay in ``signoff/pending``.

5. Drawn converter
==================

5.1 DTC layout
--------------

``layout/dtc.py`` draws the DTC of ``circuits/dtc.spice`` with gdstk in three
rows: the chain row (a NAND2 and an inverter a cell), the entry row above it
(flipped, one NAND3 a cell), and a third row with the input buffer, the fine
driver, the fine field, the output stage and the code decoders. Each cell is
one drawing shifted by a 2.9 um pitch, so every entry wire (the NAND3's
output down to the chain NAND2) and every chain wire (an inverter's output on
to the next cell's NAND2) has the same wiring; ``tests/test_dtc_layout.py``
holds the sixteen entry wires to one shape. A chain cell without entry stands
at each end, so that cells 15 and 0 have the neighbours the others have. The
buffered input ``ind`` runs on a met1 line between the entry gates and their
vss rail; the enables run on met3 tracks above. Ports are labelled on metal
in the top cell.

``signoff run signoff/dtc.toml`` finds no DRC violation in Magic and KLayout
and matches 321 devices and 13 ports in netgen; the area is 4494 um²
(signoff run of this change, before CI). The planted fault
``tests/faults/dtc_entry_short.patch`` runs cell 9's met2 entry wire on to
cell 10's pad, which stays within the kit's rules and is caught by LVS.

Sections 5.2 and 5.3 record the first drawing, a delay line tapped through
a two-level multiplexer, and why it could not stand in the loop; section 5.4
the entry chain that replaced it.

5.2 Extraction against the schematic
------------------------------------

The full 512-code bench on the extraction (``signoff sim signoff/gamrel.toml
dtc`` with the dtc's layout key, not a sign-off, Magic's capacitance only)
against the schematic in the clean-clone run of commit e63d7ce:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
     - ff schematic
     - ff extracted
   * - tap (ps)
     - 54.3
     - 67.2
     - 70.4
     - no value
     - 43.4
     - 53.3
   * - fine step (ps)
     - 1.82
     - 1.82
     - 2.33
     - no value
     - 1.42
     - 1.43
   * - range (ps)
     - 871.1
     - 1064.1
     - 1128.4
     - no value
     - 692.2
     - 844.3
   * - largest step (ps)
     - 2.22
     - 13.33
     - 2.49
     - no value
     - 1.50
     - 10.54

The drawn wire adds 2.1 fF to each t node and 1.0 fF to each m node of the
line, 8 fF to each group node, 11 fF to sel and 21 fF to the fine node. The
tap grows by 23% while the fine step stays, so a tap spans 36.9 fine steps
at tt and 37.4 at ff against the 32 codes of the fine field, and a 13 ps gap
opens at each tap boundary. At ss the first-level transmission gate charges
the group node (about 17 fF) too slowly for the 0.4 ns pulse: at code 0 the
group node peaks at 1.36 V and the fine node at 0.97 V, and the output never
switches. With a 2.5 ns pulse the edge passes in 796 ps, 169 ps of it from
the tap inverter's output to the group node.

5.3 Mending the extraction, three attempts
------------------------------------------

The converter was resized on its extraction (design runs, three corners,
codes 0, 1, 15, 16, 31, 32, 33, 480 and 511, then the full table):

- **Attempt 1, sizes.** Line stages n 1.89 / p 2.84 against the tap wire,
  the first multiplexer level doubled (n 0.84 / p 1.68), two inverters (sa,
  sb) between sel and the fine driver, fine units 1.68 um; layout redrawn,
  DRC and LVS clean (261 devices, 4884 um²). The fine step rose at ss alone
  when the driver took the slow sel edge directly (8% against tt and ff, so
  a tap spanned 32.0 fine steps at ss and 34.6 at tt); through sa and sb a tap spans 30.9, 31.8 and 31.1 fine steps at tt, ss and ff. But the full
  table reads a largest step of 3.89, 5.65 and 2.75 ps: the tap increments
  repeat with period four (82.1, 84.8, 86.7 and 81.7 ps at ss) and each
  group of four taps adds 3 to 6 ps. With every wire capacitance removed the
  taps are equal to 0.5 ps, and with only those of the group nodes, the
  second-level nodes and sel removed they are equal to 0.9 ps. The cause is
  coupling into the selector's shared passive nodes: every tap inverter runs
  and every group node toggles, and a neighbour that switches within the
  slow edge of a group node (0.23 fF from each tap inverter's output, 0.44
  fF from each second-level inverter to sel) moves it by an amount that
  depends on the tap's place in its group.
- **Attempt 2, AND-OR selector** (emulated on the attempt-1 extraction, the
  selector's devices replaced, its wire kept): a NAND2 of tap and enable, a
  NAND4 per group, a NAND2 with the group enable and a NAND4 onto sel leave
  idle paths static, but the NAND4 stack puts each input at a different
  place: tap increments of 102.4, 95.6, 87.0 and 59.8 ps at ss. Rejected.
- **Attempt 3, idle paths held** (emulated on the attempt-1 extraction): with
  the couplings of every idle tap output, group node and second-level node
  removed, as a one-hot enable and gated tap inverters would leave them,
  taps inside a group are equal, but each group boundary still adds 6.3, 3.2
  and 3.5 ps at ss, from the line's own nodes coupled into the active group
  node while its slow edge lasts. With the selector's drive doubled once
  more (tap inverters, first-level gates, second-level inverters and gates),
  the tap increments at ss spread over 4.0 ps (87.6 to 91.6 ps), and with
  idle paths held as well over 1.9 ps, but the heavier tap inverter loads
  the line and lengthens the tap to 89 ps at ss, where the fine step would
  have to reach 2.8 ps.

The selector's shared nodes must switch within a small part of a tap, or be
shielded from the line, before the extraction can stand in the loop. The
next drawing keeps a minimum tap inverter on the line and puts a gated,
strong driver and gate behind it, so that idle paths stay still and the
shared nodes switch fast without loading the taps. Until
then the benches of ``signoff/gamrel.toml`` simulate the schematic, whose
rows hold, and the drawn block is the schematic's own sizes; the row
``dtc_layout`` stands in ``signoff/pending``.

5.4 Entry chain
---------------

The multiplexer's shared nodes (group nodes and sel) carry a slow edge that
wiring couples to the taps around them, so each tap's delay depended on its
place in its group (5.3). The converter now has no shared selector node: the
tap code picks which of sixteen NAND2 and inverter cells the edge enters
through a NAND3 of the buffered input and the two one-of-four enables, and
the edge runs through every cell below the entry to one output. Each code's
path ends in the same cells, the cells above the entry hold still, and every
cell has the same drawing, so a tap is one cell's delay wherever it sits.

Extraction runs (``signoff extract signoff/dtc.toml dtc``, then codes 0, 1,
2, 16, 17 and every tap's first and last code; design runs) gave:

- **First drawing of the chain** (NAND2 p 1.05, inverter n 1.68, schematic
  tap 53.2 ps at tt): taps equal to 0.6 ps on the schematic, but on the
  extraction the tap grew 24% to 66.0 ps (36.96 fine steps) and a pattern of
  period four came back (2.7 ps spread at tt, 3.5 at ss). Removing the
  coupling capacitances of either the enables or ``ind`` removed the
  pattern: ``ind``'s met3 track and stubs lay beside the enable tracks and
  stubs, and its edge bumped the selected cell's enables by amounts that
  depend on the track, which moved that cell's entry. ``ind`` now runs on a
  met1 line by the entry gates' vss rail, which each enable stub crosses
  once a cell: the pattern went and the taps were equal to 1.9 ps, the rest
  at the two ends.
- **End cells**: with a chain cell without entry at each end the taps are
  equal to 0.25 ps at tt.
- **Sizes against the wire**: the drawn wire adds about 1.2 to 1.4 fF to each
  chain node. NAND2 p 1.78 and inverter n 2.52 (1.6 and 1.5 times the first
  sizes) bring the tap to 57.8 ps at tt, and NAND2 n and inverter p of 1.26
  shorten the falling edge from 140 to 107 ps a cell at tt. A cell led by
  its NMOS tracks the PMOS fine units badly (NAND2 p 2.52 and inverter n
  0.42: 38.4, 43.3 and 35.7 fine steps a tap at tt, ss and ff on the
  schematic); led by the NAND2's PMOS the tap spans 32.4, 32.5 and 33.9
  fine steps on the extraction, and fine units of 1.50 um (1.42 before)
  bring that to 30.8, 30.8 and 32.1.

The 512-code table on the extraction (``signoff sim signoff/gamrel.toml dtc
--corner tt,ss,ff``, design run of this change, not a sign-off):

.. list-table::
   :header-rows: 1

   * - Figure (extracted layout)
     - tt
     - ss
     - ff
   * - tap (ps)
     - 57.83
     - 72.41
     - 47.64
   * - spread of the fifteen taps (ps)
     - 0.22
     - 0.19
     - 0.19
   * - fine step (ps)
     - 1.879
     - 2.349
     - 1.483
   * - range (ps)
     - 925.7
     - 1158.9
     - 760.6
   * - largest step (ps)
     - 2.06
     - 2.55
     - 1.77
   * - largest boundary step (ps)
     - 0.52
     - 0.53
     - 1.77
   * - power (uW)
     - 117.2
     - 108.1
     - 127.0
   * - CPU minutes
     - 11.63
     - 11.57
     - 13.72

The chain's schematic alone, without its wiring (codes 0, 1, 2, 16, 17 and
every tap's first and last code, design runs), reads a tap of 49.1, 61.9
and 40.2 ps, a fine step of 1.875, 2.343 and 1.479 ps and a range of 794.9,
1000.5 and 648.7 ps at tt, ss and ff: a tap of 26.2 to 27.2 fine steps and
boundary steps of -9.0, -10.8 and -5.7 ps. The sizes are set for the drawn
wiring (15 to 16% of the extracted tap, while the fine step moves by under 0.3%), so
only the extraction meets the step row, and every bench of
``signoff/gamrel.toml`` that holds the DTC simulates the extraction.

Against the multiplexed line's schematic in the CI of e63d7ce (tap 54.3,
70.4 and 43.4 ps, fine step 1.82, 2.33 and 1.42 ps, range 871.1, 1128.4 and
692.2 ps, largest step 2.22, 2.49 and 1.50 ps) the chain's extraction has a
6 to 10% longer tap and a 3 to 5% longer fine step; its largest steps are
fine steps, not boundaries, except at ff.

The table's runs now take the rising edge alone: the reference rises once
and each run stops when the output has risen. With the chain's falling edge
at about twice its rising tap a cell, the runs with both edges took 19.0
CPU minutes for the 512 codes at tt. The power comes from eight runs of both
edges over complementary code pairs (0 and 511, 85 and 426, 170 and 341, 255
and 256), whose mean equals the mean over all codes for an energy linear in
the cells that carry the edge and in the set fine bits.


**Reset gain and ratio on the extraction.** The model bench reads gain 1451,
1154 and 1827 and ratio 246, 246 and 256 at tt, ss and ff on the extracted
table. The lock time from reset at tt is bimodal in the reset word: 35.7 or
about 44 us (model, 2.97 GHz channel). Before the sampler is centred the
gain LMS walks from the reset gain down by up to 17% (1451 to about 1200 at
tt), which lifts the phase error to 25 to 29 ps, and whether that walk
touches the 25 ps band of the settling criterion decides the mode: over
gains 1421 to 1481 and ratios 242 to 250 at tt, 18 of 35 words gave 35.7
to 35.8 us, among them 1451 with 248 and with 250, and the rest 43.2 to 44.5
us, among them 1451 with 246 (the converged tt values), which gave
44.5 us. With ratio 250 the logic bench's lms_gain_low case (start gain 0.7
times the truth) never held over 250 cycles within 4000 (gain walking from
1419 to 1460), while with 246 and 248 it held after 1250 and 1750 cycles. The
reset registers are gain 1451 and ratio 248: lock time 35.7, 38.1 and 36.3 us
at tt, ss and ff, and every logic case passes. The walk and its repair (the LMS
held until the sampler is centred, RTL and model) are in section 6.4.

**The loop on the extraction** (``signoff sim`` design runs, schematic
elsewhere): hold wander 13.3, 8.0 and 19.1 ps, start error 518.9, 519.4 and
532.5 ps, step error 2.1, 5.3 and 5.2%, power 19.1 mW at tt; settling run
15.2, 11.7 and 22.4 ps; in-lock run 10 cycles with no count error and no
correction of the wrong sign at each corner; fractional spur -42.6, -43.9
and -42.0 dBc. The clean-clone run of ``.ci/run`` on commit 6790fe3 gave
the same figures to the first decimal. There the loop bench took 48.1, 45.3 and 55.0 CPU minutes
against 34.3, 31.9 and 38.6 in the CI of d53d6f4 with the schematic DTC for
the same 101 200 time points (the extraction adds 64 devices and about
1 000 capacitors to the loop's netlist), the whole run about 315 CPU minutes
and 69.5 minutes of wall time, against about 234 and 49.4; the vco bench,
which holds no DTC, read 21 to 26% more than in that run
(``ci_cpu_budget``).

6. The drawn converter on every channel
=======================================

6.1 One reference edge per edge
-------------------------------

In the entry chain each cell passes w(k) = w(k+1) AND x(k), with the entry
gate x(k) = NAND3(ind, e1, e2). While the reference is high and the entry is
at cell s, the cells above s hold w = 1. When the tap code moves up to s'
then, cell s lets go at once while the new front needs s' - s cells to come
down, so w(s) to w(0) rise and fall again and ref_d can rise a second time.
With a first-order accumulator the tap steps up by about (1 - fraction) x 5.9
taps at every wrap. While the reference is low every entry gate is off
whatever the enables, so a code change then cannot make an edge.

**Edge bench.** ``benches/dtc_edges.py`` runs the converter's extraction
alone (``build/extracted/dtc.spice``, which ``make build`` writes with
``signoff extract signoff/dtc.toml dtc``, capacitance only). It is driven by
the loop's reference (a sine through 50 Ohm squared by kit cells) and loaded
as in ``circuits/synth.spice``: the PFD and the sampler, each with the
divider on its other input, the ref_d wire, about 150 fF of pump switch gates
on each detector output, and the clock pins of five kit negative-edge flops
(sky130_fd_sc_hd__dfrtn_1). The bits c4 to c8 come from kit flops whose data
come from sources through kit poly and kit buffers, and c0 to c3 stay low.
The flops are clocked in one of two ways:

- on the divider's falling edge (positive-edge flops on the divider's
  inverse), the timing before this change: the divider rises with ref_d, at
  each code's static delay, and stays high for 8 oscillator periods at
  2.95 GHz;
- on the falling edge of ref_d (the five dfrtn_1 flops themselves).

One run holds twelve reference edges, so that each of the six upward steps
(tap 0 to 15, 0 to 5 and 1 to 4, each with c4 set and with c4 cleared at the
same moment) is reached from a downward step. ``gamrel/edge_count.py``
counts the rising crossings of ref_d at vdd/2 in each reference period and
reads the sag, the deepest fall of ref_d while the reference is high, which
shows a runt that does not cross. A run passes with exactly one rise in each
period, each delay within two fine steps of the converter's static table at
its code (``gamrel/dtc_fit.py`` runs at the same codes and corner, after the
offset common to every edge is taken off), every upward step's code change
in the phase of its timing, and the divider within 0.4 ns of ref_d. The
delays must lie within a fine step of the table's own runs, so the run keeps
the table's truncation-error settings with chgtol at 3 fC: the loop's
settings under a 10 ps cap put up to 5.6 ps of error on a fifteen-tap step.

**Code register on the divider's falling edge** (``make dtc-edges-divider``,
commit 8f2363e, extracted layout, design runs). The code moved 3.70 to 3.80,
3.86 to 3.98 and 3.62 to 3.69 ns after the reference rose at tt, ss and ff.
The table below gives the rising edges of ref_d in the reference period of
each step, with the sag of a period that held one edge.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - tap 0 to 15, c4 set
     - 2
     - 2
     - 2
   * - tap 0 to 15, c4 cleared
     - 2
     - 2
     - 2
   * - tap 0 to 5, c4 set
     - 1 (sag 38 mV)
     - 1 (2 mV)
     - 2
   * - tap 0 to 5, c4 cleared
     - 1 (sag 54 mV)
     - 1 (2 mV)
     - 2
   * - tap 1 to 4, c4 set
     - 1 (sag 52 mV)
     - 1 (2 mV)
     - 2
   * - tap 1 to 4, c4 cleared
     - 1 (sag 211 mV)
     - 1 (2 mV)
     - 2
   * - CPU minutes
     - 2.17
     - 2.27
     - 2.08

Every step of fifteen taps gave a second edge at each corner, and at ff
every step of three taps or more. The steps that a first-order word takes
(at most about 5.9 taps) gave second edges at ff, and at tt runts of up to
211 mV. Cause: the code register followed the divider, whose falling edge
lands while the reference is high. Fix: the code register, all nine bits,
loads on the falling edge of ref_d (``rtl/gamrel_frac.sv``), after the
falling edge has left the chain and about 3 ns before the next rising edge.

**Code register on the falling edge of ref_d** (``make dtc-edges`` at tt, ss
and ff, and ``benches/dtc_edges.py --timing refd --crossing all`` at the
crossings, which ``make crossings`` runs; commit 8f2363e, extracted layout,
design runs). Every step gave exactly one edge, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steps with one edge
     - Largest sag (mV)
     - Code change after the reference rose (ns)
     - Delay against the table (ps)
     - Fine step (ps)
     - CPU minutes
   * - tt
     - 6 of 6
     - 1
     - 6.49 to 6.61
     - -0.59 to 1.22
     - 1.88
     - 1.51
   * - ss
     - 6 of 6
     - 1
     - 6.81 to 6.96
     - -0.73 to 1.19
     - 2.35
     - 1.53
   * - ff
     - 6 of 6
     - 4
     - 6.29 to 6.38
     - -0.46 to 0.43
     - 1.48
     - 1.98
   * - ss_cold
     - 6 of 6
     - 0.4
     - 7.02 to 7.18
     - -0.73 to 3.10
     - 2.30
     - 1.31
   * - ff_hot
     - 6 of 6
     - 3
     - 6.29 to 6.40
     - -0.36 to 1.40
     - 1.77
     - 1.29
   * - ss_passives_low
     - 6 of 6
     - 0.6
     - 6.79 to 6.94
     - -0.78 to 1.43
     - 2.35
     - 1.23
   * - ff_passives_high
     - 6 of 6
     - 3
     - 6.30 to 6.39
     - -0.28 to 1.46
     - 1.48
     - 2.76

**The static table on such words.** Right after every step, fifteen taps
included, the delay of each edge lies within 1.5 ps of the static table at
its code (under one fine step) at tt, ss, ff and three crossings, so the
code-to-delay table that the model carries holds on words with large tap
steps. At slow, 1.71 V and -40 C (ss_cold) code 16 read 3.1 ps off the
table right after a fifteen-tap step down, and 2.0 ps with the table's own
settings (chgtol 0.2 fC), while the same code
after a five-tap step read on the table: the chain remembers its last edge
by about 2 ps (0.9 fine steps) where it is slowest.

Three faults of the bench itself were met and mended while it was written:

- The last reference period was judged over 4.0 ns after the reference's
  crossing, and at ss_cold the squared reference crosses so late that the
  run ended 3.98 ns after it. The last period is now judged over 3.5 ns.
- The delay tolerance was first one fine step, and the memory above failed
  ss_cold by 0.8 ps. The tolerance is two fine steps, eight times below the
  nearest wrong code of the sequence (16 fine steps).
- A divider placed at the tt lag of the squared reference lies 0.15 ns
  early or late at ss and ff and 0.28 ns early at ss_cold, so the divider is
  held within 0.4 ns of ref_d and the phase of each code change is checked
  apart.

**Early start on a large-jump word.** ``benches/early_start.py`` now runs the
converter's extraction on fraction 0.3, the largest fraction in tenths whose
wraps step the tap up by four taps or more at the reset gain and ratio
(1451 and 248, 5.85 taps an oscillator period). Its five reference edges take
codes 0, 130, 75, 18 and 149 (taps 0, 4, 2, 0 and 4), two upward steps of
four taps. With a periodic divider the lead read 1.10 to 1.37 ns against the
1.0 ns asked at tt, because the word spans four taps of delay. The divider
now rises at each code's static delay less the lead, with the codes from the
model's bit-exact accumulator (the run checks the taps it reads against
them), and the lead reads within 0.03 ns at tt. The run also counts the
second rising edges of ref_d in each period and the code changes made while
the reference is high (from its rising crossing until ref_d has fallen), and
fails on either. A 50 ps cap on the time step replaces the 10 ps cap: the
delays moved by under 6 ps and the run took 2001 points against 5391.

The table below gives the run with the divider 1 ns early
(``python3 benches/early_start.py --corner X --check``, commit 50c878c,
extracted layout, design runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lead read (ns)
     - 0.98
     - 1.14 to 1.15
     - 0.85 to 0.86
   * - missing, extra and second edges
     - 0
     - 0
     - 0
   * - upward steps of four taps or more
     - 2
     - 2
     - 2
   * - code changes while the reference is high
     - 0 of 4
     - 0 of 4
     - 0 of 4
   * - code change after the reference fell (ns)
     - 1.08 to 1.50
     - 1.37 to 1.94
     - 0.88 to 1.23
   * - CPU minutes
     - 0.70
     - 0.65
     - 0.91

``make test`` runs it at tt with the divider 1 ns early, 3.2 ns early and
2.35 ns late, the leads at which a code moved on the divider's falling edge
landed while the rising or the falling reference edge was inside the
converter. The planted patch ``tests/faults/dtc_code_divider_edge.patch``
puts the tap bits back on the divider's falling edge. On this word at tt it
gives no second edge, but every tap change comes 2.68 to 2.95 ns after the
reference rose, five while the reference is high, so the run at tt prints
``early_start = FAIL`` (0.70 CPU minutes); it is the [[fault]]
``dtc_code_divider_edge`` of ``signoff/gamrel.toml``.

**In-lock run on a large-jump word.** At each wrap the tap steps up by about
(1 - fraction) x gain / ratio taps, where the in-lock run takes gain and
ratio from its own path fit at the corner: 5.9 taps an oscillator period at
tt and 4.7 at ss. With fraction 0.3 the ten cycles held four steps of four
taps or more at tt and ff but only one at ss (``signoff sim
signoff/gamrel.toml inlock``, commit 50c878c, DTC extracted, schematic
elsewhere), and every row was met at each corner, ff included, where a
second edge of ref_d at every wrap had stopped the same run while the code
moved on the divider's edge (DR-22). The run now takes fraction 0.12 (2.912 GHz, Nint 29), whose
ten cycles hold two such steps at every corner, the second in the ninth
cycle. The table below gives the runs of commit 9ccc2c1 (``signoff sim
signoff/gamrel.toml inlock --corner X``, design runs, DTC extracted,
schematic elsewhere).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cycles judged (lock_inlock_cycles)
     - 10
     - 10
     - 10
   * - count errors (lock_inlock_count)
     - 0
     - 0
     - 0
   * - corrections of the wrong sign (lock_inlock_sign)
     - 0
     - 0
     - 0
   * - upward tap steps of four or more
     - 2
     - 2
     - 2
   * - phase error (ps)
     - -26.2 to 30.4
     - -83.4 to 30.0
     - -24.7 to 30.8
   * - time points of the main run
     - 13 319
     - 11 411
     - 20 224
   * - CPU minutes
     - 8.67
     - 7.14
     - 10.88

With fraction 0.3 the runs took 8.70, 8.89 and 12.91 CPU minutes for 13 359,
11 416 and 20 237 time points, so the word does not change the run's cost;
the CPU minutes of these design runs were read on a shared, loaded machine.

``make test`` now runs the edge bench at tt (1.22 CPU minutes in the
``make test`` of commit bac4a78, which took 5.4 CPU minutes in all) and the
three early-start runs on the extraction (0.40, 0.56 and 0.54 CPU minutes,
after one run of the word's static delays, against 0.56, 0.54 and 0.61 on
the schematic with a 10 ps cap before).

6.2 Tap ratio over the corners and crossings
--------------------------------------------

In binary order the step from code 32k+31 to 32(k+1) is the tap less 31
fine steps. A tap of at most 31.0 fine steps leaves one fine step of the
field to spare, and a boundary step within 3 ps then needs a tap of at
least 31 - 3/f fine steps for a fine step of f ps. For the fine steps of
the present drawing the window runs from 29.3 to 31.0 fine steps at tt,
from 29.6 at ss, 29.7 at ss_cold and 28.9 at ff, so it is 4 to 7% wide.

``make crossings`` now runs the converter on the capacitance-only
extraction that ``make build`` writes (``signoff extract signoff/dtc.toml
dtc``), never on the schematic, whose chain is sized for the drawn wire.
``benches/sweeps/dtc_ratio.py`` reads the rising delay of codes 0, 1, 2,
4, 8, 15, 16, 17 and every tap's first and last code, and the falling
delay of code 511 in a run with the reference's 5 ns high time. The tap is
the mean step between the taps' first codes and the fine step the mean
over the taps of the last code less the first over 31. The crossings
ss_passives_low and ff_passives_high hold the process, supply and
temperature of ss and ff, and the converter holds no kit resistor or
capacitor, so they read exactly as ss and ff.

**Tap longer than the fine field on the extraction.** The drawing of
commit 1a5a217 was run with the sweep at tt, ss, ff, ss_cold and ff_hot
(design runs, capacitance-only extraction). The table below gives its
figures.

.. list-table::
   :header-rows: 1

   * - Figure (commit 1a5a217)
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - tap in fine steps
     - 30.78
     - 30.82
     - 32.12
     - 33.61
     - 31.34
   * - largest boundary step (ps)
     - -0.52
     - -0.53
     - 1.77
     - 6.20
     - 0.66
   * - falling delay of code 511 (ns)
     - 2.37
     - 3.13
     - 1.87
     - 3.08
     - 2.28

At ff and at both crossings the tap spans more than 31 fine steps, and at
ss_cold more than the whole field, so the boundary step of 6.2 ps breaks
the step row there. ``dtc_ratio.py --parts`` splits the tap into cell 0's
NAND2 rise and inverter fall on code 32, and the fine step into the growth
of each fine-path stage's delay from code 0 to code 31 (the driver from wo
to the fine node, ob, and out). The table below gives these parts for the
drawing of commit 1a5a217.

.. list-table::
   :header-rows: 1

   * - Part (ps, commit 1a5a217)
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - NAND2 rise
     - 37.77
     - 45.44
     - 32.79
     - 50.63
     - 35.38
   * - inverter fall
     - 20.46
     - 27.57
     - 15.18
     - 27.31
     - 20.42
   * - fine step, driver
     - 1.556
     - 1.826
     - 1.316
     - 2.062
     - 1.401
   * - fine step, ob
     - 0.256
     - 0.443
     - 0.112
     - 0.217
     - 0.310

The NAND2's rise keeps 24.3 to 25.3 times the driver's part at all five
points, since both are a PMOS pull-up on a gate load. The inverter's fall
moves from 11.5 to 15.1 times it, hot and slow against fast and cold. The
ob part, the later switching of ob under the slower fine edge of each set
unit, is 7 to 19% of a fine step and moves most: it falls at ss_cold as
the driver's part grows, so there the fine step is short for the tap.
The fix lowers ob's switching level (n 1.68 against p 1.26, before n 0.84
against p 1.68), so that ob switches before the fine node's half swing and
its part falls to -1 to 10% of a fine step, and sets the driver's pull-up
(3.36, before 3.78) so that the fast corner stays with tt. The chain's
NAND2 p and inverter n grew to 2.52 and 3.36 (1.78 and 2.52 before), which
shortens the tap to 53.1 ps at tt, so that 3 ps is 1.7 fine steps there
instead of 1.6, and its NAND2 n and inverter p to 1.68 for the falling
edge. The units were then set to 1.37 um, which centres the taps in the
window.

The attempts below were made on copies of the extraction with devices
resized by role, as ``dtc_ratio.py --resize`` makes them (the drawn wire
kept, the output cell's inverter left at n 2.52 in the last two rows), and
read at codes 0, 31, 32, 480 and 511 only (tap over 15 taps, fine step over
31 codes). Each row gives the tap in fine steps at tt, ss, ff, ss_cold
and ff_hot. The spread is the largest over the smallest.

.. list-table::
   :header-rows: 1

   * - Change from the drawing of 1a5a217
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - spread
   * - none
     - 30.78
     - 30.81
     - 32.13
     - 33.61
     - 31.34
     - 9.2%
   * - inverter n 1.68
     - 31.48
     - 31.99
     - 32.45
     - 33.89
     - 32.16
     - 7.7%
   * - ob n 1.26
     - 31.99
     - 32.20
     - 33.25
     - 33.86
     - 32.92
     - 5.8%
   * - ob n 1.68, p 1.26
     - 33.18
     - 33.52
     - 34.30
     - 34.22
     - 34.66
     - 4.5%
   * - the same, driver 2.52
     - 22.10
     - 22.56
     - 21.74
     - 22.70
     - 22.07
     - 4.4%
   * - the same, units l 0.18
     - 26.58
     - 27.20
     - 27.02
     - 27.73
     - 27.59
     - 4.3%
   * - ob n 1.68, p 1.26, driver 3.15, units 1.3
     - 31.50
     - 32.02
     - 31.74
     - 32.65
     - 31.92
     - 3.6%
   * - the same with NAND2 p 2.52, inverter n 3.36, units 1.17
     - 29.63
     - 30.04
     - 29.43
     - 30.48
     - 29.92
     - 3.6%
   * - the same with NAND2 p 3.2, inverter n 4.2, units 1.05
     - 29.71
     - 30.14
     - 27.57
     - 30.73
     - 29.63
     - 11.5%

A lower ob level trades the cold points against the hot ones, and the
driver's strength moves ff and ff_hot against tt. No change moved tt off
the bottom of the spread, so the design centres tt near 29.6 fine steps,
where its boundary step is about -2.5 ps. The largest chain cells were
rejected, since their tap at ff fell to 33.6 ps against a fine step that
did not follow. The unit length of 0.18 um changed the spread little and
gave a larger fine step than the tap needs.

**Figures of the built drawing.** The 512-code table on the extraction
(``signoff sim signoff/gamrel.toml dtc --corner X``, design runs of commit
dbc12ad, not a sign-off) and the sweep at every crossing (``make
crossings``, converter part alone with ``--bench dtc``, commit 07a20d3,
whose circuit and drawing are those of dbc12ad) are given below, all on the
capacitance-only extraction. The largest step at the crossings is taken
over the sampled codes' adjacent pairs, and the falling delay at tt, ss and
ff comes from the sweep.

.. list-table::
   :header-rows: 1

   * - Figure (capacitance-only extraction)
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - ss_passives_low
     - ff_passives_high
   * - tap (ps)
     - 53.06
     - 66.44
     - 43.13
     - 70.65
     - 50.89
     - 66.44
     - 43.13
   * - fine step (ps)
     - 1.790
     - 2.210
     - 1.448
     - 2.338
     - 1.669
     - 2.210
     - 1.448
   * - tap in fine steps
     - 29.65
     - 30.06
     - 29.80
     - 30.22
     - 30.49
     - 30.06
     - 29.80
   * - largest boundary step (ps)
     - -2.50
     - -2.18
     - -1.80
     - -2.03
     - -0.93
     - -2.18
     - -1.80
   * - largest step (ps)
     - 2.50
     - 2.37
     - 1.80
     - 2.39
     - 1.74
     - 2.33
     - 1.80
   * - range (ps)
     - 851.3
     - 1065.1
     - 691.9
     - 1132.2
     - 815.1
     - 1065.1
     - 691.9
   * - falling delay of code 511 (ns)
     - 2.26
     - 2.97
     - 1.78
     - 2.90
     - 2.20
     - 2.97
     - 1.78
   * - weight of c4
     - 1.010
     - 1.010
     - 1.015
     - 1.013
     - 1.011
     - 1.010
     - 1.015
   * - spread of the fifteen taps (ps)
     - 0.23
     - 0.31
     - 0.12
     - 0.34
     - 0.18
     - 0.31
     - 0.12
   * - power (uW)
     - 131.0
     - 120.7
     - 141.4
     - not run
     - not run
     - not run
     - not run
   * - CPU minutes
     - 17.02
     - 17.76
     - 18.73
     - not run
     - not run
     - not run
     - not run

Every tap spans 29.6 to 30.5 fine steps, and every boundary step lies
within -2.5 to -0.9 ps. The weight of c4 is code 16's delay over the sum
of codes 1, 2, 4 and 8 plus one fine step, each less code 0's. The falling
edge of the longest code leaves the converter at most 2.97 ns after the
reference falls, so with ref_d falling at 5 ns plus that delay about 2 ns
remain for the code register, the decoders and the entry gates before the
next rising edge. The ratio that calibration needs therefore lies near
237 to 244 (29.6 to 30.5 fine steps in 6.3 fixed point), inside the ratio
register's limits of 192 and 256 with at least 44 and 12 codes to spare.
The model bench on this drawing (``signoff sim signoff/gamrel.toml model
--corner X``, design runs of commit b98b677, model from schematic blocks
with the DTC's extracted table) gave the figures below, with those of the
drawing of commit 1a5a217 from section 6.4 in brackets.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ff
   * - trained gain and ratio
     - 1515, 236 (1439, 246)
     - 1214, 238 (1150, 245)
     - 1860, 236 (1825, 256)
   * - lock_time from the reset registers (us)
     - 36.05 (35.70)
     - 38.08 (38.25)
     - 37.35 (37.05)
   * - frac_spur (dBc)
     - -43.54 (-45.68)
     - -48.32 (-44.24)
     - -41.42 (-42.52)

The trained ratio at ff no longer rests on the clamp at 256. The reset
registers (gain 1451, ratio 248) were set for the previous drawing. With
gain 1515 and ratio 240 the model's lock time from the same records
(``gamrel_model.lock_time_us`` as the model bench calls it) is 35.68, 38.28
and 37.15 us at tt, ss and ff, against 36.05, 38.08 and 37.35 us from the
present registers, so either word locks within the stretch row. The reset
table is not changed here.

**Code changes on the falling edge of ref_d.** ``make dtc-edges`` and
``benches/dtc_edges.py --timing refd --crossing all`` (section 6.1, design
runs of commit b98b677 on this drawing's extraction) gave one ref_d edge for
every step at tt, ss, ff and the four crossings, no missing or extra edge,
and every delay within 1.3 ps of the static table. The code changed 6.26
to 6.36 ns after the reference rose at ff and ff_hot, 6.46 to 6.56 ns at
tt, 6.76 to 6.90 ns at ss and 6.97 to 7.12 ns at ss_cold, 2.88 ns or more
before the next rising edge. The runs took 2.09, 2.31 and 2.09 CPU minutes
at tt, ss and ff and 9.0 for the four crossings.

The dtc bench's CPU minutes above came while the machine carried up to
eight other simulations, and read 17.0 to 18.7 against 11.6 to 13.7 for
the drawing of section 5.4 on a quieter machine. Run side by side on the
same machine, the sweep at ff and tt took 2.12 CPU minutes on this drawing
and 2.21 on that of 1a5a217, so the bench itself is not slower. The
converter's device count is unchanged (321 in the schematic, 329 in the
extraction, where the wide switch inverters of c3 and c4 are drawn as
fingers), and its extraction has 1 018 capacitors against 1 043.

6.3 Fine-field gates and a resistive extraction
-----------------------------------------------

Each fine bit's units were joined by a poly bar in the row's middle,
contacted at one end, and each unit's gate ran about 3 um of poly down to
it. The bar now runs 0.35 um below the units' diffusion and carries a poly
contact, li and an mcon at every second gate, under a met1 strip on the
fine node, so each unit gate is reached through about one square of poly.
The chain row and the fine row now place their devices against the row's
middle, where the gate contacts are, instead of against the rails.
``tests/test_dtc_layout.py`` measures the straight distance from every gate
to the nearest contact on its own poly, in gate lengths of 0.15 um, and the
table below gives it for both drawings.

.. list-table::
   :header-rows: 1

   * - Gates
     - commit 1a5a217
     - this drawing
   * - chain NAND2 p (rising edge)
     - 3.2
     - 3.2
   * - chain inverter n (rising edge)
     - 2.7
     - 2.7
   * - chain NAND2 n (falling edge)
     - 14.8
     - 6.4
   * - chain inverter p (falling edge)
     - 10.4
     - 6.9
   * - fine units
     - 20.0 to 52.5
     - 1.8 to 2.8

The entry NAND3's gates read 1.6 to 16.5. The longest is the ind gate of
its PMOS, reached across the row from a contact beside the NMOS, which
carries only the falling edge and is common to every code. ``signoff run
signoff/dtc.toml`` on this drawing ends SIGNOFF PASS (Magic and KLayout DRC
clean, netgen match of 307 devices after merging, range 691.9 ps at ff, the
planted ``dtc_entry_short`` caught by LVS, its patch regenerated for the
moved lines). The area is 4632.2 um² against 4494 and the wiring 417.6 fF
against 454.6 (``dtc.area_um2`` and ``dtc.wiring_fF``).

**A resistive extraction.** A copy of ``signoff/dtc.toml`` with
``parasitics = "rc"`` under ``build/`` gave a netlist with 7 894 resistors
and 3 286 capacitors, which the sweep ran (design runs, commit 07a20d3).
The sign-off extraction stays capacitance only. The table below compares
the two extractions at tt for both drawings.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - 1a5a217, C
     - 1a5a217, RC
     - this drawing, C
     - this drawing, RC
   * - tap (ps)
     - 57.83
     - 69.68
     - 53.06
     - 72.00
   * - fine step (ps)
     - 1.879
     - 2.167
     - 1.790
     - 2.355
   * - tap in fine steps
     - 30.78
     - 32.16
     - 29.65
     - 30.58
   * - weight of c4
     - 1.010
     - 0.887
     - 1.010
     - 1.003
   * - largest boundary step (ps)
     - -0.52
     - 4.12
     - -2.50
     - -2.58
   * - largest sampled step (ps)
     - 2.01
     - 4.12
     - 2.50
     - 2.58
   * - spread of the fifteen taps (ps)
     - 0.22
     - 3.21
     - 0.23
     - 3.14

On the previous drawing the resistive extraction shows what the poly bar
did: c4 weighs 11% less than c0 to c3 plus one step, and the tap spans 32.2
fine steps with a boundary step of +4.1 ps. On the strapped field c4 weighs
within 0.3% of its share. Both drawings lose much more to the resistance
of li and poly in the chain and the fine path, which the capacitance-only
extraction does not see. In cell 5 the inverter's NMOS gate lies about
1.3 kOhm from the net y5 and its drain about 1 kOhm from w5, mostly along
li, and the fine driver's gate lies about 1.2 kOhm from the drain of the
stage before it. The
tap grows by 36% and the fine step by 32%. In both drawings the tap into
cell 9 reads about 1.6 ps longer and the next one about 1.6 ps shorter,
though the cells are one drawing. Magic's resistor network of the entry node n9 has
another shape than those of n8 and n10 (12.5 against 10.1 kOhm summed),
which the capacitance-only extraction does not show.

The resistive extraction of this drawing was run at ss_cold and ff_hot as
well, since those bound the window. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure, resistive extraction
     - tt
     - ss_cold
     - ff_hot
   * - tap (ps)
     - 72.00
     - 93.41
     - 68.29
   * - fine step (ps)
     - 2.355
     - 3.081
     - 2.169
   * - tap in fine steps
     - 30.58
     - 30.31
     - 31.49
   * - largest boundary step (ps)
     - -2.58
     - -3.47
     - 2.71
   * - falling delay of code 511 (ns)
     - 2.71
     - 3.46
     - 2.62

With the wire resistance the tap at ff_hot spans 31.5 fine steps, the fine
step at ss_cold reaches 3.08 ps, and the boundary into tap 10 there reads
-3.47 ps (-2.5 ps at the other boundaries), so neither the one spare fine step nor the 3 ps step would hold on
such an extraction. Carrying the chain's y and w nodes and the fine
driver's gate on metal instead of li is the next step for the drawing.
The resistive runs took 7.1 to 8.7 CPU minutes each against about 1 for
the capacitance-only ones.

6.4 Calibration before centring
-------------------------------

The sampler is now centred as soon as the first lock window counts 256
edges within one. The centring starts from the trim register, drops the
sampler window of 16 divider edges that is in flight, and then steps the
trim one code a window against the window's majority. Both LMS loops are
held until the majority first changes sign (or the trim reaches an end), and
then run while the remaining lock windows are counted. The trim keeps
tracking the majority in the meantime, since the loop's phase may still be
settling. When four good windows declare lock, the LMS stops, the centring
runs again from the trim reached, on the settled loop, and ends on its first
change of sign. The LMS then starts again in calibration (in gear 3 once it
has reached it). A lock window that is not good stops the LMS and the
centring, and the next first good window starts both again. The waits of the
two centrings are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 34 26 18

   * - Centring
     - Waits on
     - Bounded by
     - Status bit
   * - in lock, from the first good window
     - a change of the window majority or a trim end, before the LMS runs
     - lock declared, or the lock time-out (2000 cycles, back to kick)
     - trim at its end (5)
   * - in CENTRE, after lock
     - a change of the window majority or a trim end
     - 2000 cycles, on to calibrate
     - centre time-out (15), trim at its end (5)

A step lands within the first few of the next window's 16 edges, so that
window is mostly on the new trim and is used rather than dropped. One step a
window is needed for time: with a dropped window after each step the
centring at ss took until about comparison 670 after close.

**Walk before centring.** On commit 1a5a217 the LMS ran from the first good
window on the sampler's own offset, and the lock time from reset at tt was
35.7 or about 44 us with the reset word (section 5.4). The model's LMS voted
on every edge, while ``gamrel_div_domain`` runs it only when the sampler
toggled in the present or the last window of 16 edges. A sampler far from
the loop's error never toggles, so the model's votes there followed the sign
of the regressor alone, which walked the gain from 1451 towards 1200. With
that gate added by hand to the model of 1a5a217 (design runs on the model
bench records of tt and ss), all 35 words at tt gave 35.67 to 35.88 us, but
ss gave 44.35 us against the 38.08 us printed, because the RTL held the LMS
until calibration on a sampler that never toggled. The bimodal lock time was
the model's, and the figure at ss came from votes that the RTL does not
make. In the part a walk remains possible wherever the sampler toggles before
it is centred (an offset within the sawtooth, or noise), hence the hold.

The model now carries the gate (``window_edge``), and
``tests/test_model_logic.py`` compares its gate, window index and majority
with ``gamrel_div_domain`` in Icarus on each of 2002 edges of sampler runs 1
to 64 edges long. The sequencer's centring runs inside the edge loop
(``centre_window``, ``simulate(centring=...)``) at 4 ps a trim code about the
sampler's own offset (taken as zero), each step taking effect from the
comparison after its window. The few cycles that a window takes to cross
into the reference domain are left out. ``lock_run`` is one such run from
the released preset, and ``lock_time_us`` takes its settling.

**Attempts.** The sequences below were tried on the model with the gate
(design runs on the ss record of the model bench, where the reset gain of
1451 is 26% above the converter's 1150). The offsets were set from 60 ps
below to 60 ps above the loop's settled phase error of -52.1 ps. Rows marked
by hand ran with the sequence changed in a copy of the model.

.. list-table::
   :header-rows: 1
   :widths: 52 18 30

   * - Sequence
     - Lock time, sampler offset 0
     - Worst over the offsets
   * - as on 1a5a217 (by hand, the gate added)
     - 44.35 us
     - not run
   * - centring from the first good window, a dropped window after each
       step, ended on the first change, no second centring (by hand)
     - 40.05 us
     - not run
   * - the same with one step a window (by hand)
     - 38.45 us
     - 70.0 us (5 ps below)
   * - the same with a second centring after lock (commits 471ca44 and
       fd12e84)
     - 38.25 us
     - 40.08 us (40 ps below)
   * - the same ended on the second change of sign (by hand)
     - 38.45 us
     - 46.05 us (40 ps below)
   * - the same ended on the third change of sign (by hand)
     - 38.58 us
     - 38.95 us (60 ps above)
   * - tracking through lock, the LMS from the first change, second
       centring after lock (built)
     - 38.25 us
     - 38.58 us (60 ps below and above)

**Centring ended on a settling loop.** A centring that ends while the loop
still settles leaves the sampler off the settled error. At an offset 5 ps
below the settled error (one centring only) the walk met the error at
-73.9 ps on comparison 384, 21.8 ps from where the loop settled. The LMS
then reduced the sawtooth only down to that bias, where the sampler stopped
toggling, and walked the gain and ratio along the line of constant delay to
1044 and the ratio's lower clamp of 192. With the second centring after
lock, an offset 40 ps below still ended the first centring on comparison 320
with the sampler about 40 ps from the settled error, and the error reached
23 to 28 ps from its mean until calibration (40.08 us). At ss the sawtooth of the reset
gain spans about 85 ps, so the majority of 16 edges flips on the sawtooth's
pattern as well as on the error, and ending on a later change of sign did
not cure it (46.05 us on the second change). A trim that keeps tracking
follows the settling error, and the LMS that runs behind it shrinks the
sawtooth, which makes the majority a sharper reading of the error.

**Ratio held too.** With the ratio LMS running from the first good window
and the gain held until the first centring ended (by hand, the sequence of
commit 471ca44, offsets from 60 ps below to 60 ps above the settled error at
tt, ss and ff), the ratio moved at most two codes before the centring ended,
since it moves once in 16 net votes, and the lock times did not change.
Votes taken on a sampler that is not yet centred carry a bias and nothing
that the ratio needs early, so both loops keep one run gate and
``gamrel_lms`` is unchanged.

**Results.** The model bench (``signoff sim signoff/gamrel.toml model
--corner X --out build/sim_model_X``, commit 84ecb9f, model from schematic
blocks with the DTC's extracted table) gave the figures below, with those of
commit 1a5a217 in brackets (the CI of 6790fe3 for frac_spur at ff). The
frac_spur figures moved with the gate, which stops votes on words and phases
where the sampler does not toggle.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (model)
     - tt
     - ss
     - ff
   * - lock_time from the reset registers (us)
     - 35.70 (35.70)
     - 38.25 (38.08)
     - 37.05 (36.25)
   * - frac_spur (dBc)
     - -45.68 (-42.59)
     - -44.24 (-43.93)
     - -42.52 (-42.0)
   * - trained gain and ratio
     - 1439, 246
     - 1150, 245
     - 1825, 256

``make lock-grid CORNER=X`` (commit 84ecb9f, on those records) ran the 35
reset words of section 5.4 (gains 1421 to 1481 and ratios 242 to 250), the
sampler's own offset from 60 ps below to 60 ps above the loop's settled
error (-35.96, -52.09 and -18.88 ps at tt, ss and ff) and three window
phases. Every case settles, and the spread is that of the settling itself,
as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Lock time (us, model)
     - tt
     - ss
     - ff
   * - 35 reset words
     - 35.67 to 35.88
     - 38.15 to 38.35
     - 35.85 to 37.05
   * - sampler offset within 60 ps of the settled error
     - 35.70
     - 36.78 to 38.58
     - 36.25 to 38.65
   * - window phase 0, 5, 11
     - 35.70
     - 38.15 to 38.25
     - 36.65 to 37.05

An offset beyond the trim's reach (64 ps down, 60 ps up at 4 ps a code)
ends both centrings at a trim end with the trim-end bit set, and the LMS
never runs on a sampler that never toggles. The trim's span is listed as
``bbpd_trim_span``.

The logic bench (``python3 benches/logic.py``, RTL of commit 8dc68b4 in
Icarus against the plant on ``tests/cases/plant_params_tt.json``) passed 19
of 19 cases in 1.85 CPU minutes with 0 unknown outputs in the reset test.
From the reset gain, 30% high and 30% low the gain and ratio settled at 1450
and 247, 1453 and 248, and 1449 and 247 (delay scale within 0.3% of the
plant's 1442), each holding still after 250 cycles, and the sampler offset
case centred at trim 14 against 14.5. The model's bit-exact tests against
Icarus (``tests/test_model_logic.py``), the window gate among them, pass.

**Ratio at the widest tap.** The case ``tap_31_steps`` stretches each tap
of the plant's converter to 31.0 fine steps, the most the fine field holds
with one code to spare, and calibrates from reset on fraction 0.3712 with
1 ps rms of sampler noise. Over 8084 edges the ratio read 248 at each read
(every 500 reference cycles) but the last, 247, off both clamps, with no
calibration failure and a stuck count of 0. The ratio limits are 192 and 256
in ``gamrel_lms``, ``gamrel_regs``, the model, the reset table's clamps,
``gamrel/logic_cosim.py`` and ``RATIO_LIMITS`` of ``benches/loop.py``, and
``tests/test_ratio_limits.py`` holds every copy to one pair. Taps of 29 to
31.5 fine steps (ratios 232 to 252) lie 40 codes above the lower limit and 4
below the upper, which is the fine field's 32 codes, so no limit moves. On
the present extraction the ratio trains onto 256 at ff, where a tap spans
32.1 fine steps (DR-23).

**Lock loss during a register read.** ``drifting_loop`` failed once the
lock windows moved with the new sequence: the loop's lock fell while the
case read a register, outside the harness's run steps, which alone counted
lock changes, and the case then stopped on the cleared flag with no loss
counted. The harness now watches lock on every reference edge.

The lock time's runs take 2 to 3 s more CPU a corner (two edge runs of
3044 comparisons, against runs of 1108 and 3000 before), and
``tap_31_steps`` adds about 0.25 CPU minutes to the logic bench.

6.5 CPU time of the benches
---------------------------

Every bench now prints its CPU time by group beside ``cpu_minutes``, as
``cpu_GROUP_minutes``, and the groups add up to ``cpu_minutes``. A bench
names its groups (block fits, the aiming runs, the main run, the model, the
jitter sources and so on) through ``gamrel/cpu.py``, and whatever runs
outside a named group is ``cpu_other_minutes``. The operating points of
every ngspice run form a group of their own (``cpu_operating_points_minutes``),
together with DC sweeps. ``spice.deck`` adds an rusage report before each
``reset`` and at the end of the control block, and ``spice.run`` fails when a
report is missing or garbled. ngspice's analysis times are wall-clock
seconds, which a loaded machine stretches, so the share of a run's wall-clock
time that its report gives to DC solutions (total analysis time less the
transient and AC times) is taken as their share of the run's CPU time.
ngspice's transient time excludes the transient's initial operating point,
which therefore counts among the operating points.

The split at tt is given below. Each figure comes from one ``signoff sim
signoff/gamrel.toml BENCH --corner tt`` run of this change (design runs, not
a sign-off), on this 8-core machine shared with other runs at a load of 4 to
8, with the DTC extracted wherever a bench holds it and every other block
from its schematic. A deck reads more CPU time the more runs share the
machine, most of all inside CI, where eight benches run at once. No run was
made on an idle machine. The loop bench took 51.1 CPU
minutes at tt in the run below and 42.1 here with less beside it (commit
1a5a217), 32.1 on another machine of this kind and 48.1 in the clean-clone
CI of 6790fe3. Its figures in the run below are those of 1a5a217 to the
last digit (hold wander 13.30 ps, start error 518.89 ps, step error 2.09%,
19.06 mW).

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Named groups (CPU minutes)
     - Operating points
     - Rest
     - cpu_minutes
   * - loop
     - fits 6.38, aim 1.46, main run 42.24, model 0.10
     - 0.91
     - 0.01
     - 51.10
   * - settle
     - fits 1.98, aim 0.08, main run 8.68
     - 0.27
     - 0.01
     - 11.02
   * - inlock
     - fits 1.22, aim 0.92, main run 4.88
     - 0.98
     - 0.01
     - 8.01
   * - dtc
     - table 14.90, energy runs 0.91
     - 0.70
     - 0.00
     - 16.52
   * - vco
     - band sweeps 3.16, start-up run 2.10
     - 0.32
     - 0.01
     - 5.59
   * - model
     - fits 1.09, DTC table 0.67, model 0.28, jitter sources 1.70
     - 0.41
     - 0.01
     - 4.15
   * - pump, one of eight samples
     - fits 0.35 to 0.39, main run 0.20 to 0.21
     - 0.09 to 0.12
     - 0.01
     - 0.66 to 0.70
   * - logic (no corner)
     - cases 1.54, reset test 0.00
     - 0
     - 0.00
     - 1.54

The dtc bench read 12.0, 13.5 and 16.5 CPU minutes at tt in three runs of
the same deck as the machine's load changed, so a figure of one run holds
to about a third.

**Where the time goes.** The loop bench spends 83 to 85% of its time in its
main run at every corner (design runs at tt, ss and ff). That run takes 101 191 time points, each at the
10 ps cap, with 3.67 Newton iterations a point, and device evaluation takes
76% of it and the matrix factor 6%. The kit's ``sky130_fd_pr__res_xhigh_po``
evaluates its body's voltage coefficient as an expression at every
iteration. In timing decks of 200 parts (tt, 20 ns at 10 ps) one such
resistor took 8.2 us of load an iteration, against 1.7 us for an
``nfet_01v8`` and 0.13 us for a ``res_high_po``. The loop holds 56 of them,
26 in bias_gen and 20 of those in the preset level legs, and a 20 ns window
of the tt loop deck ran its transient in 41.1 s instead of 57.5 s with their
voltage coefficients taken out (a throw-away deck). The settling run spends
79% of its time in its main run: 37 597 time points, 9 201 of them
rejected, and three quarters of the accepted ones lie in the 6 ns after
each reference edge, while the converter's and the detectors' edges run. Operating points take 4 to 5% of the dtc
bench and 12% of the in-lock bench, whose two runs each take about 2 500
iterations of gmin stepping, since its divider starts from its operating
point.

**Attempts.** The attempts below were each measured, and only the CPU report
itself was kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figures
     - Kept
   * - One set of block fits for a corner's loop, settle and in-lock decks
     - A throw-away configuration under ``build/`` (one corner, the loop
       filter as its cell) showed that signoff takes a figure
       ``settle.NAME`` only from a bench named settle ("there is no
       [[bench]] named settle yet"), and that two benches with one command
       run it twice, each in its own folder, so the fits cannot be shared
       without the benches sharing results
     - not built
   * - DTC table from one run a tap, the fine code stepped while the
       reference is low
     - 224.8 CPU seconds for the 64 codes of taps 0 and 15 at tt, against
       94.6 from an operating point a code. A code took 393 and 929 time
       points against 139 and 460, since each falling edge through the
       chain costs as many points as a rising one, while the operating
       points are 5% of the bench. The delays read 0.56 ps low on average
       and up to 0.74 ps off
     - no
   * - DTC at trtol 2
     - steps of taps 0, 1 and 15 moved by up to 0.35 ps
     - no
   * - Loop deck without the logic's three idle output buffers (pump_on,
       preset, lock)
     - 125.7 s against 126.2 s of analysis for a 60 ns window
     - no
   * - Loop deck at reltol 3e-3
     - 1.5% fewer Newton iterations in a 60 ns window
     - no
   * - Loop bench's oscillator fit in one settled run over the whole lock
       range (seven levels 0.15 V apart about vdd/2), since the first run of
       three levels missed the channel by 0.19 to 0.33 V at tt, ss and ff
       and a second run followed
     - 245 s against 272 s of settled runs at tt, but Kvco became the chord
       of a grid segment and step_error_pct moved from 2.1, 5.3 and 5.2% to
       5.3, 8.6 and 7.9% at tt, ss and ff (hold wander 13.9, 10.7 and
       19.6 ps)
     - no
   * - Settling run at xtrtol 7, as the loop deck
     - 15 894 time points against 37 597 and 261 s against 521 s of
       analysis at tt, but the behavioural divider's edges were placed so
       coarsely that the cycles counted between them were no longer whole,
       and the run's count check failed; xtrtol 3 failed the same way
     - no
   * - Settling run with gear integration
     - 54 780 time points and 13.3 CPU minutes of main run against 8.7,
       hold wander 12.7 ps against 15.2
     - no
   * - In-lock run at xtrtol 7, as the loop deck
     - 11 439 time points against 13 135 and 8.8 CPU minutes against 8.0
       (within the machine's noise); the phase errors moved from -27.8 to
       30.1 ps to -17.2 to 29.8 ps, and 2 comparisons lay beyond the 20 ps
       floor against 5
     - no
   * - vco bench's start-up run at the loop's tolerances
     - 1.70 against 2.18 CPU minutes, amplitudes 0.2 to 0.8% lower; KLU
       alone gave 2.33
     - no

**CI's CPU sum.** The CPU report adds an rusage report and an echoed line to
every ngspice run and reads them back, well under a CPU second a bench, and
no run changed, so the CI sum stays at about 315 CPU minutes on the CI of
6790fe3 and about 225 on the quieter machine. The loop's main runs alone
take 26 to 42 CPU minutes a corner on these machines, and nothing tried here
that keeps the run, its time step, its parts and its sources brings them
near 15. The
largest saving found lies in the parts: fewer or cheaper resistors than the
56 xhigh_po (the 20 preset level legs among them) would shorten every deck
that holds bias_gen or the oscillator. That is a change of the circuits,
which is not made here. ``loop_bench_time``, ``dtc_bench_time`` and
``ci_cpu_budget`` stay in ``signoff/pending``.

**Time limits.** Each bench's limit in ``signoff/gamrel.toml`` is now at least
three times its CPU minutes at its worst corner in the clean-clone CI of
6790fe3, where eight benches ran at once. The limits are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst corner in CI (CPU minutes)
     - Limit (minutes)
   * - vco
     - 7.9
     - 24
   * - dtc
     - 16.0
     - 50
   * - loop
     - 55.0
     - 165
   * - settle
     - 15.5
     - 47
   * - inlock
     - 12.6
     - 38
   * - model
     - 4.5
     - 15
   * - pump, a sample
     - 0.7
     - 3
   * - logic
     - 1.9
     - 6

6.6 The DTC word within a divider period
----------------------------------------

The word of divider edge k, x = g (1 - r) over the tap ratio p with the
truncation fed back, is now made over six divider edges in
``rtl/gamrel_frac.sv``, and each edge holds one short stage. A lead
accumulator runs six edges ahead of ``acc`` and holds 1 - r, so no
complement is taken on the way. Its wrap bits, six deep, give the modulus of
each edge, and ``acc`` itself serves only the residue that the LMS reads. The
stages are:

- the lead, 1 - r of edge k + 6 and its wrap
- the twelve shifted rows of g x (1 - r) compressed 3 to 2 down to a sum and
  a carry word
- their 36-bit sum
- tap bits 3 and 2 of the restoring division, against one, two and three
  times the ratio
- tap bits 1 and 0
- the gap (p - remainder), whether it is under one fine step, the fine code
  with and without a carry into it, and the top four bits that e must reach

The fed-back error e has 27 fraction bits. The ratio has none below 2^24, so
the low 24 bits of e never see the tap raised. They run as a plain
accumulator one edge ahead of the word and pass their carry on. The loop
itself is the top three bits, a 4-bit add and compare, which raises the tap
by one and clears the fine code where remainder + e reaches p below tap 15.
For ratios of 8 or more (one fine step a tap) the words equal those of the
floor division that the model carried before, bit for bit. The gain and the
ratio reach the word six edges after they change, and ``frac_edge`` in
``model/gamrel_model/logic.py`` keeps the same six-edge line.

**Start-up.** While the accumulator is held (``frac_on`` low) the lead
restarts from the reset residue every seven edges, and six edges later the
stages hold the words of edges 0 to 5. The accumulator starts only from a
full pipeline, so it may start up to six edges after ``frac_on`` rises,
where it started on the next edge before, and ``p`` and the code stay at 13
and 0 meanwhile. A change of the channel, gain or ratio while held starts
the fill again. The loop bench's loader (``rtl/sim/gamrel_logic_cosim.sv``)
ends its load on an edge that leaves the pipeline full, and
``gamrel_frac_cosim`` fills it on a 20 GHz clock of its own after reset, so
the deck's first divider edge starts the accumulator from its reset state in
both. The tests of the logic block in ngspice (``tests/test_logic_cosim.py``,
``tests/test_rtl_dr3.py``, ``tests/test_settle_bench.py``) read the same
words from the first edge as before. The loop, settle and in-lock benches
were not run on this change.

**Timing.** ``make timing`` synthesises ``gamrel_logic`` as the stock flow
would (SYNTH_ARGS -noabc, its adder and latch maps, its ABC speed script and
dont-use list) onto ``sky130_fd_sc_hd__ss_100C_1v60`` and reads OpenSTA with
every clock at 8 ns, ``refd_clk`` in phase with ``div_clk`` (the half-period
capture of the code register that holds in lock) and a 5% late derate, with
no placement and no buffering. The worst paths of design runs on commit
a2e5a3e, before the change, and on this change are given below.

.. list-table::
   :header-rows: 1

   * - Path (quick synthesis, ss)
     - Before (ns)
     - After (ns)
     - Allowed (ns)
   * - DTC word, divider edge to divider edge
     - 42.41
     - 7.29
     - 7.7
   * - DTC word to the code register (falling edge of ref_d)
     - 0.72
     - 0.72
     - 3.6
   * - Divider domain, worst
     - 42.41
     - 14.13
     - 7.7 and 3.7
   * - Reference domain, worst
     - 31.96
     - 31.90
     - 7.8
   * - Reset recovery, worst
     - 17.33
     - 17.72
     - -0.2 and -3.8

The worst path of the word is now the compression of the rows. The lead,
``acc`` and the low error bits follow at 6.8 to 7.2 ns, and every other
stage is under 6.3 ns. The divider domain's worst path starts at ``residue_q``,
launched on the falling edge of ref_d, and runs through the LMS's ratio hold
into its stuck count in half a period. It read 13.71 ns before the change,
hidden behind the word path, and it belongs to the LMS. The reference
domain's worst path runs through the pump-code comparisons, and the reset
recovery figures come from unbuffered reset nets. Both are later work. The
cell area grew from 91 857 to 102 313 um², and the accumulator from 73 to
423 flops, less the 24 of the divider domain's copy of the residue, which
the accumulator's own residue now serves.

Failures met on the way (``make timing`` design runs):

- **Product in one stage.** The 12 x 25 product took 15.6 ns from the lead
  (``gamrel_frac`` alone). It is now compressed in one stage and added in
  the next.
- **A pipeline that stands still.** The first fill held every stage with a
  clock enable until the accumulator ran. The enable reached about 400 flops
  unbuffered and read 8.9 ns (``gamrel_frac`` alone). The fill now repeats every seven edges with no
  enable, and the start waits for a full pipeline.
- **Gain straight from the LMS.** The rows took the LMS's gain flops, whose
  outputs carry three buffers of load, and read 8.2 ns. A local copy of the
  settings (``gain_seen``, which the fill compares too) feeds the rows, at
  the cost of one more edge of latency, six in all.
- **Modulus through the accumulator.** ``p`` took the carry of ``acc + frac``
  through the clamp of Nint + 1 and read 8.4 ns in the whole logic. The wrap
  bits of the lead now select between the two clamps of Nint.
- **Two adders in the loop.** With e + fraction and e - gap both 27 bits wide
  in the loop, the flow's full-adder extraction rippled them and the loop
  read 10.1 ns. The low 24 bits now run ahead as their own accumulator, and
  the loop is 5.9 ns.

**Model.** The model bench at tt (``signoff sim signoff/gamrel.toml model
--corner tt``, DTC table from the extracted layout) gave the figures below,
before the change on commit a2e5a3e and after it on commit f0b579d. Jitter
is an estimate.

.. list-table::
   :header-rows: 1

   * - Row (model, tt)
     - Before
     - After
   * - frac_spur (dBc)
     - -42.59
     - -42.97
   * - jitter, estimate (ps)
     - 0.394
     - 0.394
   * - lock_time (us)
     - 35.7
     - 35.7

The lock time from the model leaves out the wait of up to six edges
(0.06 us) at the start of the accumulator.

6.7 Reset registers, oscillator fit and the clean-clone run
------------------------------------------------------------

**Reset gain and ratio.** On the redrawn converter's extraction the model
bench reads a DTC gain of 1515, 1214 and 1860 and a trained ratio of 236,
238 and 236 at tt, ss and ff (``signoff sim signoff/gamrel.toml model``,
commit 4c54df8, model from schematic blocks with the extracted DTC table).
The registers now reset to the tt pair, 1515 and 236, and ``make
reset-table`` wrote ``rtl/gamrel_reset.svh`` from it. The logic bench's plant
(``tests/cases/plant_params_tt.json``) was regenerated by
``gamrel.plant_params`` from the same tt record, and every logic bench case
passes on it (19 of 19). With the gain LMS held until the sampler is
centred, the lock time from these registers is 35.71, 38.35 and 37.05 us at
tt, ss and ff.

**Oscillator fit.** The loop's fit chose the bank code from 1/f^2 linear in
the code but placed its first settled run from the frequency linear in the
code, about 17 MHz high in the middle of a 16-code gap, and the settled run
with the divider on reads 6, 12 and 13 MHz below the 4 ns scan at tt, ss
and ff. The first run's three windows (plus and minus 0.15 V) therefore
missed the channel at every corner and a second run of about 1.6 CPU
minutes followed. ``vco_fit.first_centre`` now takes the code's frequency
from 1/f^2 and, with the divider on, moves it down by ``SCAN_HIGH_HZ``
(10 MHz); one settled run brackets the channel at tt, ss and ff (design
runs of the loop's fit, commit 0ebcff1: 3.2, 3.3 and 3.9 CPU minutes against
3.7, 5.3 and 7.1 with two runs). The settle and in-lock fits take the same
1/f^2 placement without the shift. In the CI below the loop's block fits
took 2.5, 2.7 and 3.1 CPU minutes against 3.8 to 6.4 before.

**Clean-clone run.** ``.ci/run`` ran on a clean clone of commit 6cf3a74
beside ``../shared`` with an empty HOME (``env -u HOME CI=true bash
.ci/run``, 8 cores), from 06:00:49 to 07:09:50 (69.0 minutes of wall
time), exit 0. ``make test`` passed 1020 tests. ``signoff/dtc.toml`` ended
SIGNOFF PASS (321 devices and 13 ports in LVS, area 4632.2 um², wiring
417.6 fF, its planted fault caught). ``signoff/gamrel.toml`` ended SIGNOFF
OPEN with 23 of 26 spec items (only the flow rows, pending, fail) and 4 of 4
planted faults caught. The CPU minutes of its benches are given below with
those of the CI of 6790fe3; the sum fell from about 315 to about 297.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - CI of 6790fe3 (tt, ss, ff)
   * - loop (main run)
     - 45.6 (41.0)
     - 42.4 (38.1)
     - 50.5 (44.1)
     - 48.1, 45.3, 55.0
   * - dtc
     - 14.9
     - 14.4
     - 17.2
     - 14.2, 13.2, 16.0
   * - settle
     - 11.3
     - 11.2
     - 13.3
     - 11.5, 10.7, 15.5
   * - inlock
     - 8.7
     - 8.7
     - 11.9
     - 7.5, 7.3, 12.6
   * - vco
     - 5.7
     - 5.4
     - 6.9
     - 6.3, 6.0, 7.9
   * - model
     - 4.2
     - 3.6
     - 4.3
     - 4.5, 4.4, 4.5

The pump bench took 9.4 CPU minutes for its sixteen samples (10.5 before),
the logic bench 1.9, the four planted faults about 1.5 (0.3 for three
before) and the transistor checks in ``make test`` about 4 (about 3 before).
The dtc bench's table at tt from this run is drawn in
``doc/plots/dtc_tt.png``.

7. The whole specification
==========================

7.3 The packaged model
----------------------

The model installs with ``pip install ./model`` and runs without a circuit
simulator. ``gamrel_model.report(path, channel_hz)`` and ``python -m
gamrel_model PARAMS.json --channel F`` give the figures of any channel from
2.90 to 3.04 GHz from the record that the model bench writes at a corner.
``model/examples/channel_report.py`` prints them and draws the step response
and the phase noise by source (``doc/plots/channel_tt.png``). ``make run``
now runs the model bench at the corner and this example at 2.95 GHz, the
reset word's channel, and ``make loop`` runs the transistor loop.

**Record.** The bench's record (format ``gamrel-loop-params-2``) now also
holds the supply, the filter's C3, the scanned frequency of all 32 bank
codes at vdd/2, the six noise sources of the jitter estimate at the
2.97 GHz lock point, and for each stored channel the varactor load and the
pump currents at 0.45 V, at the lock vtune and at 1.35 V, which the bench
already measured for its lock-range rows. The bench's own figures are kept
beside them, so that a stored channel's report can be checked against the
bench. The record is now written after the noise sources. Records of the
first format still load their stored channels. The example record
``tests/cases/model_params_tt.json`` is written by ``make model-params``
from the model bench at tt (``signoff sim signoff/gamrel.toml model
--corner tt``, commit 441228b, schematic blocks with the extracted DTC
table). That run took 5.95 CPU minutes (fits 1.64, DTC table 1.28, model
0.40, jitter sources 2.04, operating points 0.58), against 15 allowed, and
its rows read as before: bandwidth 1.79 to 2.53 MHz, phase margin 60.4 to
67.0 degrees, jitter estimate 0.359 to 0.391 ps, fractional spur
-43.54 dBc and lock time 35.71 us (model, tt).

**Pump mismatch of the outer channels.** ``load_params`` gave every stored
channel the shared pump mismatch, which the bench takes from 2.97 GHz
(-0.0454), while the bench's own parameters of 2.90 and 3.04 GHz carry
-0.0396 and -0.0280. Only the edge-by-edge figures use the mismatch, and no
bench loaded the outer channels, so no recorded figure moved. A channel's
own mismatch now replaces the shared one.

**Channels between the lock points.** The bank code is the band search on
the scanned frequencies followed by the verify on the code's curve, and the
lock vtune, Kvco (parabola through the three nearest points) and pump code
come from that curve, each as the bench takes them. The tank's 1/f^2 is its
capacitance, to which the bank adds linearly in the code at any vtune, so a
code's curve between measured codes is interpolated in 1/f^2: the measured
codes' curves less their scanned 1/f^2, linearly in the code, plus the
code's own scanned 1/f^2. The varactor load, the up current per unit of
(2 + pump code) and the pump mismatch are read at the lock vtune on each
neighbouring channel's three points, piecewise linearly, and interpolated
linearly in frequency between the two channels. Each stored channel is
reproduced to rounding.

The interpolation was checked by leaving the middle channel out (model, on
the example record). Code 17's curve, found from codes 21 and 14 and the
scan, lies 2.52 to 2.62 MHz below the measured one (3.06 to 3.17 MHz with
1/f^2 linear in the code and no scan), about 38 mV of lock vtune. The load
at the 2.97 GHz lock vtune from the 2.90 and 3.04 GHz tables reads 0.529 pF
against 0.521 pF measured, the unit current 127.60 against 127.87 uA and
the mismatch -0.0485 against -0.0454. With these the bandwidth at 2.97 GHz
reads 2.081 against 2.086 MHz and the phase margin 63.32 against
63.38 degrees.

The report over the band is given below (model, tt, example record of
commit 441228b, design run of ``gamrel_model.report``). Jitter and spurs
are estimates. The spur is the worst over the bench's spur words on each
channel's curve, and at every channel it falls on the word 10 or 30 kHz
below an integer channel.

.. list-table::
   :header-rows: 1

   * - Channel (GHz)
     - Bank, pump code
     - Lock vtune (V)
     - Bandwidth (MHz)
     - Margin (deg)
     - Jitter, estimate (ps)
     - Spur (dBc)
     - Lock (us)
   * - 2.90
     - 21, 3
     - 0.703
     - 2.527
     - 60.53
     - 0.359
     - -43.47
     - 35.54
   * - 2.92
     - 20, 2
     - 0.732
     - 2.104
     - 63.59
     - 0.379
     - -43.25
     - 35.65
   * - 2.94
     - 19, 2
     - 0.755
     - 2.142
     - 63.45
     - 0.383
     - -41.94
     - 35.63
   * - 2.95
     - 19, 2
     - 0.897
     - 2.089
     - 64.39
     - 0.381
     - -39.26
     - 35.50
   * - 2.96
     - 18, 2
     - 0.773
     - 2.176
     - 63.31
     - 0.387
     - -41.51
     - 35.62
   * - 2.97
     - 17, 2
     - 0.643
     - 2.086
     - 63.38
     - 0.376
     - -43.54
     - 35.71
   * - 2.98
     - 17, 2
     - 0.785
     - 2.209
     - 63.12
     - 0.390
     - -45.41
     - 35.60
   * - 3.00
     - 16, 2
     - 0.812
     - 2.220
     - 63.09
     - 0.390
     - -44.59
     - 35.57
   * - 3.02
     - 15, 2
     - 0.841
     - 2.232
     - 63.06
     - 0.390
     - -46.33
     - 35.61
   * - 3.04
     - 14, 2
     - 0.865
     - 2.253
     - 62.94
     - 0.391
     - -45.81
     - 35.63

The spur row is read on the 2.97 GHz channel alone, and 2.95 GHz reads
4.3 dB above it, still 4.3 dB inside the specification's -35 dBc. The
noise sources are those of the 2.97 GHz lock point at every channel, as in
the bench. A report takes 10 to 15 s of one core, and about 10 s more where
the edge-by-edge model is first compiled.

**Fresh install.** ``tests/test_model_install.py`` copies ``model/`` and the
example record, creates a virtual environment, installs with ``pip install
./model`` from the index under an empty HOME and a PATH of the environment
alone (no ngspice on it), and runs the commands of the usage section of
``model/README.md``. On this machine the install took 16 s (numpy 2.4.6,
numba 0.68.1 and llvmlite 0.50.0 as wheels) and the whole test 70 s. The
test needs the package index, as CI's own install does.

7.8 Area and datasheet
----------------------

**Datasheet.** ``doc/datasheet.rst`` gives the design, pins, registers,
operating conditions, results with their sources and runs, start-up timing,
calibration, plots and area. Its area table (section 8) and its unmet figures
(section 9) are generated by ``gamrel/datasheet.py`` (``make datasheet``)
between marker comments, and ``tests/test_datasheet.py`` fails when either
differs from ``signoff/pending`` or ``circuits/*.spice``, so a change of
either needs ``make datasheet`` in the same commit. The figures of the
OpenROAD flow (routing, setup and hold slack, the logic's placed area and
power) are not yet built and are marked so.

**Device area.** ``gamrel/area.py`` (``make area``) counts the device area of
every block of ``synth`` through the hierarchy, once for each instance: gate
area for MOSFETs, plate area for MIM capacitors, body area for poly
resistors, junction area for diodes and emitter area for bipolars, with the
kit's standard cells counted through their transistors in the kit's cell
netlist. No layout factor is applied. The figures of ``make area`` on commit
7ca23fd are given below in um².

.. list-table::
   :header-rows: 1

   * - Block
     - MOS gate
     - MIM plate
     - Total
   * - ``loop_filter``
     - 9.9
     - 30462.6
     - 30484.8
   * - ``vco`` (core, bank, varactor, bias)
     - 956.5
     - 3980.6
     - 6362.5
   * - ``bias_gen``
     - 2132.7
     - 2481.1
     - 5303.3
   * - ``cp``
     - 2232.7
     - 2384.5
     - 4617.2
   * - ``divider``
     - 88.2
     - 511.0
     - 675.1
   * - ``lo_buffer``, ``bbpd``, ``dtc``, ``pfd``
     - 125.6
     - 288.9
     - 425.0
   * - ``synth``
     - 5545.5
     - 40120.7
     - 47879.8

The top's own three wire-load MIMs add 12 um². MIM plates are 84% of the
device area, and the filter's C1 (six 10 pF
plates, 29 872 um²) alone is 62%. The schematic DTC counts 321 devices, the
count that netgen matches on the drawn converter, and 70.1 um² of gate, against
4632.2 um² drawn (``dtc.area_um2``, CI 6cf3a74), 66 times as much. The coil
is a pi model of L, R and C outside every cell, with no kit device, and is
listed but not counted.

**Width over fingers.** The kit's MOSFET width is the total over its fingers
(BSIM4's W, which nf divides, as the drain areas of the netlists show, for
example w 48 and nf 8 with ad 7 in ``vco_core``). A count that took w as a
finger's width would read 286 569 um² of gate for ``synth``, 52 times the
5545.5 um² above, mostly from the pump's and bias generator's many-finger
mirrors. ``tests/test_area.py`` holds a small netlist with a hand-computed
answer in which nf, a repeated instance or a level counted twice would each
move the total. A multiplier on an instance (m or mult) is refused, since
the kit's mult scales only mismatch. An unknown device, an element that is
not a kit device outside the coil, or a garbled line fails the count rather
than adding nothing, and the kit's flops were refused until the rule for
their special_nfet devices was added.

8. Repairs on every condition
=============================

8.1 Last TSPC cell on warm silicon
----------------------------------

**Failing case.** With fast transistors at 1.89 V and 105 °C (low passives)
and with typical transistors at 1.89 V and 105 °C, the divider counted p in
place of 16 + p: 13 input periods where 29 was asked and 15 where 31 was
asked. The CML cell and the first two TSPC cells divided right, and the last
TSPC cell (modin tied to vdd, clocked at 350 to 450 MHz) gave one out edge
for each clk3 edge, so the chain counted 8 + 4 p2 + 2 p1 + p0. The corners put fast transistors at -40 °C and typical at
27 °C, and the crossings ran fast and hot only at 1.71 V, so no run met it.

**Cause.** The first stage of each TSPC flip-flop had its clocked PMOS next to
vdd and the data PMOS next to its output (x1, x2, x3). When q1b fell while the
clock was high, the data PMOS joined the stack node, still at vdd, to x1,
which rose to 0.71 V by charge sharing. On fast, hot silicon at 1.89 V that
turned the second stage's NMOS partly on, y1 fell from 2.01 to 0.69 V over
the long clock-high phase of the last cell, and q1b rose again within the same
clock cycle. The first two cells run two to four times faster, so y1 had no
time to fall far.

**Fix.** The clocked PMOS of each first stage now sits next to its output and
the data PMOS next to vdd, with every size unchanged. In the clock-high phases
where x1 must stay low it now peaks at 0.020 V, and y1 droops by at most
0.081 V (ff, 1.89 V, 105 °C, 2.40 GHz, where the phase is longest). The delay
from input to out is 7 to 10 ps shorter at the crossings and the divider's
power moves by less than 0.03 mW.

**Row.** ``benches/divider.py --drive synth`` drives the divider as the tank
does in ``synth`` (0.9 V a side about 0.6 vdd, through 99 Ohm of kit generic
poly on each side) and loads its output with the PFD flop, the logic's clock
buffer, the route MIM and the sampler. It holds the ratio at 29 and at 31 for
eight out periods each, and its count errors have a limit of 0. ``make
crossings`` runs it at 3.04 GHz at the four crossings and at ff_hot_high
(fast, 1.89 V, 105 °C, low passives) and tt_hot_high (typical, 1.89 V,
105 °C, nominal passives), and fails on any count error. The figures below
are from the schematic (design runs of ``crossings.py --bench
divider_synth``, commit 28ba3b2 with the cell before and after the fix).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Count errors, cell before
     - Count errors, cell after
     - Delay after, ratio 29 (ps)
   * - ss_cold
     - 0
     - 0
     - 735.4
   * - ff_hot
     - 0
     - 0
     - 552.2
   * - ss_passives_low
     - 0
     - 0
     - 728.2
   * - ff_passives_high
     - 0
     - 0
     - 447.8
   * - ff_hot_high
     - 45 (13 and 15 counted)
     - 0
     - 483.4
   * - tt_hot_high
     - 45 (13 and 15 counted)
     - 0
     - 533.2

**Sweep.** ``make div-sweep`` (``benches/sweeps/div_sweep.py``) runs the
bench's ratio sequence (29, 30 and 31 with every step between them) with the
synth drive at typical, slow and fast transistors with the passives following
them, at 1.71, 1.80 and 1.89 V, at -40, 27, 45, 60, 85 and 105 °C, and at
2.40, 2.90, 3.04 and 3.60 GHz, which reach beyond each corner's oscillator
coverage. On the fixed cell none of its 216 cases has a count error, the delay
lies between 439.7 and 744.3 ps and the divider's power between 3.74 and
4.88 mW (schematic, design run on commit 0f646f3 with the fixed cell, 167.7
CPU minutes and 28.2 minutes of wall time on six processes). On the cell
before the fix the same script fails fast and typical transistors at 1.89 V,
105 °C and 3.04 GHz. The in-lock bench at tt on the fixed cell (``signoff
sim``, design run) still reads 10 cycles, no count error and no correction
of the wrong sign.

**In-lock start at ff.** In the clean-clone CI of commit 909ae35 the
in-lock bench at ff did not finish within its 38 minutes. Its decks started
the divider from the operating point, and with the fixed cell at ff the
gmin and source stepping both failed and ngspice's transient operating point
did not end (the cell before the fix had converged there by true gmin
stepping alone). The in-lock decks now set the divider's latches as the loop
bench does, with its output just risen, so the next rising edge comes a
whole count after the logic leaves reset. ``signoff sim`` of the in-lock
bench then read 10 cycles, no count error and no wrong sign at tt, ss and
ff, with the start 16.0, 12.6 and 21.9 mV from the lock voltage (limit
30 mV) and 5.6, 5.8 and 8.5 CPU minutes (schematic, DTC extracted, design
runs).

**Example record.** ``make model-params`` on commit 7f6f90c rewrote
``tests/cases/model_params_tt.json``. Only the jitter sources moved: the
divider's share of the estimate at 2.97 GHz rose from 68.7 to 93.9 fs and
the total from 0.376 to 0.382 ps (model bench at tt, design runs on commits
0f646f3 and 7f6f90c, schematic, estimates). The fixed cell's edges did not
cause it. Its edge path still holds the same TSPC stages, but the tracer in
``gamrel/jitter.py``, which follows the input that crossed last, now enters
``cml2cmos`` through its weak keeper and counts the other side's two
inverters as well, so the estimate counts four more devices in series. The
report at 2.95 GHz reads 0.387 ps against 0.381 ps, with every other
figure unchanged.

8.2 Clean-clone run after the divider repair
--------------------------------------------

``.ci/run`` on a clean clone of commit 26b9638 (8 cores, empty HOME) passed
1128 tests, ``signoff/dtc.toml`` ended in SIGNOFF PASS and
``signoff/gamrel.toml`` in SIGNOFF OPEN with only the three flow rows open,
in 53.0 minutes of wall time. Every row met in the CI of 6cf3a74 is met
again. The figures that moved are lock_corners (14.1, 8.1 and 20.0 ps at
tt, ss and ff), model_agreement at ff (6.6%), lock_settle (11.0, 12.0 and
23.2 ps), lock_settle_start (499.7, 513.6 and 533.7 ps) and the jitter
estimate at tt (0.40 ps). The benches took about 237 CPU minutes (loop
105.6, dtc 38.2, settle 28.1, in-lock 23.8, vco 19.2, model 10.6, pump 9.9,
logic 1.6), against about 291.5 in the CI of 6cf3a74. The dtc bench, whose
decks did not change, took 17 to 20% less than there, so most of the fall
comes from the machine, and the in-lock bench's own share comes from its
start (section 8.1).

8.3 Near-integer channels calibrated from reset
-----------------------------------------------

The frac_spur row judged 17 spur words with a gain trained once on the
fraction 0.3712, so no channel ever ran from the reset registers. The model
bench now also runs eight channels within 2.6 MHz of an integer (2.9006,
2.9012, 2.9018, 2.9026, 2.9980, 2.9998, 3.0012 and 3.0020 GHz) from reset
through the sequencer's centring and calibration, 14 500 comparisons each,
and reads each channel's own tones from 100 us after calibration starts
(``gamrel_model.reset_spur_dbc``, 0.04 CPU minutes a corner). The row
misses there: -26.1 dBc at tt (3.0020 GHz, ``signoff sim`` of the model
bench on commit e866d2e) and -17.3 and -22.3 dBc at ss and ff (2.9998 GHz,
on the model bench records of commit a895cb9), against -35 dBc (model,
DTC table extracted, design runs).

**Cause.** On a channel near an integer the residue wraps every 50 to 500
comparisons, and each wrap steps the phase error by the gain error times
an oscillator period. The loop takes the step up within about ten cycles,
so between wraps the error sits flat, and the sampler's votes fall on each
wrap's first lobe. After lock the sampler is centred once more and its trim
then holds, up to one 4 ps step from the flat error. A lobe that moves
toward that threshold votes the gain until about half of the lobe's eleven
votes cross it, which leaves the step at about twice the threshold's offset
(8 ps, 2 to 5% of gain, -26 to -31 dBc). A lobe that moves away never
toggles the sampler, so the LMS stays held however far the gain is off (at
ss 2.9998 GHz the gain stays at 1339 against about 1200). With the LMS
stopped, the converter and the loop cancel the residue on these channels to
-47 dBc at the best gain, and every 20 codes of gain error from it adds
about 4.5 ps of step and 5 to 8 dB of spur.

**Attempts.** Each ran on 171 channels (0.2 MHz apart within 10 MHz of
2.90 and 3.00 GHz, 5 MHz apart over the range) at tt, ss and ff, on the
same records, in the model alone:

- Gain votes paired against the sampler's bit at the last dead edge, so
  that an offset threshold casts no vote: 2.9012 and 3.0020 GHz improved,
  but 2.9020 GHz fell to -27.6 dBc at tt, because a lobe on the far side of
  the threshold still reads nothing.
- Votes on a wrap's leading edges only (second section at least three
  quarters of the first): worst -24.0, -13.1 and -17.6 dBc. The offset's
  effect shrinks, but the blind side stays.
- The trim kept tracking through calibration: every channel met at every
  corner, worst -42.7, -43.7 and -40.9 dBc. The threshold then alternates
  about the flat error, so a lobe is read from either side. The logic bench
  failed lms_from_reset and lms_gain_low, whose gain and ratio must hold
  still over 250 cycles within 4000: the trim's steps toggle the sampler
  every window, and the LMS keeps moving by a step about the right gain
  (effective gain 1515 and 1510 against 1513).
- Tracking with paired votes, once with the trim of each bit known to the
  LMS: ss fell to -12.4 and -12.2 dBc.
- Tracking stopped 2000 or 4000 cycles into calibration: worst -27.9 to
  -31.9 dBc, the offset back once the trim holds.
- Leading-edge votes with the sampler re-centred after 32 or 128 windows
  without a toggle: ss still -13.1 dBc.
- Tracking with the sampler's changes in the first four edges of a window
  left out of the LMS's run gate: the model met (worst -40.8 dBc), but in
  the RTL the trim's step lands later than the fourth edge and the logic
  bench failed four cases.

**Fix.** The trim keeps tracking through calibration on a fraction word
within 2^20 of an integer (6.25 MHz), and nowhere else (``gamrel_sequencer``
leaves CENTRE on the first change of sign but goes on centring through
CALIBRATE, the model sets ``KEEP_TRACKING`` on the centring after lock).
The faults above reach 4.2 MHz from an integer at ss. On the busier words
beyond, a held trim leaves a filtered error, and a converged loop there
still reads a quiet sampler, which holds the LMS (the logic bench's
lms_from_reset, lms_gain_high and lms_gain_low cases on 0.537). The numba
functions of the model are now compiled once into the package's cache, which
takes about 6 CPU seconds from each later process, more than the near-integer
row and the new logic case add.

After the fix ``signoff sim`` of the model bench reads the eight channels
at -45.9 to -57.7 dBc at tt, -43.2 to -53.1 dBc at ss and -44.3 to
-72.8 dBc at ff, and the frac_spur row -43.54, -43.24 and -41.42 dBc with
the spur words, against -35 dBc. The lock time, bandwidth, margin and
jitter figures are unchanged (model, DTC table extracted, design runs).
``make spur-sweep`` on each of those records judged 161 of its 171 channels
(the other ten have no tone between 10 kHz and 10 MHz): worst -41.70 dBc at
tt (2.9992 GHz), -42.98 dBc at ss (2.9004 GHz) and -40.73 dBc at ff
(2.9008 GHz), none missed, about 55 CPU seconds a corner. The same channels
on the model before the fix, in 30 000-comparison runs, missed 7, 19 and 9
times, worst -25.9, -17.3 and -22.3 dBc. The logic bench passes its 20
cases, among them ``near_integer_channel`` (2.9012 GHz from reset: the trim
moved over codes 6 to 8 in calibration, effective gain 1541 against the
converter's 1541). ``tests/test_model_reset_spur.py`` holds three
ideal-converter cases with the sampler off its trim codes, which read -28
to -30 dBc with the trim held and now read below -40 dBc with the gain
within 1.5%.

8.4 Clean-clone run after the near-integer repair
-------------------------------------------------

``.ci/run`` on a clean clone of commit fe081e7 (8 cores, empty HOME) passed
1157 tests, ``signoff/dtc.toml`` ended in SIGNOFF PASS and
``signoff/gamrel.toml`` in SIGNOFF OPEN with only the three flow rows open,
in 45.2 minutes of wall time. The frac_spur row read -43.54, -43.24 and
-41.42 dBc at tt, ss and ff over its nine values a corner, the same as the
design runs of section 8.3, and every other figure repeated that of the CI
of 26b9638. The benches took about 202 CPU minutes (loop 90.5, dtc 34.2,
settle 23.6, in-lock 18.7, vco 15.6, model 9.8, pump 8.0, logic 1.6), and
the unchanged dtc bench 7 to 12% less than there, so most of the fall comes
from the machine.

8.5 Pump idle while vtune is preset
-----------------------------------

The logic's ``pump_on`` (the complement of ``preset``) reached no pin of
``synth``, and neither ``pfd`` nor ``cp`` had an enable. During the search and
verify the reference and the divider keep running, so the PFD pumped against
the divider's frequency error into the filter's input, and R1 and R3 pulled
vtune against the preset gates and the preset buffer. A design run at tt
(bias_gen, pfd, bbpd, cp at pump code 2 and loop_filter with the preset on,
the varactor and route on vtune, schematic) read the verify presets at 1.343 V
and 0.405 V for the 2.90 GHz channel on bank 21, where the divider runs 1.6%
fast and 0.77% slow, and the mid level 173 mV high at pump code 7 with the
divider 10% slow. The verify span was then about 0.25 V short of the 1.2 V
that the pump-code rule takes. Counts read there, on the bank curves of the
model bench's tt record, raised the pump code by one on 27 of 29 channels 5
MHz apart and put the bandwidth at up to 3.03 MHz (2.920 GHz, model). The
model bench had taken its counts from the oscillator curve at exactly 0.3 V
and vdd - 0.3 V, and the model's plant stops its pump while ``pump_on`` is
low, which the circuit could not do. Its three judged channels also sat at
2.49 to 2.55 MHz on code 3 at tt, so one count of window phase, worth about 8%
of the 12 to 13 counts of a verify span, could cross 2.7 MHz as well.

**Fix in the circuit.** The PFD's flops take their D from a new pin ``en``
(``circuits/pfd.spice``), and ``synth`` ties it to a new input ``pump_on``
from the logic. With ``pump_on`` low each flop loads a low on its next edge,
so neither output pulses and the current-steering pump keeps its whole current
in the dump node. In lock ``pump_on`` is high and the flops run as before, D
at the logic's high level instead of the supply, with the reset path
unchanged. Every bench that instantiates ``pfd`` drives ``en`` from a kit
buffer at the level that the logic holds there.

**The verify presets on transistors.** The model bench now runs
``gamrel/verify_preset.py``: bias_gen, pfd, cp, loop_filter and the route
loads as ``synth``'s own instance lines, the varactor on vtune, the logic's
levels on kit buffers with ``pump_on`` low, and the reference and the divider
through kit poly into kit buffers. Each of the three channels runs three
reference cycles at pump code 2 (the first verify) and three at code 7 (the
largest a repeated verify can run at), its divider at its searched code's
frequency at that level, in one run a level. vtune reads 0.321 and 1.487 V at
tt, 0.322 and 1.395 V at ss and 0.319 and 1.580 V at ff, within 0.4 mV across
channels and codes, with no PFD pulse (model bench design runs, schematic).
These are the preset buffer's own levels (``preset_level_error``). The bench
takes every verify count on the oscillator curves at the code-2 vtune, stores
it in the record (``verify_vtune_v``), and prints the pulses as
``verify_pulses``, which the project's row ``verify_pump_idle`` holds at 0.
The packaged model reads its counts at the stored levels, and the logic
bench's plant presets to them. With the PFD's enable tied to the supply (the
planted fault ``pump_on_unwired``) the high preset of the 2.90 GHz channel
reads four PFD pulses in its two read cycles and vtune 1.489 and 1.479 V at
codes 2 and 7 (``benches/preset.py --verify --corner tt --check``, which fails
on it).

**Margin in the pump code.** A count of 2^9 reference cycles reads the floor
of the divider's cycles in it or one more, according to the window's phase.
The model bench now judges the bandwidth and margin rows on every channel from
2.90 to 3.04 GHz at 1 MHz, each with both counts at their floor and with
either or both one higher, from its own record. With the limit at 429 (3.35 x
2^7) that read up to 3.05 MHz at tt and 3.01 MHz at ss with margins down to
53.1 degrees (model, on the records of the CI of fe081e7, the counts taken 20
mV above 0.3 V and 35 mV below vdd - 0.3 V). The limit is now 345 (2.70 x 2^7)
in ``rtl/gamrel_verify.sv`` and ``gamrel_model.band``, which puts the middle
of the spread at the geometric middle of 1.3 to 2.7 MHz. Over the band and the
four window phases this reads 1.53 to 2.24 MHz at tt, 1.54 to 2.24 MHz at ss
and 1.39 to 2.13 MHz at ff, with margins of at least 62.7, 59.9 and 65.3
degrees (model, design runs on the preset levels above). 350 left 2.58 MHz and
57.0 degrees at ss, and 340 moved the low end of the 3.04 GHz channel's lock
range at tt from code 2 to code 1. The transistor benches at the new codes
(loop, settle, in-lock) are in section 8.6.

8.6 Transistor benches at the new pump codes
--------------------------------------------

The loop, settle and in-lock benches take their pump code from the same rule
on their own oscillator fits, read at 0.3 V and vdd - 0.3 V. With the limit at
345 the loop bench's counts (512 and 525 at tt and ss, 511 and 524 at ff) give
code 1 at tt and ss and code 2 at ff, where they gave 2, 2 and 3. The settle
bench moved from code 2 to 1 at every corner and the in-lock bench from 2, 3
and 3 to 1, 2 and 2. ``signoff sim`` of each at tt, ss and ff (commit 44f18e1,
schematic, DTC extracted) met every row, as listed below against the CI of
fe081e7.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Whole loop, phase error wander over the hold window (ps)
     - 16.06 (14.05)
     - 10.01 (8.10)
     - 23.74 (20.01)
   * - Whole loop, model against transistors (%)
     - 3.94
     - 5.27
     - 4.99
   * - Whole loop, supply power (mW)
     - 18.80 (19.03)
     - 15.48
     - 22.99
   * - Settling run, phase error wander over the hold window (ps)
     - 13.73 (11.02)
     - 13.36 (12.03)
     - 24.16 (23.17)
   * - In-lock run, count errors and corrections of the wrong sign
     - 0, 0
     - 0, 0
     - 0, 0

The lower bandwidth leaves more of the 500 ps step's tail in the hold window,
so the wander rose by 1.0 to 3.7 ps, and at ff it stands 1.3 ps (loop) and
0.8 ps (settle) inside the 25 ps row. The settling runs and the loop's run at
ss took the same time points and Newton iterations as in the CI of fe081e7
within 0.3%, so the code leaves the benches' CPU as it was.

8.7 Clean-clone run with the pump idle in the presets
-----------------------------------------------------

``.ci/run`` on a clean clone of commit 5b77289 (8 cores, empty HOME) passed
1284 tests, ``signoff/dtc.toml`` ended in SIGNOFF PASS and
``signoff/gamrel.toml`` in SIGNOFF OPEN with only the three flow rows open,
and all five planted faults were caught, in 57.9 minutes of wall time. The
verify presets read no PFD pulse at any corner. The bandwidth rows read 1.53
to 2.24 MHz at tt, 1.54 to 2.24 MHz at ss and 1.39 to 2.13 MHz at ff over the
nine lock-range points and the 141 channels at four window phases, the margin
at least 62.2, 59.9 and 65.3 degrees, the jitter estimate 0.43, 0.54 and
0.32 ps, the fractional spur -43.5, -42.2 and -42.6 dBc and the lock time
35.7, 38.4 and 37.2 us (model). The transistor benches repeated the figures
of section 8.6. The pump bench's static phase error read 3.8 to 25.2 ps over
its eight samples at tt and the reference spur -71.7 dBc at worst at ss,
where the CI of fe081e7 read 5.2 to 30.8 ps and -73.4 dBc with the same
PFD and pump. ngspice draws each device's mismatch in the deck's order, and
the enable's kit buffer stood ahead of the PFD, so every sample had taken
other draws. The buffer now follows the devices under test (commit a893228),
and ``signoff sim`` of the pump bench reads 5.2 to 30.8 ps at tt (5.2 to
51.3 ps at ss) and -73.4 dBc at ss again, the samples that
``pump_compliance`` records (schematic, design runs).

The benches took about 257 CPU minutes (loop 113.6, dtc 39.5, settle 31.6,
in-lock 26.9, vco 20.1, model 13.5, pump 10.2, logic 1.9) and the faults 0.9,
against 202 and 1.4 in the CI of fe081e7. The dtc and vco benches, whose
decks did not change, took 13 to 35% more, and the settling runs and the
loop's run at ss the same time points and iterations, so the machine ran
slower. The verify-preset runs took 0.27 to 0.30 CPU minutes a corner of the
model bench and the new fault 0.16, about 1.0 CPU minute added in all.
