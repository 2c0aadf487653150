# ==============================================================================
# loop_behavioural.py         Behavioural loop around the accumulator RTL
# ==============================================================================
# Development deck: the pump, filter, oscillator, reference, DTC, divider and
# phase detector are ideal models. Only the logic's output buffers are kit cells.
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gamrel import cosim, measure, spice  # noqa: E402

REF_PERIOD_PS = 10000.0
DTC_OFFSET_PS = 500.0
START_LATE_PS = 300.0
KVCO_HZ_V     = 60e6
VTUNE_LOCK    = 0.9
ICP_A         = 500e-6
CHARGE_LSB_PS = 0.025
WINDOW_PS     = 1000.0
CYCLES        = 300
HOLD          = 50
SETTLED_PS    = 25.0
MODELS        = [spice.ROOT / "rtl" / "sim" / name for name in ("frac_models.sv", "frac_loop.sv")]

# The XSPICE oscillator gives its first rising edge at 0.49705 of a period
# plus its rise delay (1 ps), taken from a run at constant control.
VCO_FIRST_EDGE = 0.49705


# ------------------------------------------------------------------------------
# Timing of the start
# ------------------------------------------------------------------------------

def start_times(settings):
    """Reference, divider and PFD start times (ps), with the divider START_LATE_PS late."""
    vco_period = REF_PERIOD_PS / (settings.nint + settings.frac)
    first = VCO_FIRST_EDGE * vco_period + 1.0
    wanted = 20000.0 + DTC_OFFSET_PS + vco_period + START_LATE_PS
    vco_edge = first + round((wanted - first) / vco_period) * vco_period
    ref_start = vco_edge - START_LATE_PS - vco_period - DTC_OFFSET_PS
    return vco_period, ref_start, vco_edge - 1.0, vco_edge + 2000.0


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def loop_deck(corner, logic, settings):
    fref = 1e12 / REF_PERIOD_PS
    f_lock = (settings.nint + settings.frac) * fref
    f_low = f_lock - KVCO_HZ_V * VTUNE_LOCK
    f_high = f_lock + KVCO_HZ_V * (1.8 - VTUNE_LOCK)
    outputs = " ".join(f"p{bit}" for bit in range(4)) + " " + \
        " ".join(f"c{bit}" for bit in range(cosim.CODE_BITS))
    stop = 20000.0 + (CYCLES + 2) * REF_PERIOD_PS
    charge = [f"q{bit}" for bit in reversed(range(16))]
    word = " + ".join(f"{-(1 << bit) if bit == 15 else 1 << bit}*v(q{bit})" for bit in range(16))
    body = f"""
* supply and reset
vsupply vdd 0 {{vdd}}
vreset  rst_n 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 5n 0 5.1n {{vdd}})

* logic with the reference, DTC, divider and phase detector models
xlogic div rst_n {outputs} vco div window {' '.join(charge)} vdd 0 frac_loop

* pump, Icp x error in each window
bpump 0 in i={ICP_A * CHARGE_LSB_PS / WINDOW_PS:.6e}*({word})*v(window)/({{vdd}}*{{vdd}})

* loop filter
r1 in n1    12k
c1 n1 0     40p
c2 in 0     1p
r3 in vtune 4k
c3 vtune 0  0.3p
.ic v(in)={VTUNE_LOCK} v(n1)={VTUNE_LOCK} v(vtune)={VTUNE_LOCK}

* oscillator (phase integrator)
* d_osc schedules each edge at its exact time. A B-source integrator would
* reach the divider through an adc_bridge, which moves an edge by up to a step.
aosc vtune vco oscillator
.model oscillator d_osc cntl_array=[0 1.8] freq_array=[{f_low:.6e} {f_high:.6e}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p
"""
    control = f"""
tran 1p {stop:.0f}p 0 20p
wrdata loop.txt v(vtune)
"""
    return spice.deck(corner, "Behavioural loop around the accumulator RTL", body, control,
                      std_cells=True, includes=[logic])


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

def lock_run(corner, workdir, settings):
    """Reference edge times (s), phase errors (ps), hazard count and the last vtune (V)."""
    workdir = Path(workdir)
    vco_period, ref_start, div_start, pfd_start = start_times(settings)
    plusargs = [f"+ref_period={REF_PERIOD_PS:.6f}", f"+ref_start={ref_start:.6f}",
                f"+dtc_step={vco_period / settings.gain:.9f}", f"+dtc_offset={DTC_OFFSET_PS:.6f}",
                f"+div_start={div_start:.6f}", f"+pfd_start={pfd_start:.6f}",
                f"+charge_lsb={CHARGE_LSB_PS:.6f}", f"+window_width={WINDOW_PS:.6f}"]
    sense = [f"p{bit}" for bit in reversed(range(4))] + [f"c{bit}" for bit in reversed(range(cosim.CODE_BITS))]
    drive = ["div", "window"] + [f"q{bit}" for bit in reversed(range(16))]
    logic = cosim.frac_block(workdir, settings, sources=list(cosim.FRAC_SOURCES) + MODELS,
                             top="frac_loop_bench", name="frac_loop", clocks=("clk",), sense=sense,
                             digital=["vco"], drive=drive, model_args=plusargs)
    log = spice.run(loop_deck(corner, logic, settings), workdir, "loop")
    events = cosim.printed_events(log)
    if events["charge_overflow"].size:
        raise spice.SimulationError("phase error outside the charge word")
    t, (vtune,) = cosim.read_trace(workdir / "loop.txt", 1)

    t_div = events["div"][events["div"] > pfd_start * 1e-12]
    t_ref = events["ref_d"]
    t_ref = t_ref[(t_ref > t_div[0] - REF_PERIOD_PS * 0.5e-12) & (t_ref < t_div[-1] + REF_PERIOD_PS * 0.5e-12)]
    errors = measure.phase_errors(t_div, t_ref) * 1e12
    if errors.size < CYCLES - 5:
        raise spice.SimulationError(f"{errors.size} compared edges, expected about {CYCLES}")
    return t_ref, errors, events["hazard"].size, float(vtune[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spice.DEV_CORNERS))
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "loop_behavioural"))
    args = parser.parse_args()

    settings = cosim.FracSettings(nint=29, frac=0.5)
    corner = spice.dev_corner(args.corner, [], args.workdir)
    t_ref, errors, hazard, vtune = lock_run(corner, args.workdir, settings)
    start_error, hold_wander = measure.lock_figures(errors, hold=HOLD)
    centre = np.mean(errors[-HOLD:])
    outside = np.flatnonzero(np.abs(errors - centre) >= SETTLED_PS)
    settled = t_ref[outside[-1] + 1] if outside.size else t_ref[0]
    print(f"start_error_ps = {start_error:.3f}")
    print(f"hold_wander_ps = {hold_wander:.4f}")
    print(f"hold_mean_ps = {centre:.4f}")
    print(f"settle_time_us = {(settled - t_ref[0]) * 1e6:.4f}")
    print(f"vtune_end_v = {vtune:.5f}")
    print(f"code_hazards = {hazard}")
    np.savetxt(Path(args.workdir) / "errors_ps.txt", np.column_stack([t_ref, errors]))
    return 1 if hazard > 0 else 0


if __name__ == "__main__":
    sys.exit(main())
