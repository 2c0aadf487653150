.. ============================================================================
.. design_review.rst           Faults found in the plan and their cover
.. ============================================================================

=============================
Gamrel design review findings
=============================

1. Findings on the plan
=======================

The plan was read by reviewers who had no part in it and worked concrete cases
through it by arithmetic. Each fault they could show is listed below with the
fix taken into the design and the test or run that covers it. Where the cover
is not built yet, the row says so and names the part of the work that will
build it. Every such row also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - The first filter (C1 35 pF, C2 1.5 pF, R3 4 kOhm, C3 2 pF) gave 48.5 degrees
       at Kvco 60 MHz/V and 41 degrees at 90 MHz/V, because C3 loads C2.
     - Blocks phase_margin
     - Filter sized on its exact network: R1 12 kOhm, C1 40 pF, C2 1.0 pF,
       R3 4 kOhm, C3 0.3 pF with the varactor load included (``loop_filter``).
     - The model bench rows bandwidth_low, bandwidth_high and phase_margin at
       tt, ss and ff, and ``tests/test_model_network.py``, which checks the
       exact network's fc (1.8497 MHz) and margin (65.78 degrees) against a
       hand-computed case.
   * - DR-2
     - Kvco 40 to 90 MHz/V, Icp x R1 following vdd and N 29 to 30.4 spread the
       loop gain 2.37:1 against the 2.08:1 that 1.3 to 2.7 MHz allows.
     - Blocks bandwidth at ss or ff
     - V/R bias on the filter's resistor type (``bias_gen``), a varactor in
       staggered-bias sections, pump code set from verify counts.
     - The vco bench prints Kvco at vdd/2 and at plus and minus 0.45 V for
       every code at every corner (kvco_min_mhz_v, kvco_max_mhz_v). The
       model bench rows bandwidth_low and bandwidth_high at tt, ss and ff,
       with the pump code that the logic chooses.
   * - DR-3
     - The DTC word floor(g x r) delays the reference the wrong way. At
       N 29.5 the PFD error jumps by 339 ps every other cycle.
     - Blocks lock_typical, lock_settle, frac_spur
     - x = floor(g x (1 - r)) in ``rtl/gamrel_frac.sv``.
     - ``make dr3``: d_cosim at fractional parts 0.25 and 0.5, PFD error flat
       within one DTC step, with the wrong-sign word shown not flat. The
       loop bench row lock_typical.
   * - DR-4
     - Fine MIM steps against taps set by gate capacitance leave a 9 ps
       boundary step at ss and ff.
     - Blocks dtc_step
     - Each tap stage loaded by fixed MIM of the fine unit, fine span 3%
       above one tap.
     - The dtc bench rows dtc_range and dtc_step at tt, ss and ff, and the
       tap-ratio LMS in the logic and the model (frac_spur at tt, ss and ff
       on the schematic table). frac_spur on the extracted table needs the
       drawn DTC (``dtc_layout``).
   * - DR-5
     - f(code + 1) at 0.3 V minus f(code) at vdd - 0.3 V reads -88 MHz on a
       bank that overlaps by 52 MHz.
     - Blocks vco_overlap
     - Overlap = min(fmax) - max(fmin) over each adjacent pair.
     - ``tests/test_measure.py``: codes ascending and descending, both Kvco
       signs, and a gapped pair that reads negative.
   * - DR-6
     - Lock that needs the sampler to toggle is never declared in a noiseless
       integer-mode run, and a reference-domain window can slip a cycle.
     - Risks logic_bench
     - Lock from four 256-cycle counts exact within one, sampler centring in
       its own bounded state, windows on the divider clock's falling edge.
     - The logic bench (``benches/logic.py``) runs integer and fractional
       channels to lock in the cocotb bench, with the hold-bit case and a
       30 ps sampler offset (trim ends at 24, lock never dropped).
   * - DR-7
     - Band search accepts a target 25 MHz below code 31 that vtune can't
       reach, and nothing is reported.
     - Risks logic_bench
     - A verify count at both ends of the control range, a lock time-out and
       bounded retries.
     - The logic bench cases reference_just_outside and
       reference_far_outside, both reporting band failure.
   * - DR-8
     - With the core stopped no count returns, so a dead oscillator is never
       reported.
     - Risks logic_bench
     - Reference-domain watchdog, a flat-count check and relock through kick.
     - The logic bench case core_never_starts, reporting oscillator
       failure.
   * - DR-9
     - Full block fits plus the whole-loop deck took 30 minutes a run.
     - Risks lock_corners and CI time
     - Lean fits only, a 2.0 us run, faults on short rows.
     - The loop bench at tt, timed at 34.4 CPU minutes for about 840
       transistors (``doc/design_notes.rst``, section 3.4).
   * - DR-10
     - A 100 ps start with vtune preset to vdd/2 leaves up to 9 MHz of
       frequency error, which alone spoils the 20% agreement.
     - Risks model_agreement and lock_typical_start
     - vtune preset to the channel's lock voltage from the run's own
       oscillator fit, divider edge 300 ps late.
     - The loop bench prints start_error_ps (row lock_typical_start). The
       start is a pure phase step from the settled fit (DR-12), and the
       loop bench compares the model's step response with the transistors'
       (row model_agreement, step_error_pct).

2. Findings of the second reading
=================================

A second reading of the plan and the specification worked six more cases by
arithmetic. The table below gives each case, its status in this design and
the rule that the part which covers it must follow. Each case that is not
closed stands in ``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Case
     - Failing case
     - Severity
     - Rule for the fix
     - Status and cover
   * - R2-1
     - A loop locked at 3.00 GHz whose vtune drifts to the end of the pump's
       range settles 8 MHz low. Each 256-cycle window counts 255 or 256, so
       lock stays asserted while the loop slips a cycle every 3.75 us. A dead
       pump that leaves vtune within 0.19 V of the right value also reads as
       locked.
     - Risks logic_bench
     - The lock detector keeps a running difference of reference and divider
       edges that is never restarted at a window, drops lock when it moves by
       two, and needs a phase-error check before lock is first declared.
     - Built. Lock is first declared only while the running edge
       difference holds still. The cocotb cases drifting_loop (lock drops
       4.6 us after the leak starts, about 14 MHz low) and dead_pump pass,
       and a directed Icarus test shows that a loop slipping one cycle in
       492 is never declared locked (``tests/test_logic_directed.py``).
   * - R2-2
     - At fraction 0.001 with g 10% off, the 1.85 MHz loop tracks each 34 ps
       residue wrap, so the PFD error reverses after about 19 cycles while
       sign(r - 1/2) stays constant. The wrong votes win and g walks away,
       leaving an in-band sawtooth near -20 dBc. At fraction 0 any sampler
       offset walks g to its limit.
     - Blocks frac_spur
     - The LMS regressors are filtered with the loop's error response before
       their signs are taken, LMS is frozen while the residue is constant,
       and frac_spur is measured on words from 10 kHz to several MHz off an
       integer channel.
     - Built. The gain regressor passes two high-pass sections, the LMS is
       frozen on a constant residue, and p holds on words that repeat near a
       fraction of small denominator. frac_spur reads -40.2, -37.8 and
       -38.8 dBc at tt, ss and ff on words from 10 kHz to 5 MHz off an
       integer channel (model bench, schematic blocks).
   * - R2-3
     - With the divider 1 ns ahead of ref_d, a code change can reach the tap
       multiplexer after the reference edge has passed the old tap but before
       it reaches the new one, so the DTC gives two edges and the PFD sees the
       divider 9 ns late. The same holds for the falling reference edge when
       the code moves on the divider's falling edge.
     - Risks lock from an arbitrary phase
     - The code moves only after the reference's falling edge has left the
       last tap, and a transistor run starts with the divider 1 ns early.
     - Closed. The code moves on the divider's falling edge, and the built
       divider is high for about 2.75 ns, so with the divider 1 ns early the
       code moves about 3 ns before the falling reference edge enters the
       DTC. The early-start run (``benches/early_start.py``, in ``make test``
       at tt) drives the DTC, detectors, pump and ``gamrel_logic`` on
       transistors through code changes with the divider 1 ns early, 3.2 ns
       early and 2.35 ns late, the last two placing every change inside a
       rising or a falling edge's passage, and counts no extra or missing
       reference edge.
   * - R2-4
     - Kvco at three lock points says nothing of a channel that locks
       0.4 V from vdd/2, where the varactor may give 40 MHz/V and a
       bandwidth of 1.2 MHz.
     - Risks bandwidth_low
     - Kvco is measured across the whole permitted lock range for the codes
       used at both band ends, and the bandwidth and margin rows take its
       minimum and maximum.
     - The vco bench prints Kvco at vdd/2 and at plus and minus 0.45 V for
       every code. The model rows that use them are not built yet
       (``review_bandwidth_lock_range``).
   * - R2-5
     - A channel change takes up to three 16-bit writes, so writing Nint first
       gives a 100 MHz jump, and nothing restarts the band search when the new
       channel lies beyond the fine range.
     - Risks logic_bench
     - Mode, Nint and the fraction sit in shadow registers that one commit
       write transfers together, clearing lock and the retry count and
       restarting the search with preset on and pump off.
     - Built. The cocotb case channel_commit writes a new Nint, which
       waits in its shadow register until the commit restarts the search,
       and the loop relocks at 3.0 GHz; a directed register test (34
       checks) covers the shadow and commit writes.
   * - R2-6
     - With one tap at 31 fine steps and p at 32, the ratio update as written
       raises p, away from 31, and p above 32 overflows the fine field.
       Flipping the meaning of early instead breaks the gain LMS.
     - Blocks frac_spur
     - early is +1 when the divider edge leads ref_d, the ratio update
       subtracts its product, and p is limited so that the fine code never
       exceeds 31.
     - Built. The ratio update subtracts its product and is limited to 24
       to 32 fine steps a tap, and the accumulator clamps the fine code at
       31. The resized DTC spans 29.8 to 31.2 fine steps a tap at tt, ss, ff
       and the crossings (dtc bench, schematic), so the ratio settles inside
       its limits; the drawn line must stay in that window
       (``dtc_layout``).

3. Findings on the first loop
=============================

The first loop on transistors was read against its netlists, benches and lock
waveforms, with short runs of the varactor alone and of the oscillator fit at
tt. The table below gives each finding, its fix and its cover in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-11
     - With device bypass the varactor under full swing passes 3.2 to 4.6 uA
       into vtune (0.04 to 0.26 uA without), about 70 ps of static offset,
       and bias nodes wander by millivolts.
     - Blocks lock_typical
     - No deck uses bypass. The recorded varactor leakage was C dV/dt of a
       ramped sweep and is withdrawn.
     - lock_typical without bypass. The varactor bench
       (``benches/varactor.py``) holds vtune under full swing at 2.95 GHz and
       reads 0.009 to 0.013 uA at tt, ss and ff against 0.5 uA; ``make test``
       runs it at tt and fails above 0.5 uA.
   * - DR-12
     - The oscillator fit read 2 to 8 ns after a kick, so at tt the loop
       settled 0.2 V from the fitted lock voltage and started with a
       frequency step.
     - Blocks model_agreement, risks lock_corners
     - Settled fit with the loop's bias chain (``gamrel/vco_fit.py``), the
       loop deck started from ``.ic`` on the settled gate and body levels,
       the detector flops cleared at the start, buffered VG and body
       outputs.
     - The loop bench prints lock_vtune_error_mv and fit_drift_mhz, and
       starts from the fit's settled tank state with the divider in the fit,
       the divider's latches and the detector flops set by .ic, and the same
       trtol in fit and loop. It read -3.6, +0.3 and -9.1 mV at tt, ss and
       ff (signoff sim, schematic), and vtune no longer dips before the
       first reference edge.
   * - DR-13
     - The pump bench reads the reference spur at zero offset, where the loop
       never sits.
     - Blocks ref_spur
     - Spur at the offset of zero net charge, with the measured C3 and Kvco.
     - ``benches/pump.py`` takes the static error and the spur at zero net
       charge with the measured Kvco and C3, tested on a current doublet
       with a hand-computed answer, in the configuration with 8 mismatch
       samples at each corner (rows ref_spur and static_phase_error), at
       about 0.5 CPU minutes a sample.
   * - DR-14
     - The loop at 34 to 42 CPU minutes and the dtc bench at 14 to 16 a
       corner break CI on a slower machine of this kind.
     - Breaks CI
     - A 1.0 us loop run, KLU, no time limit in seconds inside the project,
       no time-out multiplier, every bench printing cpu_minutes.
     - Every bench prints cpu_minutes. The loop bench still takes more than
       15 CPU minutes a corner (``loop_bench_time``), and the whole
       configuration is over 160 CPU minutes (``ci_cpu_budget``), both in
       ``signoff/pending``.
   * - DR-15
     - A 300 ps start less the static offset left start_error at 115 to
       137 ps against 100 ps.
     - Blocks lock_typical_start
     - The divider starts 500 ps late.
     - start_error_ps of the loop bench (row lock_typical_start).
   * - DR-16
     - The trim outruns the body node, and the NMOS preset stalls short of
       vdd - 0.3 V.
     - Risks logic_bench, lock_corners
     - Buffered bias outputs, a transmission-gate preset.
     - ``benches/preset.py`` at every corner, and at tt in ``make test``,
       which fails when a level takes over 0.2 us; the level error reaches
       46 mV near vdd - 0.3 V (``preset_level_error``). The vco bench's start-up run steps the VG
       and body codes down together at 0.1 us a code from the kick codes to
       the register codes and fails if the core stops; it prints the
       smallest amplitude over the trim (amplitude_trim_v, 1.73 V at tt in
       a design run, 1.46 to 1.92 V at the four crossings).

4. Findings on the logic, model and corners
===========================================

The logic, the model bench and its block fits, the loop, settle and in-lock
benches and the pending list were read, with a clean-clone CI run and an
independent step response of the exact filter network. The table below gives
each finding, its fix and its cover in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-17
     - TRIM leaves when the codes reach their registers plus one, a sum that
       wraps to zero at VG 15 or body 7, so the part stays in TRIM with no
       failure bit.
     - Breaks start-up
     - The trim compares one bit wider, and TRIM and every other state that
       waits on a comparison has a time-out that raises a status bit.
     - The logic bench cases vg_top_code and body_top_code reach SEARCH
       from VG 15 and body 7, and ``tests/test_logic_directed.py`` applies a
       planted narrow compare (``tests/faults/trim_compare_narrow.patch``)
       to a copy and sees the trim time-out raise oscillator failure. CENTRE
       has a time-out of its own (status bit 15).
   * - DR-18
     - The tap ratio resets to its upper limit, and every update on hold
       counts toward the stuck limit, so calibration failure is raised after
       about 41 us of calibration on the reset channel.
     - Breaks calibration
     - Only votes that a clamp cut count as stuck, in the RTL and in the
       model's LMS alike.
     - The logic bench cases fraction_half_from_reset and tap_34_steps run
       8000 edges in CALIBRATE with about 1 ps rms sampler noise and keep the
       calibration bit at 0; the Icarus vector tests hold the RTL's and the
       model's stuck count bit-exact.
   * - DR-19
     - The reset gain (3616) belonged to a 0.75 ps DTC, 2.0 to 3.2 times the
       gain of the built one, while lock_time started from the computed gain
       and the logic bench's plant was a DTC that was not built.
     - Risks lock_time, frac_spur
     - The gain and ratio reset to those of the built DTC at tt, lock_time
       runs from the reset registers, and the plant takes the model bench's
       parameters at tt.
     - The gain and ratio reset to 1451 and 248: the gain that the model
       bench reads for the drawn DTC's extraction at tt, and a ratio within
       the 246 to 256 it reads at tt, ss and ff (doc/design_notes.rst 5.4).
       lock_time (model bench, every corner) runs
       from the reset registers with the gain LMS in gears, and the logic
       bench's plant reads ``tests/cases/plant_params_tt.json``, written by
       ``make plant-params``; its LMS cases start from the reset gain and
       from 30% high and low.
   * - DR-20
     - The registers reset VG to code 8 while every bench runs VG 2.
     - Voids vco, loop, power and jitter figures out of reset
     - One table of reset values (``model/gamrel_model/registers.py``) that
       the RTL includes through a generated header and every bench reads.
     - ``tests/test_reset_table.py`` reads every register back through the
       port in Icarus after reset and compares it with the table, and checks
       that the committed header is the generator's output.
   * - DR-21
     - The rows judged bandwidth at three lock points only, where the range
       ends read 1.35 MHz (ss) and 1.48 MHz (ff), and the loop bench's
       channel at ff (Kvco 52.6 MHz/V, about 1.7 MHz) left 44 ps of wander
       in its hold window.
     - Blocks lock_corners at ff
     - The model bench prints bandwidth and margin at the lock-range ends of
       each channel's code too, and the loop is sized over the whole lock
       range; the settle run lasts 1.0 us like the loop run.
     - The model bench rows bandwidth_low, bandwidth_high and phase_margin
       judge nine points a corner (three lock points and both range ends of
       each code), with the pump code from the local slope at the target's
       eighth of the verify span and C1 at 60 pF; lock_corners and
       lock_settle at tt, ss and ff over 1.0 us runs.

5. Findings on the drawn converter
==================================

The entry-chain converter, its drawing and extraction, the RTL that computes
and clocks its code, the early-start, dtc and crossing benches and the CPU of
CI were read, with a clean-clone CI run, short transient runs of the extracted
converter alone and a quick synthesis of the logic. The table below gives each
finding, its fix and its cover in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-22
     - In the entry chain the cells above the entry hold w = 1 while the
       reference is high. The code moved on the divider's falling edge, 3 to
       4 ns after the reference rose, so a tap that stepped up released the
       old entry before the new front arrived and ref_d rose a second time
       (a tap step of 0 to 5 at tt and ff, every wrap of fraction 0.3 at ff).
     - Breaks lock and frac_spur on most fractional channels
     - The code register, all nine bits, loads on the falling edge of ref_d
       (``rtl/gamrel_frac.sv``), where every entry gate is held off whatever
       the code; the model's event loop and the cocotb plant take the code
       at the same moment.
     - ``benches/dtc_edges.py`` on the extraction: the tap steps 0 to 15, 0
       to 5 and 1 to 4 with c4 set and cleared, one ref_d edge each at tt in
       ``make test``, at tt, ss and ff in ``make dtc-edges`` and at the four
       crossings in ``make crossings`` (with the old timing, ``make
       dtc-edges-divider``, every corner shows second edges). The early-start
       run on the extraction at fraction 0.3 (two upward steps of four taps)
       at tt in ``make test``; the planted fault ``dtc_code_divider_edge`` is
       caught by it at tt. The in-lock bench at fraction 0.12 (two upward
       steps of four taps or more in its ten cycles) at every corner, rows
       lock_inlock_cycles, lock_inlock_count and lock_inlock_sign.
   * - DR-23
     - On the extraction a tap spanned 30.8, 30.8 and 32.1 fine steps at tt,
       ss and ff, against a fine field of 32, and the crossings had run only
       the schematic.
     - Risks dtc_step and frac_spur at the crossings
     - The chain, the fine driver and its output stage resized so that tap
       and fine step track: a tap spans 29.65 to 30.49 fine steps and every
       boundary step lies within -2.5 to -0.9 ps at tt, ss, ff and the four
       crossings (capacitance-only extraction).
     - Rows dtc_range and dtc_step at tt, ss and ff on the extraction;
       ``make crossings`` runs ``benches/sweeps/dtc_ratio.py`` on the
       extraction at every crossing; ``tests/test_ratio_limits.py`` holds
       every copy of the ratio limits to one pair, and the logic bench case
       tap_31_steps trains the ratio on a tap of 31.0 fine steps off both
       clamps.
   * - DR-24
     - The fine units' gates sat behind a poly bar contacted at one end, up
       to 23 squares, which the capacitance-only extraction does not see.
     - Risks dtc_step and the tap ratio
     - Unit gates strapped on met1 at every second gate, 1.8 to 2.8 gate
       lengths from a contact; chain gates of the rising edge 2.7 to 3.2.
     - ``tests/test_dtc_layout.py`` checks the gate reach of the chain and
       the units. A resistive extraction (design run, doc/design_notes.rst
       6.3) gives c4 within 0.3% of its share, but li and poly in the chain
       lengthen the tap by 36% and the fine step by 32%, so the window does
       not hold there at ff_hot and ss_cold; that stands in
       ``signoff/pending`` as dtc_resistive_extraction.
   * - DR-25
     - CI took about 315 CPU minutes on this machine and 225 on another of
       its kind, where a 2-core machine allows 160 within CI's 120 minutes.
     - Can stop every landing
     - Every bench prints its CPU by group beside cpu_minutes; the loop
       fit's first settled run is placed from 1/f^2 in the code and the
       scan's measured offset, so one settled run serves where two ran.
     - The CPU figures of every bench in CI; ci_cpu_budget, loop_bench_time
       and dtc_bench_time stay in ``signoff/pending`` with their attempts
       until the budget is met.
   * - DR-26
     - A quick synthesis put the DTC word path at 43.6 ns at the slow corner
       against an 8 ns divider period, with the fine code's error fed back
       through the division.
     - Blocks flow_setup
     - The word is made over six divider edges from a lead accumulator, the
       product and division staged, and only the top three error bits kept
       in the loop; RTL and model bit-exact.
     - ``make timing`` (Yosys onto the slow Liberty, OpenSTA at 8 ns, 5%
       derate) reads 7.29 ns on the word path; ``tests/test_rtl_frac.py``
       holds the RTL against the model and a reference over words near an
       integer, 0.3 and 0.5 and taps of 29 to 32 fine steps. The other
       paths of the quick synthesis stand in the flow_setup row of
       ``signoff/pending``.

6. Findings on every condition
==============================

The findings below came from conditions that the corners, crossings and
spur words had not reached.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-27
     - At 1.89 V, 105 °C (fast, typical) the last TSPC cell divided by one:
       29 counted 13.
     - Breaks lock
     - Clocked PMOS next to each first stage's output.
     - ``make crossings`` (ff_hot_high, tt_hot_high), ``make div-sweep``.
   * - DR-28
     - 2.9998 GHz from reset at ss: the gain stays 12% off, -17 dBc spur.
     - Fails spur
     - Within 2^20 of an integer the trim keeps tracking through calibration.
     - Model bench near-integer channels, ``make spur-sweep``, logic case
       near_integer_channel.
   * - DR-29
     - Pump ran during the verify presets: spans 0.25 V short, bandwidth 3.0 MHz.
     - Fails bandwidth
     - pump_on enables the PFD through synth; pump-code target 2.70 x 2^w.
     - Model bench preset run, verify_pump_idle, every channel and window
       phase, fault pump_on_unwired.
