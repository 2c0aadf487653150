.. ============================================================================
.. datasheet.rst               Gamrel synthesizer IP datasheet
.. ============================================================================

===================================================
Gamrel fractional-N synthesizer IP, SKY130
===================================================

1. Description
==============

Gamrel is a fractional-N frequency synthesizer IP for the local oscillator of
a sub-6 GHz 5G transceiver. It takes a 100 MHz reference and delivers 2.90 to
3.04 GHz on SKY130 at 1.8 V. The oscillator is a complementary class-AB LC
core on a 2.19 nH coil. Its NMOS gates are biased through blocking capacitors
from a programmable level (vg), and its NMOS bodies sit on their own
forward-biased net (vb). The core is started hard and then stepped back to
its register codes by the sequencer. A 5-bit switched MIM bank sets the band
and a MOS varactor pair on vtune tunes within it.

A first-order accumulator sets the divider modulus, and its residue sets a
9-bit digital-to-time converter (DTC) on the reference path, so the phase
detector compares aligned edges on fractional channels. The DTC word is made
over six divider edges and is loaded on the falling edge of the converter's
own output (ref_d), so the code never moves while a reference edge is in the
chain. The phase detector drives a current-steering charge pump into a
third-order passive filter. A bang-bang sampler beside the detector feeds the
sign-sign LMS that trains the DTC gain and tap ratio. The divider is one CML
2/3 cell, a CML-to-CMOS converter and three TSPC 2/3 cells (ratios 16 to 31).

Every analog block is a hand-written transistor-level SPICE subcircuit on the
kit, and the logic (``gamrel_logic``) is synthesisable SystemVerilog holding
the registers, the start-up sequencer, the band search, lock detection, the
accumulator, the DTC word and the LMS. A Python model of the loop
(``gamrel_model``) is shipped with the IP.

The block diagram is given below.

::

   ref 100 MHz --> [dtc] --refd--> [pfd] --up/dn--> [cp] --cpout--> [loop_filter] --vtune--> [vco] --outp/outn--> [lo_buffer] --> lop, lon
                     ^      |        ^                ^                                         |  ^ bank, vg, vb
            dtc code |      +-> [bbpd] (early)        | icp                                     v  |
                     |                 +---- div <-- [divider: div_cml23 -> cml2cmos -> 3 x div_tspc23] <-+
                     |                                             ^ p[3:0]
                [gamrel_logic: accumulator, DTC word and LMS, sequencer, band search, lock, registers]
   [bias_gen] feeds cp, div_cml23, vco_bias and the vtune preset level

2. Pins and registers
=====================

2.1 Analog top
--------------

The analog top level is the subcircuit ``synth`` in ``circuits/synth.spice``.
Its pins are listed below. Digital inputs take CMOS levels at vdd and are
driven by ``gamrel_logic``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref``
     - input
     - 100 MHz reference
   * - ``lop``, ``lon``
     - output
     - LO outputs, complementary CMOS, sized for 100 fF each
   * - ``div``
     - output
     - divider output, to ``div_clk`` of the logic
   * - ``refd``
     - output
     - reference after the DTC, to ``refd_clk`` of the logic
   * - ``early``
     - output
     - sampler bit, high when the divider edge comes before ``refd``, to ``early`` of the logic
   * - ``vtune``
     - analog
     - oscillator control voltage, for observation only
   * - ``b0`` to ``b4``
     - input
     - bank code (``bank``)
   * - ``vg0`` to ``vg3``
     - input
     - NMOS gate bias code (``vg``), 0.5 V plus 46.7 mV a code
   * - ``vb0`` to ``vb2``
     - input
     - NMOS body bias code (``vb``)
   * - ``p0`` to ``p3``
     - input
     - divider modulus minus 16 (``p``)
   * - ``c0`` to ``c8``
     - input
     - DTC code (``dtc_code``), fine units on ``c0`` to ``c4``, tap on ``c5`` to ``c8``
   * - ``i0`` to ``i2``
     - input
     - pump code (``pump_code``), Icp = 125 uA x (2 + code)
   * - ``t0`` to ``t4``
     - input
     - sampler trim (``trim``)
   * - ``s0``, ``s1``
     - input
     - preset level (``preset_level``): 0 mid (vdd/2), 1 low (0.3 V), 2 high (vdd - 0.3 V)
   * - ``en``
     - input
     - bias enable (``bias_en``)
   * - ``preset``, ``preset_b``
     - input
     - vtune preset switches and their complement (``preset``)
   * - ``pump_on``
     - input
     - PFD enable (``pump_on``); while low the PFD stays cleared and the pump steers into its dump node
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground

The 2.19 nH coil is not a kit device. It is modelled by ``coil_pi`` (a pi
model with series R setting Q at 3 GHz, oxide capacitance and substrate
resistance at each end) inside the ``vco`` level and stays outside every drawn
cell.

2.2 Logic
---------

The ports of ``gamrel_logic`` (``rtl/gamrel_logic.sv``) are listed below.
``ref_clk`` runs the registers, the sequencer and the counters, ``div_clk``
runs the accumulator, the DTC word and the LMS, and ``refd_clk`` loads the DTC
code on its falling edge. The reference and divider domains each take
``rst_n`` through their own reset synchroniser.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Domain
     - Function
   * - ``ref_clk``
     - input
     - 1
     -
     - reference clock, 100 MHz
   * - ``refd_clk``
     - input
     - 1
     -
     - DTC output (``refd``)
   * - ``div_clk``
     - input
     - 1
     -
     - divider output (``div``)
   * - ``rst_n``
     - input
     - 1
     - asynchronous
     - reset, active low
   * - ``addr``
     - input
     - 4
     - ``ref_clk``
     - register address
   * - ``wdata``
     - input
     - 16
     - ``ref_clk``
     - write data
   * - ``we``
     - input
     - 1
     - ``ref_clk``
     - write enable, sampled on the rising edge
   * - ``rdata``
     - output
     - 16
     - ``ref_clk``
     - read data of ``addr``, combinational
   * - ``early``
     - input
     - 1
     - ``div_clk``
     - sampler bit
   * - ``bias_en``
     - output
     - 1
     - ``ref_clk``
     - bias enable, high from the first cycle after reset
   * - ``preset``
     - output
     - 1
     - ``ref_clk``
     - vtune held at the preset level, low from CLOSE onwards
   * - ``preset_level``
     - output
     - 2
     - ``ref_clk``
     - preset level select
   * - ``pump_on``
     - output
     - 1
     - ``ref_clk``
     - pump running, the complement of ``preset``, to ``pump_on`` of ``synth``
   * - ``pump_code``
     - output
     - 3
     - ``ref_clk``
     - pump current code
   * - ``bank``
     - output
     - 5
     - ``ref_clk``
     - oscillator bank code
   * - ``vg``, ``vb``
     - output
     - 4, 3
     - ``ref_clk``
     - oscillator gate and body bias codes
   * - ``trim``
     - output
     - 5
     - ``ref_clk``
     - sampler trim
   * - ``p``
     - output
     - 4
     - ``div_clk``
     - divider modulus minus 16
   * - ``dtc_code``
     - output
     - 9
     - ``refd_clk`` (falling)
     - DTC code
   * - ``lock``
     - output
     - 1
     - ``ref_clk``
     - lock flag

2.3 Registers
-------------

The register map is given below. Writes take effect on the rising edge of
``ref_clk`` with ``we`` high. The channel (``frac_mode``, ``nint`` and
``frac``) is written into a shadow copy and moves into the active channel
together when ``commit`` is written as 1, which restarts the band search. The
reset values are generated into ``rtl/gamrel_reset.svh`` from
``model/gamrel_model/registers.py`` (``make reset-table``).

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Field
     - Reset
     - Function
   * - 0
     - CTRL
     - 0, 1, 2, 3, 15
     - ``frac_mode``, ``hold``, ``bank_override``, ``bring_up``, ``commit``
     - 1, 0, 0, 0, 0
     - fractional mode, LMS hold, bank from register, bring-up (skip to LOCK), move the shadow channel in (reads 0)
   * - 1
     - NINT
     - 4:0
     - ``nint``
     - 29
     - integer part of the ratio, a write below 16 is taken as 16
   * - 2
     - FRAC_LOW
     - 15:0
     - ``frac[15:0]``
     - 0x0000
     - fraction, low bits
   * - 3
     - FRAC_HIGH
     - 7:0
     - ``frac[23:16]``
     - 0x80
     - fraction, high bits (reset 0.5)
   * - 4
     - BIAS
     - 3:0, 6:4, 11:8, 14:12
     - ``vg``, ``vb``, ``vg_kick``, ``vb_kick``
     - 2, 2, 10, 7
     - oscillator bias codes in operation and at the kick
   * - 5
     - PUMP
     - 2:0, 3
     - ``pump_code``, ``pump_auto``
     - 2, 1
     - pump code, set by the verify's pump-code search when ``pump_auto`` is set (section 6)
   * - 6
     - BANK
     - 4:0
     - ``bank``
     - 16
     - bank code for ``bank_override`` and ``bring_up``
   * - 7
     - GAIN
     - 11:0
     - ``gain``
     - 1515
     - DTC gain in fine steps a period (9.3 fixed point), a write loads the LMS, a read returns its live value
   * - 8
     - RATIO
     - 8:0
     - ``ratio``
     - 236
     - fine steps a tap (6.3 fixed point) held to 192 to 256, a write loads the LMS, a read returns its live value
   * - 9
     - LMS
     - 3:0
     - ``lms_step``
     - 1
     - LMS step
   * - 10
     - TRIM
     - 4:0
     - ``trim``
     - 16
     - sampler trim from which the centring starts, a read returns the live trim
   * - 11
     - WINDOW
     - 3:0, 7:4
     - ``search_log2``, ``verify_log2``
     - 8, 9
     - log2 of the search and verify count windows in reference cycles, held to 4 to 12
   * - 12
     - STATUS
     - 15:0
     - status
     -
     - read only, below
   * - 13
     - COUNT
     - 15:0
     - count
     -
     - read only, divider edges in the last count window

The fields of STATUS are listed below.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Meaning
   * - 0
     - ``lock``
     - lock declared
   * - 1
     - band failure
     - the channel lies outside the bank's reach after two verify moves
   * - 2
     - oscillator failure
     - the core stopped, did not tune in the search, or the trim did not end
   * - 3
     - calibration failure
     - the LMS stuck at a limit
   * - 4
     - lock failure
     - lock lost or not reached after three retries
   * - 5
     - trim at end
     - the sampler trim reached code 0 or 31
   * - 9:6
     - state
     - 0 BIAS, 1 KICK, 2 TRIM, 3 SEARCH, 4 VERIFY, 5 CLOSE, 6 LOCK, 7 CENTRE, 8 CALIBRATE, 9 FAILED
   * - 14:10
     - ``bank``
     - bank code in use
   * - 15
     - centre time-out
     - the sampler centring ended on its 20 us time-out

3. Operating conditions
=======================

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - °C
   * - Reference frequency
     -
     - 100
     -
     - MHz
   * - Output frequency
     - 2.90
     -
     - 3.04
     - GHz
   * - Coil Q at 3 GHz
     - 10
     - 11
     - 12
     -

The results of section 4 are judged at the three corners below. Resistance
and capacitance move together, high at the slow corner and low at the fast
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - Passives
     - Coil Q
   * - tt
     - typical
     - 1.80
     - 27
     - typical
     - 11
   * - ss
     - slow
     - 1.71
     - 105
     - high
     - 10
   * - ff
     - fast
     - 1.89
     - -40
     - low
     - 12

4. Results
==========

The table below gives the figures of ``signoff run signoff/gamrel.toml`` in
the clean-clone run of ``.ci/run`` on commit 5b77289 (CI 5b77289), each at its
worst over the channels, lock points, samples or values that its bench
prints. The source is the schematic (kit models with junction areas and
estimated wire loads), the model (``gamrel_model``, fed by block benches at
the same corner), RTL simulation in Icarus, or the DTC's extracted layout.
Every DTC figure comes from the capacitance-only extraction of the drawn
converter (Magic, as ``signoff`` makes it), simulated within otherwise
schematic benches. The jitter is an estimate from device noise and simulated
sensitivities.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Run
   * - Coverage, low end (vco_low)
     - at most 2.90 GHz
     - 2.722 GHz
     - 2.605 GHz
     - 2.845 GHz
     - schematic
     - CI 5b77289
   * - Coverage, high end (vco_high)
     - at least 3.04 GHz
     - 3.430 GHz
     - 3.301 GHz
     - 3.555 GHz
     - schematic
     - CI 5b77289
   * - Overlap of adjacent bank codes (vco_overlap)
     - at least 10 MHz
     - 41.7 MHz
     - 31.8 MHz
     - 51.3 MHz
     - schematic
     - CI 5b77289
   * - DTC range (dtc_range)
     - at least 380 ps
     - 851.3 ps
     - 1065.1 ps
     - 691.9 ps
     - extracted layout (capacitance only)
     - CI 5b77289
   * - DTC step (dtc_step)
     - at most 3 ps
     - 2.50 ps
     - 2.37 ps
     - 1.80 ps
     - extracted layout (capacitance only)
     - CI 5b77289
   * - Drawn DTC range, alone (dtc_drawn_range)
     - at least 380 ps
     - 851.3 ps
     - 1065.1 ps
     - 691.9 ps
     - extracted layout (capacitance only)
     - CI 5b77289, ``signoff/dtc.toml``
   * - Whole loop, hold wander (lock_typical)
     - at most 25 ps
     - 16.1 ps
     -
     -
     - schematic, DTC extracted
     - CI 5b77289
   * - Whole loop, start error (lock_typical_start)
     - at least 100 ps
     - 531.0 ps
     -
     -
     - schematic, DTC extracted
     - CI 5b77289
   * - Whole loop at every corner, hold wander (lock_corners)
     - at most 25 ps
     - 16.1 ps
     - 10.0 ps
     - 23.7 ps
     - schematic, DTC extracted
     - CI 5b77289
   * - Model against transistors, step response (model_agreement)
     - at most 20%
     - 3.9%
     - 5.3%
     - 5.0%
     - schematic, DTC extracted, and model
     - CI 5b77289
   * - Power of the whole loop in lock (power)
     - at most 50 mW
     - 18.8 mW
     -
     -
     - schematic, DTC extracted
     - CI 5b77289
   * - Power of the logic
     -
     - not yet built
     -
     -
     - flow
     -
   * - Settling run, hold wander (lock_settle)
     - at most 25 ps
     - 13.7 ps
     - 13.4 ps
     - 24.2 ps
     - behavioural oscillator and divider, DTC extracted, schematic elsewhere
     - CI 5b77289
   * - Settling run, start error (lock_settle_start)
     - at least 100 ps
     - 521.7 ps
     - 524.3 ps
     - 551.5 ps
     - behavioural oscillator and divider, DTC extracted, schematic elsewhere
     - CI 5b77289
   * - In-lock run, cycles judged (lock_inlock_cycles)
     - at least 10
     - 10
     - 10
     - 10
     - schematic, DTC extracted
     - CI 5b77289
   * - In-lock run, count errors (lock_inlock_count)
     - 0
     - 0
     - 0
     - 0
     - schematic, DTC extracted
     - CI 5b77289
   * - In-lock run, corrections of the wrong sign (lock_inlock_sign)
     - 0
     - 0
     - 0
     - 0
     - schematic, DTC extracted
     - CI 5b77289
   * - Loop bandwidth over the band and lock range, low (bandwidth_low)
     - at least 1.3 MHz
     - 1.53 MHz
     - 1.54 MHz
     - 1.39 MHz
     - model
     - CI 5b77289
   * - Loop bandwidth over the band and lock range, high (bandwidth_high)
     - at most 2.7 MHz
     - 2.24 MHz
     - 2.24 MHz
     - 2.13 MHz
     - model
     - CI 5b77289
   * - Phase margin over the band and lock range (phase_margin)
     - at least 55 deg
     - 62.2 deg
     - 59.9 deg
     - 65.3 deg
     - model
     - CI 5b77289
   * - Rms jitter, 10 kHz to 50 MHz, worst channel (jitter)
     - at most 2.0 ps
     - 0.43 ps
     - 0.54 ps
     - 0.32 ps
     - model, estimate
     - CI 5b77289
   * - Fractional spur after calibration (frac_spur)
     - at most -35 dBc
     - -43.5 dBc
     - -42.2 dBc
     - -42.6 dBc
     - model, DTC table from the extracted layout
     - CI 5b77289
   * - Lock time from reset, stretch (lock_time)
     - at most 40 us
     - 35.7 us
     - 38.4 us
     - 37.2 us
     - model, DTC table from the extracted layout
     - CI 5b77289
   * - PFD pulses under the verify presets (verify_pump_idle)
     - 0
     - 0
     - 0
     - 0
     - schematic
     - CI 5b77289
   * - Reference spur, 8 mismatch samples (ref_spur)
     - at most -45 dBc
     -
     - -73.4 dBc
     -
     - schematic
     - signoff sim, commit a893228 (design run)
   * - Static phase error, 8 samples, stretch (static_phase_error)
     - at most 20 ps
     - 30.8 ps (missed)
     -
     -
     - schematic
     - signoff sim, commit a893228 (design run)
   * - Logic bench, failed cases (logic_bench)
     - 0
     - 0
     -
     -
     - RTL
     - CI 5b77289
   * - Logic reset test, unknown outputs (logic_reset)
     - 0
     - 0
     -
     -
     - RTL
     - CI 5b77289
   * - Logic routed, violations (flow_routed)
     - 0
     - not yet built
     -
     -
     - flow
     -
   * - Logic setup slack, slow and fast, 5% derate (flow_setup)
     - at least 0 ns
     - not yet built
     -
     -
     - flow
     -
   * - Logic hold slack, slow and fast, 5% derate (flow_hold)
     - at least 0 ns
     - not yet built
     -
     -
     - flow
     -
   * - Placed area of the logic, reported (logic_area)
     -
     - not yet built
     -
     -
     - flow
     -

The bandwidth and margin rows judge nine points a corner: the lock points of
2.90, 2.97 and 3.04 GHz and both ends of the lock range (vdd/2 plus and minus
0.45 V) on each channel's bank code, with the pump code that the sequencer
takes. They also judge every channel from 2.90 to 3.04 GHz at 1 MHz through
the packaged model on the bench's record, each with its two verify counts at
their floor and with either or both one higher, as the window's phase against
the divider can leave them. The verify counts are read on the oscillator
curves at the vtune of a transistor run of the verify presets (bias_gen, pfd,
cp, loop_filter and the route loads as ``synth`` wires them, the varactor on
vtune, each channel's divider at its own frequency, pump codes 2 and 7), in
which the PFD gives no pulse (verify_pump_idle). The whole-loop run starts at 2.95 GHz (Nint 29, fraction 0.5) from
preset codes and voltages with the divider edge 500 ps late, and runs for
1.0 us with ``gamrel_logic`` in the loop through d_cosim. The in-lock run
takes 2.912 GHz (Nint 29, fraction 0.12). The phase noise behind the jitter
leaves out the sources listed under ``jitter_estimate_scope`` in section 9.

The fractional spur is the worst over the model bench's 17 spur words and
eight channels near an integer. The words run on the band curve of the
2.97 GHz channel (Nint 29), moved in frequency so that each word's channel
lies at that channel's lock vtune. They are offsets of 10 kHz, 30 kHz,
100 kHz, 300 kHz, 1 MHz, 3 MHz and 5 MHz above and below an integer, and
the fractions 0.2502, 0.5005 and 0.3712. The gain and tap ratio are trained
once, on the fraction 0.3712 over 6000 comparisons, and each word then runs
from them with the LMS in its last gear, for 1000 comparisons of settling
and 2000 to 60 000 recorded comparisons (six periods of its lowest tone).
The channels 2.9006, 2.9012, 2.9018, 2.9026, 2.9980, 2.9998, 3.0012 and
3.0020 GHz each run on their own bank curve from the reset registers through
the sequencer's centring and calibration, and are read from 100 us after
calibration starts. Their worst reads -45.4, -42.2 and -44.3 dBc at tt, ss
and ff (2.9026, 2.9998 and 2.9012 GHz), and the spur words' worst -43.5,
-46.1 and -42.6 dBc (model, DTC table extracted, CI 5b77289). ``make spur-
sweep`` runs 171 channels, 0.2 MHz apart within 10 MHz of 2.90 and 3.00 GHz
and 5 MHz apart over the range, the same way, from a model bench record.

The logic is simulated in these runs as RTL, so the loop's power leaves it
out. The rows and figures of the OpenROAD flow (routing, setup and hold
slack, the logic's placed area and its power) are not yet built and stand in
``signoff/pending``.

5. Start-up sequence
====================

After reset the sequencer in ``rtl/gamrel_sequencer.sv`` runs the steps below
on ``ref_clk``. The times hold at 100 MHz with the reset registers, and the
model's ``lock_time_us`` follows them (``model/gamrel_model/figures.py``).

.. list-table::
   :header-rows: 1

   * - State
     - Reference cycles
     - Time
     - Action
   * - BIAS
     - 100
     - 1.0 us
     - bias on, bank 16, vg and vb at their registers, vtune preset to vdd/2
   * - KICK
     - 50
     - 0.5 us
     - vg and vb at ``vg_kick`` and ``vb_kick``, so the core starts hard
   * - TRIM
     - 10 a step, 8 steps
     - 0.8 us
     - vg and vb one code a step back to their registers (oscillator failure after 16 steps)
   * - SEARCH
     - 7 x (24 + 256)
     - 19.6 us
     - a count window at bank code 24, then a binary search of the 5 bank bits from code 16
   * - VERIFY
     - 2 x (24 + 512) + 16
     - 10.88 us
     - counts at the 0.3 V and vdd - 0.3 V presets, then the pump-code search (repeated after each of up to two bank moves)
   * - CLOSE
     - 16
     - 0.16 us
     - preset released, pump on, accumulator started
   * - LOCK
     - windows of 256
     -
     - lock declared on the fourth good window in a row with the edge difference still
   * - CENTRE
     - up to 2000
     - up to 20 us
     - sampler centring repeated on the settled loop with the LMS stopped
   * - CALIBRATE
     -
     -
     - LMS running, lock watched, the trim tracking within 2^20 of an integer

Each count window starts 24 cycles after the bank or preset moves. A search
or verify window of 2^w reference cycles counts divider edges with the divider
at Nint, and the count c is on target where c x Nint = 2^w x (Nint +
fraction). The loop closes 32.94 us after reset with the reset registers and
no bank move. A window counts as good when it holds 256 plus or minus 1
divider edges, and lock is lost when a window is off by more than 2 or the
sampled edge difference moves by 2 or more. A LOCK state that reaches no lock
within 2000 cycles (20 us), a lost lock and a stopped core each restart the
sequence from KICK, and the fourth failure ends in FAILED. A commit of a new
channel restarts from SEARCH, or from KICK after FAILED.

The time from reset to lock, from the model with the DTC table of the
extracted layout (lock_time, stretch row, CI 5b77289), is given below for a
channel whose search ends on the bank that the verify keeps. Each verify move
adds 10.88 us (two windows of 24 + 512 cycles and the 16-cycle pump-code
search). The figures add to the sequencer's time the settling from the high
verify preset, where the verify leaves vtune, until the phase error stays
within 25 ps of its final mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
   * - Lock time from reset (us)
     - 35.7
     - 38.4
     - 37.2

The accumulator starts up to six divider edges after the loop closes, once
its six-edge pipeline is full, which the model leaves out (0.06 us at most).

6. Calibration
==============

**Band search.** A first window at bank code 24 is compared with the next at
code 16, and nearly equal counts are taken as a core that does not tune
(oscillator failure). The five bank bits are then decided from the top,
keeping a bit while the band is still fast. The count arithmetic compares
the window count times Nint with the target at 24 fraction bits.

**Verify.** On the chosen code vtune is preset to 0.3 V and then to vdd -
0.3 V, and a window is counted at each. The reference and the divider keep
running, but ``pump_on`` is low, so the PFD's flops stay cleared and the pump
steers into its dump node. vtune therefore sits at the preset buffer's level,
0.321 V and 1.487 V at tt, whatever the divider's frequency error (model
bench, schematic). If the target lies outside the two
counts the bank moves one code toward it (more capacitance when the target
is below) and the verify repeats, at most twice. A target beyond code 0 or
31, or still outside after two moves, is a band failure. With
``bank_override`` set the search is skipped and the verify runs on the
register's code.

**Pump code.** After each verify a 16-cycle search in
``rtl/gamrel_verify.sv`` takes the pump code from the local slope at the
target. The slope is the mean slope of the verify span times the varactor's
shape in the eighth of the span that holds the target, and the code keeps
Icp x local slope x 1.2 V at 2.70 x 2^w counts, with each threshold halfway
between codes. ``gamrel_model.band.pump_code`` follows the same rule bit for
bit. The target puts the bandwidth near the middle of 1.3 to 2.7 MHz, so a
count one higher, which the window's phase against the divider can give,
leaves the bandwidth inside those limits. With ``pump_auto`` clear the
register's code is used.

**Sampler trim.** From the first good lock window the sampler trim moves one
step a sampler window against the window's majority, starting from the
TRIM register. The LMS starts once the majority has changed sign. After lock
is declared the centring is repeated on the settled loop with the LMS
stopped, and it ends at the first change of sign, at a trim end (status bit
5) or on a 20 us time-out (status bit 15). On a fraction word within 2^20 of
an integer (6.25 MHz at 100 MHz) the trim keeps tracking after that change
through CALIBRATE. There each wrap of the residue steps the phase error
inside the loop bandwidth, and the gain's votes read the step against a
threshold that follows the settled error.

**Gain and tap-ratio LMS.** A sign-sign LMS in the divider domain trains the
DTC gain (fine steps a period, 9.3 fixed point) against the residue and the
tap ratio (fine steps a tap, 6.3 fixed point) against the fine code. The
sampler bit of a comparison arrives two divider edges after it, so the residue
and the fine code are delayed by two edges before they are correlated with it.
Both regressors are high-pass filtered by a first-order mean with a shift of
4, and the update is frozen while the filtered residue is within 1/16 of full
scale of its mean (integer channels and slow ramps near them). The gain is
held to 0 to 4095 and the ratio to 192 to 256. The ``hold`` bit and integer
mode stop the LMS. Updates that a limit cuts count up and others count down,
and a count of 4096 sets the calibration failure. The reset values 1515 and
236 are the gain and trained ratio of the model bench at tt on the drawn
converter's extraction (``signoff sim signoff/gamrel.toml model``, commit
4c54df8, model from schematic blocks with the extracted DTC table), against
1214 and 238 at ss and 1860 and 236 at ff.

7. Plots
========

The plots in ``doc/plots`` are listed below with the runs that drew them.

.. list-table::
   :header-rows: 1

   * - Plot
     - Content
     - Source and run
   * - ``vco_tuning_tt.png``
     - oscillator frequency against vtune for every bank code at tt
     - schematic, ``make vco-plot`` design run on commit e168093, before the buffered oscillator bias of commit 1d4d725 (the coverage rows of section 4 are the current figures)
   * - ``lock_tt.png``
     - lock transient of the whole loop at tt, the model's response drawn over the transistors
     - schematic blocks with the DTC extracted, and model, ``make run`` design run on commit 6cf3a74
   * - ``lock_ss.png``, ``lock_ff.png``
     - lock transients at ss and ff
     - schematic blocks with the DTC's schematic of that time, and model, CI of commit cad25dd
   * - ``phase_noise_tt.png``
     - output phase noise by source at tt
     - model, estimate, ``make run`` design run on commit 6cf3a74
   * - ``dtc_layout.png``
     - the drawn DTC
     - layout, ``make layout-plot`` on commit 63e661d
   * - ``dtc_tt.png``
     - DTC code-to-delay table at tt
     - extracted layout (capacitance only), dtc bench of CI 6cf3a74

.. image:: plots/vco_tuning_tt.png
   :width: 80%

.. image:: plots/lock_tt.png
   :width: 80%

.. image:: plots/phase_noise_tt.png
   :width: 80%

.. image:: plots/dtc_layout.png
   :width: 80%

.. image:: plots/dtc_tt.png
   :width: 80%

8. Area
=======

Only the DTC is drawn. Its area and that of the logic are the figures below.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Source
     - Run
   * - DTC (``dtc``)
     - 4632.2
     - drawn layout (``dtc.area_um2``), wiring 417.6 fF
     - CI 5b77289, ``signoff/dtc.toml``
   * - Logic (``gamrel_logic``)
     - not yet built
     - placed area of the OpenROAD flow (``flow.logic_area_um2``)
     -

The quick synthesis of ``make timing`` (Yosys onto the slow Liberty, no
placement) reads a cell area of 102 313 um² for ``gamrel_logic`` (design run
of commit 685bfb7). It is not the flow's placed area.

Every other block is estimated from the device areas of its schematic by
``gamrel/area.py`` (``make area``). A MOSFET counts its gate area (total width
over all fingers times length), a MIM capacitor its plate, a poly resistor
its body, a diode its junction area and a bipolar its emitter. The kit's
standard cells are counted through their transistors in the kit's cell
netlist, and a subcircuit counts once for each instance. No layout factor is
applied, so each figure is a lower bound of the block's drawn area. The drawn
DTC takes 66 times its device area of 70.1 um², though a chain of small
devices is an extreme case. The coil's pi model holds no kit device and is
not counted, and the well diodes of ``vco_core`` (1320 um²) stand for its
deep n-well and p-well. The three wire-load MIMs of ``synth`` (12 um² in
all) are estimates of routing that the drawn top will replace.

.. area table, generated: begin

The table below is generated by ``gamrel/datasheet.py`` (``make datasheet``) with
the count of ``gamrel/area.py`` over ``circuits/*.spice``. Each figure is the device
area of one instance in um², with no layout factor (estimate, schematic).

.. list-table::
   :header-rows: 1

   * - Cell
     - Within
     - Count
     - MOS gate
     - MIM plate
     - Resistor body
     - Diode and bipolar
     - Total
     - Devices
   * - ``synth``
     -
     - 1
     - 5545.5
     - 40120.7
     - 789.6
     - 1424.0
     - 47879.8
     - 1023
   * - ``bias_gen``
     - ``synth``
     - 1
     - 2132.7
     - 2481.1
     - 585.5
     - 104.0
     - 5303.3
     - 105
   * - ``vco``
     - ``synth``
     - 1
     - 956.5
     - 3980.6
     - 105.4
     - 1320.0
     - 6362.5
     - 121
   * - ``vco_core``
     - ``vco``
     - 1
     - 98.4
     - 968.0
     - 1.4
     - 1320.0
     - 2387.8
     - 10
   * - ``coil_pi``
     - ``vco``
     - 1
     - not counted
     - not counted
     - not counted
     - not counted
     - not counted
     - 0
   * - ``vco_bank``
     - ``vco``
     - 1
     - 38.3
     - 1391.6
     - 24.5
     - 0.0
     - 1454.4
     - 36
   * - ``vco_varactor``
     - ``vco``
     - 1
     - 130.0
     - 0.0
     - 0.0
     - 0.0
     - 130.0
     - 6
   * - ``vco_bias``
     - ``vco``
     - 1
     - 689.8
     - 1621.0
     - 79.5
     - 0.0
     - 2390.3
     - 69
   * - ``lo_buffer``
     - ``synth``
     - 1
     - 9.0
     - 144.5
     - 10.5
     - 0.0
     - 164.0
     - 12
   * - ``divider``
     - ``synth``
     - 1
     - 88.1
     - 511.0
     - 75.9
     - 0.0
     - 675.0
     - 217
   * - ``div_cml23``
     - ``divider``
     - 1
     - 59.1
     - 413.0
     - 68.9
     - 0.0
     - 541.0
     - 74
   * - ``cml2cmos``
     - ``divider``
     - 1
     - 3.9
     - 98.0
     - 7.0
     - 0.0
     - 108.9
     - 20
   * - ``div_tspc23``
     - ``divider``
     - 3
     - 8.4
     - 0.0
     - 0.0
     - 0.0
     - 8.4
     - 41
   * - ``dtc``
     - ``synth``
     - 1
     - 70.1
     - 0.0
     - 0.0
     - 0.0
     - 70.1
     - 321
   * - ``pfd``
     - ``synth``
     - 1
     - 33.3
     - 0.0
     - 0.0
     - 0.0
     - 33.3
     - 116
   * - ``bbpd``
     - ``synth``
     - 1
     - 13.2
     - 144.4
     - 0.0
     - 0.0
     - 157.6
     - 58
   * - ``cp``
     - ``synth``
     - 1
     - 2232.7
     - 2384.5
     - 0.0
     - 0.0
     - 4617.2
     - 56
   * - ``loop_filter``
     - ``synth``
     - 1
     - 9.9
     - 30462.6
     - 12.3
     - 0.0
     - 30484.8
     - 14

.. area table, generated: end

9. Unmet figures
================

Every row, cell and fault not yet built or met stands in ``signoff/pending``,
which CI prints.

.. unmet figures, generated: begin

The 19 rows below are generated by ``gamrel/datasheet.py`` (``make datasheet``)
from ``signoff/pending`` and are printed as they stand there, each with its best
figure where one was read.

**Logic through the flow.**

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Reason and best figure
   * - ``gamrel:spec:flow_routed``
     - the OpenROAD flow script of the logic is not built yet
   * - ``gamrel:spec:flow_setup``
     - the OpenROAD flow script of the logic is not built yet; the quick synthesis of ``make timing`` (Yosys onto the slow Liberty, OpenSTA at 8 ns with a 5% late derate, no placement, design run of commit 685bfb7) puts the DTC word at 7.29 ns against the 7.7 ns it may take, but reads 14.13 ns on the LMS path from residue_q (loaded on the falling edge of ref_d) into the ratio hold and stuck count, where half a period (3.7 ns) is allowed, 31.90 ns in the reference domain through the pump-code comparisons and 17.72 ns on the reset's recovery paths with their fanout unbuffered (doc/design_notes.rst 6.6)
   * - ``gamrel:spec:flow_hold``
     - the OpenROAD flow script of the logic is not built yet

**Crossings (make crossings, schematic).**

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Reason and best figure
   * - ``crossing_preset_ss_cold``
     - at slow transistors, 1.71 V and -40 C the preset's mid level still creeps in the last fifth of the preset bench's window (vpreset 0.876 V at 300 ns, 0.855 V at 449 ns), so no preset time is read; the bias current is settled there
   * - ``crossing_pump_ss_cold``
     - at slow transistors, 1.71 V and -40 C the pump's zero of net charge on nominal models sits at 107.0 ps (divider early) with 5.5% more down than up current and a reference spur of -62.4 dBc (benches/pump.py at the crossing, make crossings, commit b78be13, schematic), against 11.3 to 40.3 ps at the other crossings and within 10 ps in the loop at tt, ss and ff; the up switch's release comes late at low supply and cold, as at ss before the PFD drivers were resized; not mended
   * - ``crossing_pump_ff_passives_high``
     - at fast transistors, 1.89 V, -40 C and high passives the pump bench stops in its oscillator fit (bank code 12: the frequency still moves by -0.31 MHz over 3 ns after 16 ns), so no pump figure is read there (make crossings, commit b78be13, schematic); the fit's settling window is set for tt, ss and ff

**Block figures below their targets, found in design runs (schematic).**

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Reason and best figure
   * - ``pump_compliance``
     - the untrimmed static phase error reads 5.2 to 30.8 ps at tt, 5.2 to 51.3 ps at ss and 10.5 to 31.3 ps at ff over the eight mismatch samples (signoff sim, schematic), against the 20 ps stretch row, while the pump's zero of net charge in the loop is within 4.3 ps of zero on nominal models at every corner; every sample sits on the divider-early side, from the flops' and their output gates' mismatch (up to 25 ps of down-switch turn-on) and 0.6 to 2.8% of up and down current mismatch over the 0.7 ns overlap; eleven attempts are recorded (seven handover repairs, two PFD resizes, a pump bench into the loop filter, the up-side reference four times larger); the next is PFD flops of devices larger than the kit cell's
   * - ``preset_level_error``
     - the transmission-gate preset reaches 0.3 V, vdd/2 and vdd - 0.3 V within 0.2 us at every corner (0.141, 0.185 and 0.103 us at tt, ss and ff with C1 at 60 pF and the preset buffer's tails at 700 uA, 25 of 70 fingers off at vdd/2; benches/preset.py design runs, schematic), but settles 20 to 22 mV above 0.3 V and 32 to 46 mV below vdd - 0.3 V, and bias_gen draws 1.09 to 1.33 mA at tt against the 0.8 mW budget of bias_gen and vco_bias; a slew boost without standing current needs the preset select inside bias_gen or a class-AB output stage, not tried
   * - ``bbpd_trim_span``
     - the sampler trim spans -55 to +75 ps (about 4 ps a step), wider than the plus or minus 40 ps planned
   * - ``vco_varactor_load``
     - the varactor loads vtune with 0.20 to 0.64 pF (0.43 pF at the lock vtune, tt and ss), above the 0.3 pF that the filter's C3 allows with it
   * - ``vco_bias_buffer``
     - the buffered body output settles in 68 ns after a code step at ss (benches/vco_bias_step.py --corner ss), over the 50 ns planned (24 to 41 ns at tt, 27.5 ns at ff), and the kick is slew-limited (start-up to 90% amplitude 15.7 ns at tt against 9.6 ns before)
   * - ``vco_core_current``
     - the core draws 3.4 to 3.7 mA at register codes against the 3 mA planned (6.2 mW against a 5.4 mW budget)
   * - ``pump_vco_fit_mismatch``
     - with ss mismatch sample 8 the oscillator's core at register codes (vg 2, vb 2) does not sustain its swing (0.98 to 0.08 V in 3 ns) in the pump bench's fixture; samples 1 and 2 fit with Kvco 70.0 and 65.4 against 66.9 MHz/V nominal, so the pump bench takes the oscillator's figures on the corner's nominal models
   * - ``pump_noise``
     - with both sources on the pump's current noise is set by its bias path (the up-side reference about 19%, bias_gen's amplifier about 35%, the code switch about 10% of the noise from 0.1 to 30 MHz), giving 408, 510 and 340 fs of the jitter estimate at tt, ss and ff against the 100 fs planned (gamrel/jitter.py design runs, schematic, estimate)
   * - ``jitter_estimate_scope``
     - the jitter estimate leaves out the noise of bias_gen's and the core's poly resistors (noiseless in ngspice .noise), the CML prescaler and cml2cmos, the vco_bias gate and body lines, and the losses of the bank switches and varactor; it takes the DTC at one code and the sources at the middle channel's lock point
   * - ``dtc_resistive_extraction``
     - on a resistive extraction of the drawn converter (design run, not the capacitance-only extraction that signoff simulates) a tap spans 31.49 fine steps at ff_hot, over the 31 that leave one fine step to spare, and at ss_cold the fine step reads 3.08 ps and the boundary into tap 10 -3.47 ps, over the 3 ps of dtc_step; li and poly in the chain (about 1.3 kOhm to the inverter gate of a cell) and at the fine driver's gate lengthen the tap by 36% and the fine step by 32% at tt (doc/design_notes.rst 6.3, commit 63e661d); carrying the chain's y and w nodes and the driver's gate on metal is not built

**CPU time of the benches.**

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Reason and best figure
   * - ``loop_bench_time``
     - the whole-loop bench took 39.9, 32.9 and 40.8 CPU minutes at tt, ss and ff in the clean-clone CI of commit 5b77289, its 1.0 us main run 34.7, 28.8 and 33.7 and its fits 2.7 to 3.0, on a machine whose unchanged dtc and vco benches took 13 to 35% more than in the CI of fe081e7, with the run at ss on the same 101 242 time points and 3.37 Newton iterations a point (30.2, 27.4 and 32.9 in the CI of fe081e7, its main run 26.5, 24.3 and 27.2; 35.3, 32.5 and 37.7 in that of 26b9638, whose unchanged dtc bench ran 7 to 12% slower; 45.6, 42.4 and 50.5 in that of 6cf3a74, whose unchanged dtc bench ran 17 to 20% slower than in 26b9638's; 48.1, 45.3 and 55.0 in that of 6790fe3; 32.1, 31.5 and 37.5 on another machine of this kind), against the 15 a corner aimed at and the 30 allowed; in the CI of 6cf3a74 the 1.0 us main run took 41.0, 38.1 and 44.1 of it (101 191 time points at the 10 ps cap, 3.67 Newton iterations a point, 76% device evaluation), the block fits 2.5 to 3.1 and the two aiming runs 1.0 to 1.3; the kit's xhigh_po resistors cost about five MOSFETs each in evaluation, and the loop's 56 of them (20 in bias_gen's preset level legs) take about 29% of its transient time (doc/design_notes.rst 6.5); attempts recorded: 8, 10 and 12 ps steps (12 ps held accuracy at ss in 18.2 minutes), xtrtol 7, three scanned codes, a one-run code scan (failed), a cheaper pump deck, the logic's three idle output buffers left out (no gain), reltol 3e-3 (1.5% fewer iterations), one settled fit over the whole lock range (step_error_pct moved from 2.1, 5.3 and 5.2% to 5.3, 8.6 and 7.9%, not kept), one set of fits for the loop, settle and in-lock benches (signoff runs each bench's command on its own and takes BENCH.NAME only from a bench of that name, so not built), the fit's first settled run placed from 1/f^2 and the scan's offset (kept: one settled run where two ran, fits from 3.8 to 6.4 down to 2.5 to 3.1 minutes, notes 6.7)
   * - ``dtc_bench_time``
     - the dtc bench on the drawn DTC's extraction took 12.7, 12.0 and 14.8 CPU minutes at tt, ss and ff in the clean-clone CI of commit 5b77289 on unchanged decks, 10.7, 10.4 and 13.1 in that of fe081e7 (its 512 delay runs 9.8, 9.4 and 10.6, operating points 0.5, 0.5 and 2.0, energy runs 0.4 to 0.5), 12.3, 11.5 and 14.4 in that of 26b9638 and 14.9, 14.4 and 17.2 in that of 6cf3a74 on the same decks (14.2, 13.2 and 16.0 in that of 6790fe3), over the 8 minutes planned and at ff within 4% of the 15-minute aim, which the same decks have passed by up to 15% on this kind of machine; attempts recorded: code bits through 1 kOhm (14 to 17% less), the energy run (1.1% of the bench), the long runs' tails (1.2% of its time points), the rising edge alone with the power from eight runs of both edges (the entry chain took 19.0 CPU minutes at tt with both edges in every run), one run a tap with the fine code stepped while the reference is low (2.4 times the CPU of runs from their own operating points, since each falling edge costs as many time points as a rising one, and delays up to 0.74 ps off), trtol 2 (steps moved by up to 0.35 ps)
   * - ``ci_cpu_budget``
     - the clean-clone CI of commit 5b77289 took about 262 CPU minutes (benches 257.3: loop 113.6, dtc 39.5, settle 31.6, in-lock 26.9, vco 20.1, model 13.5, pump 10.2, logic 1.9; five planted faults 0.9; make test's transistor checks about 4) against 160 allowed, and 57.9 minutes of wall time on 8 cores; its unchanged dtc and vco benches took 13 to 35% more than in the CI of fe081e7 and the settling runs and the loop's run at ss the same time points and Newton iterations, so the rise is the machine's, while the model bench's verify-preset runs (0.27 to 0.30 CPU minutes a corner) and the pump_on_unwired fault (0.16) add about 1.0 CPU minute, not offset elsewhere; the CI of fe081e7 took about 207 (benches 202.0: loop 90.5, dtc 34.2, settle 23.6, in-lock 18.7, vco 15.6, model 9.8, pump 8.0, logic 1.6; four planted faults about 1.4) and 45.2 minutes of wall time, its unchanged dtc bench 7 to 12% faster than in that of 26b9638, which took about 242 and 53.0 minutes; that of 6cf3a74 took about 297 and 69.0 minutes, and its unchanged dtc bench ran 17 to 20% slower, so most of the fall is the machine's; the CI of 6790fe3 took about 315 and 69.5, and another machine of this kind ran those decks in about 225; attempts recorded: planted faults moved to the shortest benches that catch them (31 to 0.23), the settle run shortened to 1.0 us, the in-lock run to 10 cycles, the dtc bench on the rising edge alone, xtrtol 7 and 3 and gear integration in the settle run (its divider count check fails at xtrtol 7 and 3, and gear took 13.3 CPU minutes of main run against 8.7), xtrtol 7 in the in-lock run (no CPU gain within the machine's noise, its phase errors moved), the loop's tolerances in the vco bench's start-up run (22% less, amplitudes 0.2 to 0.8% lower, not kept), one settled run in the loop's oscillator fit (kept, about 10 CPU minutes less); the loop bench (loop_bench_time) is the largest share, and its main run alone took 24 to 44 CPU minutes a corner over these runs

.. unmet figures, generated: end
