# Gamrel loop model

## 1. Design

gamrel_model steps the Gamrel loop edge by edge. The reference passes the DTC with the delay of the current code from a code-to-delay table. The PFD turns the pump up and down with its reset overlap and the down current's mismatch. The pump charge enters the exact filter network (R1 C1, C2, R3, C3 with the varactor's load), which is integrated exactly between edges from its modes. The oscillator runs at f(vtune) from the band table, and the divider counts the modulus set by the accumulator and adds its delay. The accumulator, DTC word and the sign-sign LMS of the gain and tap ratio are bit-exact with rtl/gamrel_frac.sv and rtl/gamrel_lms.sv. The inner loop is compiled with numba, once, into the package's cache. The linear figures come from the same network with the pump, Kvco/N and the sampling delay.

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
| load_params(path, channel) | LoopParams of one stored channel from the model bench's model_params.json |
| load_sources(path) | noise sources of the jitter estimate from a model_params.json |
| channel_point(path, channel_hz, count_offsets=(0, 0)) | LoopParams and lock point (bank code, verify moves, pump code, lock vtune) of any channel from 2.90 to 3.04 GHz; count_offsets adds the window's phase (0 or 1) to the pump code's low and high verify count |
| channel_params(path, channel_hz) | LoopParams of any channel from 2.90 to 3.04 GHz |
| report(path, channel_hz, phase_step_s=100e-12) | figures of one channel as a dict (section 5) |
| band.band_search, band.verify_move, band.pump_code | bank code, verify step and pump code as gamrel_sequencer chooses them from counts |

A jitter source is a tuple (kind, frequency_hz, psd), covering 10 kHz to 50 MHz. The kinds are vco_dbc (free-running oscillator, dBc/Hz), input_dbc (at the PFD input, dBc/Hz), input_s2 (time noise at the PFD input, s²/Hz), pump_a2 (pump output current, A²/Hz), vtune_v2 (vtune with the pump open, V²/Hz) and output_dbc (already at the output, dBc/Hz). Jitter and phase noise from the model are estimates.

The model bench writes model_params.json into its run folder at each corner. It holds the corner, the commit, the supply, the fields shared by all channels (pump mismatch, overlap, R1, C1, C2, R3, the filter's C3, divider delay, reference, DTC table, sampling delay), the frequency of each bank code at vdd/2 from the bench's code scan and the noise sources of the jitter estimate, taken at the 2.97 GHz lock point. For each of the channels 2.90, 2.97 and 3.04 GHz it holds the up current at the chosen pump code and its mismatch, C3 with the varactor's load, Kvco and the band table at the lock point, with the bank code, pump code, lock vtune and the vtune of the low and high verify presets (verify_vtune_v) beside them, and the varactor load and pump currents at 0.45 V, at the lock vtune and at 1.35 V. The bench's own figures (bandwidth, phase margin and jitter of each channel, and the spur and lock time of 2.97 GHz) are kept with them. The parameters of a stored channel are loaded as shown below.

    import gamrel_model
    params = gamrel_model.load_params("model_params.json", "2.97")
    fc, margin = gamrel_model.bandwidth_margin(params)

The sequencer times of lock_time_us follow gamrel_sequencer at 100 MHz: 1 us of bias, 0.5 us of kick, 0.1 us a trim step, seven search windows of 24 + 256 cycles, two verify windows of 24 + 512 cycles and a pump-code search of 16 cycles for each verify, and 16 cycles of close. The lock time adds the settling from the high verify preset, at which the preset leaves vtune.

## 4. LMS

The sampler bit at a divider edge belongs to the comparison two divider edges earlier (LATENCY 2, one register after the sampler), and the LMS delays the residue and fine code by the same two edges. Both regressors are high-pass filtered by a first-order mean with a shift of 4. The update is frozen while the filtered residue is within 1/16 of full scale of its mean, which holds on an integer channel, at fraction 0 and on the slow ramps near an integer channel. The gain limits are 0 and 4095, the ratio limits 192 and 256.

## 5. Usage

The model runs on the parameter record of one corner, which the model bench writes with its block fits in ngspice. The tt record of the bench (tests/cases/model_params_tt.json, written by `make model-params`) serves as the example. From the root of the repository, the package is installed and a channel is reported as shown below.

    pip install ./model
    python -m gamrel_model tests/cases/model_params_tt.json --channel 2.95e9
    python model/examples/channel_report.py tests/cases/model_params_tt.json --channel 2.95e9

The command prints one figure a line (`bandwidth_mhz = 2.0892`), and `--json FILE` also writes every figure with the step response. The example prints a short table and, with `--plot FILE` and matplotlib installed, draws the step response and the phase noise by source. From Python the same figures come from one call.

    figures = gamrel_model.report("model_params.json", 2.95e9)
    print(figures["bandwidth_hz"], figures["phase_margin_deg"], figures["jitter_s"])

A channel outside 2.90 to 3.04 GHz, a missing or garbled file and a record without noise sources each raise ValueError, and the command exits with status 2. A report takes about 25 s of one core, of which about 10 s compiles the edge-by-edge model and most of the rest runs the spur words.

The figures of the report are listed below.

| Key | Unit | Meaning |
|---|---|---|
| nint, frac_word | | channel word, 24-bit fraction |
| bank_code, verify_moves, pump_code | | as the sequencer chooses them |
| lock_vtune_v, kvco_hz_v, icp_a, c3_f | V, Hz/V, A, F | lock point and the loop's parameters at it |
| bandwidth_hz, phase_margin_deg | Hz, deg | unity-gain frequency and phase margin of the linear loop |
| jitter_s, jitter_by_source_s | s | rms jitter estimate from 10 kHz to 50 MHz, total and by source |
| frac_spur_dbc, spur_dbc_by_word | dBc | worst fractional spur over the spur words on the channel's curve, and each word's |
| channel_spur_dbc | dBc | worst tone of the channel's own word from 10 kHz to 10 MHz, None without one |
| dtc_gain, dtc_ratio | | gain and tap ratio after the LMS has converged |
| lock_time_us | us | lock time from reset with the reset registers |
| step_time_s, step_error_s | s | e[k] after the divider starts phase_step_s late, with the converged gain and ratio and the LMS still |
| step_settle_us | us | time after which e[k] stays within 5% of the step of its final mean |
| params | | LoopParams of the channel |

The noise sources are those of the 2.97 GHz lock point at every channel, shaped by the channel's own loop, as the model bench takes them. Jitter and spurs from the model are estimates.

## 6. Channels between the lock points

A channel from 2.90 to 3.04 GHz is served from the three measured lock points as the logic would lock it. The bank code is the band search on the scanned frequency of each code, followed by the verify on the code's curve, and the lock vtune, Kvco and pump code come from that curve as the bench takes them. The verify counts are read on the curve at the vtune of the verify presets, which the model bench measures on transistors with the pump idle as the circuit holds it (about 0.321 V and 1.487 V at tt), interpolated linearly in frequency between the neighbouring stored channels. A measured code keeps its curve. Another code's curve is interpolated in 1/f^2, the tank's capacitance, to which the bank adds linearly in the code at any vtune: the 1/f^2 of the measured codes on either side, less each one's 1/f^2 in the scan, is interpolated linearly in the code, and the code's own 1/f^2 in the scan is added. The varactor load on vtune, the up current per unit of (2 + pump code) and the pump mismatch are read at the lock vtune, piecewise linearly over 0.45 V, the lock vtune and 1.35 V, on each neighbouring stored channel, and interpolated linearly in frequency between the two. At a stored channel every parameter is the stored one.
