# ==============================================================================
# __main__.py                 Channel figures from the command line
# ==============================================================================
import argparse
import json
import sys

from gamrel_model.report import PHASE_STEP_S, report


def lines(figures):
    """The report's figures as 'name = value' lines, in the units their names give."""
    out = [f"corner = {figures['corner']}", f"commit = {figures['commit']}",
           f"channel_ghz = {figures['channel_hz'] / 1e9:.6f}", f"nint = {figures['nint']}",
           f"frac_word = {figures['frac_word']}", f"bank_code = {figures['bank_code']}",
           f"verify_moves = {figures['verify_moves']}", f"pump_code = {figures['pump_code']}",
           f"lock_vtune_v = {figures['lock_vtune_v']:.4f}", f"kvco_mhz_v = {figures['kvco_hz_v'] / 1e6:.3f}",
           f"icp_ua = {figures['icp_a'] * 1e6:.2f}", f"c3_pf = {figures['c3_f'] * 1e12:.4f}",
           f"bandwidth_mhz = {figures['bandwidth_hz'] / 1e6:.4f}",
           f"phase_margin_deg = {figures['phase_margin_deg']:.3f}",
           f"jitter_ps_estimate = {figures['jitter_s'] * 1e12:.4f}"]
    out += [f"jitter_{name}_fs_estimate = {value * 1e15:.2f}" for name, value in figures["jitter_by_source_s"].items()]
    out += [f"frac_spur_dbc = {figures['frac_spur_dbc']:.2f}",
            "channel_spur_dbc = " + ("none" if figures["channel_spur_dbc"] is None
                                     else f"{figures['channel_spur_dbc']:.2f}"),
            f"dtc_gain = {figures['dtc_gain']}", f"dtc_ratio = {figures['dtc_ratio']}",
            f"lock_time_us = {figures['lock_time_us']:.3f}", f"step_settle_us = {figures['step_settle_us']:.3f}"]
    return out


def plain(figures):
    """The report as JSON-ready values, without the parameters."""
    out = {}
    for name, value in figures.items():
        if name == "params":
            continue
        if hasattr(value, "tolist"):
            value = value.tolist()
        elif isinstance(value, dict):
            value = {str(key): item for key, item in value.items()}
        out[name] = value
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gamrel_model",
                                     description="Gamrel loop figures of one channel from a model_params.json")
    parser.add_argument("params", help="model_params.json written by the model bench")
    parser.add_argument("--channel", type=float, required=True, help="channel in Hz, 2.90e9 to 3.04e9")
    parser.add_argument("--phase-step", type=float, default=PHASE_STEP_S, help="phase step in s")
    parser.add_argument("--json", help="also write every figure and the step response to this file")
    args = parser.parse_args(argv)
    try:
        figures = report(args.params, args.channel, phase_step_s=args.phase_step)
    except ValueError as error:
        print(f"gamrel_model: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines(figures)))
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(plain(figures), handle, indent=1)
            handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
