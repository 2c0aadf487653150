# ==============================================================================
# dr3.py                      Open-loop DTC code sign and timing run
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gamrel import cosim, measure, spice  # noqa: E402

REF_PERIOD_PS = 10000.0
REF_START_PS  = 20000.0
DTC_OFFSET_PS = 500.0
CYCLES        = 40
SKIP          = 4
FRACTIONS     = (0.25, 0.5)
MODELS        = [spice.ROOT / "rtl" / "sim" / name for name in ("frac_models.sv", "frac_openloop.sv")]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def openloop_deck(corner, logic):
    stop = REF_START_PS + (CYCLES + 1) * REF_PERIOD_PS
    outputs = " ".join(f"p{bit}" for bit in range(4)) + " " + \
        " ".join(f"c{bit}" for bit in range(cosim.CODE_BITS))
    body = f"""
* supply and reset
vsupply vdd 0 {{vdd}}
vreset  rst_n 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0 5n 0 5.1n {{vdd}})

* logic under test with the behavioural reference, DTC and divider
xlogic div rst_n {outputs} div vdd 0 frac_openloop
"""
    control = f"""
tran 1p {stop:.0f}p 0 20p
"""
    return spice.deck(corner, "DTC code sign and timing, open loop", body, control,
                      std_cells=True, includes=[logic])


def model_plusargs(settings):
    vco_period = REF_PERIOD_PS / (settings.nint + settings.frac)
    return [f"+ref_period={REF_PERIOD_PS:.6f}", f"+vco_period={vco_period:.9f}",
            f"+dtc_step={vco_period / settings.gain:.9f}", f"+dtc_offset={DTC_OFFSET_PS:.6f}",
            f"+ref_start={REF_START_PS:.6f}",
            f"+vco_start={REF_START_PS + DTC_OFFSET_PS + vco_period:.9f}",
            f"+div_start={REF_START_PS + DTC_OFFSET_PS + vco_period - 1.0:.9f}"]


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

def phase_error_run(corner, frac, workdir, sources=cosim.FRAC_SOURCES, model_args=()):
    """PFD error (divider edge minus ref_d edge) in ps, the DTC step in ps and the hazard count."""
    workdir = Path(workdir)
    settings = cosim.FracSettings(nint=29, frac=frac)
    sense = [f"p{bit}" for bit in reversed(range(4))] + [f"c{bit}" for bit in reversed(range(cosim.CODE_BITS))]
    logic = cosim.frac_block(workdir, settings, sources=list(sources) + MODELS, top="frac_openloop_bench",
                             name="frac_openloop", clocks=("clk",), sense=sense, drive=["div"],
                             model_args=model_plusargs(settings) + list(model_args))
    log = spice.run(openloop_deck(corner, logic), workdir, "openloop")
    events = cosim.printed_events(log)

    t_div, t_ref = events["div"], events["ref_d"]
    if t_div.size < CYCLES - 2:
        raise spice.SimulationError(f"{t_div.size} divider edges, expected about {CYCLES}")
    window = (t_ref > t_div[0] - REF_PERIOD_PS * 0.5e-12) & (t_ref < t_div[-1] + REF_PERIOD_PS * 0.5e-12)
    errors = measure.phase_errors(t_div, t_ref[window])[SKIP:] * 1e12
    step = REF_PERIOD_PS / (settings.nint + settings.frac) / settings.gain
    return errors, step, events["hazard"].size


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spice.DEV_CORNERS))
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "dr3"))
    args = parser.parse_args()

    failed = False
    for frac in FRACTIONS:
        label = f"{round(frac * 100):03d}"
        workdir = Path(args.workdir) / label
        corner = spice.dev_corner(args.corner, [], workdir)
        errors, step, hazards = phase_error_run(corner, frac, workdir)
        spread = float(np.ptp(errors))
        print(f"error_ptp_ps_{label} = {spread:.4f}")
        print(f"error_mean_ps_{label} = {np.mean(errors):.4f}")
        print(f"dtc_step_ps_{label} = {step:.4f}")
        print(f"code_hazards_{label} = {hazards}")
        failed |= spread > step or hazards > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
