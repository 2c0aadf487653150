# ==============================================================================
# channel_report.py           Loop figures of one channel, with a plot
# ==============================================================================
import argparse
import sys

import numpy as np

import gamrel_model


def plot(figures, sources, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = figures["params"]
    grid = np.logspace(4, np.log10(50e6), 300)
    phase = gamrel_model.output_phase(params, sources, grid)
    figure, (step, noise) = plt.subplots(1, 2, figsize=(10, 4))

    # phase step
    step.plot(figures["step_time_s"] * 1e6, figures["step_error_s"] * 1e12, lw=0.8)
    step.set_xlabel("time from the step (us)")
    step.set_ylabel("phase error e[k] (ps)")
    step.set_title(f"{figures['channel_hz'] / 1e9:.4f} GHz, {figures['corner']}: "
                   f"{figures['phase_step_s'] * 1e12:.0f} ps step (model)")
    step.grid(alpha=0.3)

    # output phase noise by source
    for name, density in phase.items():
        noise.semilogx(grid, 10 * np.log10(density / 2), lw=0.8, label=name)
    noise.semilogx(grid, 10 * np.log10(sum(phase.values()) / 2), "k", lw=1.2, label="sum")
    noise.set_xlabel("offset (Hz)")
    noise.set_ylabel("L(f) (dBc/Hz)")
    noise.set_title(f"phase noise estimate, jitter {figures['jitter_s'] * 1e12:.3f} ps rms (model)")
    noise.grid(alpha=0.3, which="both")
    noise.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description="loop figures of one channel from a model_params.json")
    parser.add_argument("params")
    parser.add_argument("--channel", type=float, default=2.95e9, help="Hz, 2.90e9 to 3.04e9")
    parser.add_argument("--plot", help="PNG of the step response and the phase noise by source (needs matplotlib)")
    args = parser.parse_args()

    try:
        figures = gamrel_model.report(args.params, args.channel)
    except ValueError as error:
        print(f"channel_report: {error}", file=sys.stderr)
        return 2

    print(f"corner {figures['corner']}, channel {figures['channel_hz'] / 1e9:.4f} GHz, "
          f"bank code {figures['bank_code']}, pump code {figures['pump_code']}, "
          f"vtune {figures['lock_vtune_v']:.3f} V")
    print(f"bandwidth        {figures['bandwidth_hz'] / 1e6:8.3f} MHz")
    print(f"phase margin     {figures['phase_margin_deg']:8.2f} deg")
    print(f"jitter estimate  {figures['jitter_s'] * 1e12:8.3f} ps rms")
    print(f"fractional spur  {figures['frac_spur_dbc']:8.2f} dBc")
    print(f"lock time        {figures['lock_time_us']:8.2f} us")
    print(f"step settling    {figures['step_settle_us']:8.2f} us")
    if args.plot:
        plot(figures, gamrel_model.load_sources(args.params), args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
