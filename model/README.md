# Gamrel loop model

## 1. Design

gamrel_model steps the Gamrel loop edge by edge. The reference passes the DTC with the delay of the current code from a code-to-delay table. The PFD turns the pump up and down with its reset overlap and the down current's mismatch. The pump charge enters the exact filter network (R1 C1, C2, R3, C3 with the varactor's load), which is integrated exactly between edges from its modes. The oscillator runs at f(vtune) from the band table, and the divider counts the modulus set by the accumulator and adds its delay. The accumulator, DTC word and the sign-sign LMS of the gain and tap ratio are bit-exact with rtl/gamrel_frac.sv and rtl/gamrel_lms.sv. The inner loop is compiled with numba. The linear figures come from the same network with the pump, Kvco/N and the sampling delay.

## 2. Installation

The package needs Python 3.10 or later, numpy and numba, and no circuit simulator.

    pip install ./model

## 3. Interface

All quantities are in SI units (A, ohm, F, Hz, V, s). Fixed-point words are passed as integers: the fraction as 24 bits, the gain g as 9.3 fine steps per oscillator period, the tap ratio p as 6.3 fine steps per tap. The parameters of LoopParams are listed below.

| Field | Unit | Meaning |
|---|---|---|
| icp_a | A | pump up current |
| icp_mismatch | | down current / up current - 1 |
| overlap_s | s | PFD reset overlap |
| r1, c1, c2, r3, c3 | ohm, F | filter network, c3 with the varactor's load |
| kvco_hz_v | Hz/V | oscillator gain for the linear figures |
| f_vtune | | band: callable f(vtune) or (vtune, frequency) arrays; None gives a line of slope kvco_hz_v through the channel at vtune0 |
| n_div | | mean division ratio for the linear figures |
| div_delay_s | s | divider delay |
| ref_hz | Hz | reference frequency |
| dtc_table_s | s | delay of each of the 512 codes |
| loop_delay_s | s | sampling delay of the linear model |

The functions are listed below.

| Function | Returns |
|---|---|
| loop_gain(params, f_hz) | open-loop gain, complex |
| bandwidth_margin(params) | (unity-gain frequency in Hz, phase margin in degrees) |
| step_response(params, nint, frac_word, gain, ratio, phase_step_s, cycles, vtune0, lms_step=0, sampler_offset_s=0, fractional=True) | e[k] in s, divider edge minus delayed reference edge, from reset with the divider phase_step_s late |
| simulate(same arguments) | the run with edge times, gain, ratio, frozen flag and vtune at each comparison |
| frac_spur_dbc(params, words, nint=29, ...) | (worst spur in dBc, dBc by word) after the LMS has converged |
| lock_time_us(params, ...) | time from reset in us: sequencer plus settling until \|e - final mean\| stays under 25 ps |
| converge_lms(params, nint=29, vtune0=0.9, ...) | (gain, ratio, sampler offset in s) after the LMS converges on a mid-band word |
| jitter_estimate(params, sources) | (rms jitter estimate in s, estimate by source) from 10 kHz to 50 MHz |
| output_phase(params, sources, f_hz) | output phase noise of each source (rad²/Hz, both sidebands) |
| discrete_response(params, phase_step_s, cycles) | e[k] of the small-signal sampled loop |
| load_params(path, channel) | LoopParams of one channel from the model bench's model_params.json |
| band.band_search, band.verify_move, band.pump_code | bank code, verify step and pump code as gamrel_sequencer chooses them from counts |

A jitter source is a tuple (kind, frequency_hz, psd), covering 10 kHz to 50 MHz. The kinds are vco_dbc (free-running oscillator, dBc/Hz), input_dbc (at the PFD input, dBc/Hz), input_s2 (time noise at the PFD input, s²/Hz), pump_a2 (pump output current, A²/Hz), vtune_v2 (vtune with the pump open, V²/Hz) and output_dbc (already at the output, dBc/Hz). Jitter and phase noise from the model are estimates.

The model bench writes model_params.json into its run folder at each corner. It holds the corner, the commit, the fields shared by all channels (pump mismatch, overlap, R1, C1, C2, R3, divider delay, reference, DTC table, sampling delay) and, for each of the channels 2.90, 2.97 and 3.04 GHz, the up current at the chosen pump code, C3 with the varactor's load, Kvco and the band table at the lock point, with the bank code, pump code and lock vtune beside them. The parameters of a channel are loaded as shown below.

    import gamrel_model
    params = gamrel_model.load_params("model_params.json", "2.97")
    fc, margin = gamrel_model.bandwidth_margin(params)

The sequencer times of lock_time_us follow gamrel_sequencer at 100 MHz: 1 us of bias, 0.5 us of kick, 0.1 us a trim step, seven search windows of 24 + 256 cycles, two verify windows of 24 + 512 cycles and a pump-code search of 16 cycles for each verify, and 16 cycles of close. The lock time adds the settling from the high verify level, vdd - 0.3 V, at which the preset leaves vtune.

## 4. LMS

The sampler bit at a divider edge belongs to the comparison two divider edges earlier (LATENCY 2, one register after the sampler), and the LMS delays the residue and fine code by the same two edges. Both regressors are high-pass filtered by a first-order mean with a shift of 4. The update is frozen while the filtered residue is within 1/16 of full scale of its mean, which holds on an integer channel, at fraction 0 and on the slow ramps near an integer channel. The gain limits are 0 and 4095, the ratio limits 192 and 256.
