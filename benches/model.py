# ==============================================================================
# model.py                    Model bench: block fits, then the loop model
# ==============================================================================
import argparse
import dataclasses
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import gamrel_model  # noqa: E402
from gamrel import block_fits, cpu, extracted, jitter, spice, vco_fit, verify_preset  # noqa: E402
from gamrel_model import band, channel, store  # noqa: E402
from gamrel_model.logic import ONE  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

CELLS = ["vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer", "div_cml23", "cml2cmos",
         "div_tspc23", "dtc", "pfd", "cp", "loop_filter", "bias_gen"]

REF_HZ      = 100e6
CHANNELS    = {"2.90": 2.90e9, "2.97": 2.97e9, "3.04": 3.04e9}
MIDDLE      = "2.97"
REGISTERS   = dict(vg=RESET["vg"], vb=RESET["vb"])                          # the loop's register codes
KICKS       = dict(vg_kick=RESET["vg_kick"], body_kick=RESET["vb_kick"])    # reset values of the kick registers
LOCK_CYCLES = 3000
LOAD_HZ     = 2.95e9                         # tank frequency of the varactor load run, as the pump bench

# Channels within 2.6 MHz of an integer, run from reset: their tones fall inside the loop bandwidth
NEAR_INTEGER = (2.9006e9, 2.9012e9, 2.9018e9, 2.9026e9, 2.9980e9, 2.9998e9, 3.0012e9, 3.0020e9)

# Every channel of the band at 1 MHz, each verify count read as its floor or one more (the window's phase)
BAND_CHANNELS = np.round(np.arange(2.900e9, 3.040e9 + 1.0, 1e6))
WINDOW_PHASES = ((0, 0), (0, 1), (1, 0), (1, 1))


def channel_word(f_hz):
    ratio = f_hz / REF_HZ
    nint = int(np.floor(ratio + 1e-9))
    return nint, int(round((ratio - nint) * ONE))


def label(key):
    return key.replace(".", "p")


# ------------------------------------------------------------------------------
# Bank code and verify, as the logic chooses them
# ------------------------------------------------------------------------------

def centre_frequencies(codes, f_hz):
    """Frequency of all 32 codes at vdd/2 from the scanned ones, the tank's 1/f^2 linear in the code."""
    codes = np.asarray(codes, dtype=float)
    inverse = 1 / np.asarray(f_hz, dtype=float) ** 2
    if np.any(np.diff(inverse) <= 0):
        raise spice.SimulationError("the scanned frequency does not fall as the bank code rises")
    return 1 / np.sqrt(np.interp(np.arange(band.CODES), codes, inverse, left=np.nan, right=np.nan))


def preset_cases(curves, codes):
    """Each channel's oscillator frequency at the nominal verify levels on its searched code, and its modulus."""
    cases = {}
    for key, f_hz in CHANNELS.items():
        curve = curves[codes[key]]
        cases[label(key)] = dict(low=float(curve["f_hz"][0]), high=float(curve["f_hz"][-1]),
                                 nint=channel_word(f_hz)[0])
    return cases


def choose_bands(corner, workdir):
    """Bank code, verify moves, pump code, curve and verify levels of each channel, and every code's frequency.

    The first verify runs on the code that the search leaves, so each
    channel's divider runs at that code's frequency in the preset run
    (verify_preset), whose vtune at pump code 2 then takes every verify count.
    """
    scanned = block_fits.trap_corrected(vco_fit.scan(corner, REGISTERS, block_fits.TIME_STEP, workdir / "scan"),
                                        block_fits.TIME_STEP)
    centre = centre_frequencies(vco_fit.SCAN_CODES, scanned)
    codes = {key: band.band_search(centre, *channel_word(f_hz)) for key, f_hz in CHANNELS.items()}
    curves = block_fits.oscillator_curves(corner, sorted(set(codes.values())), REGISTERS, workdir / "oscillator_0")
    cpu.start("verify_presets")
    presets = verify_preset.verify_presets(corner, preset_cases(curves, codes), workdir)
    cpu.start("fits")
    levels = {key: tuple(presets[label(key)][level][verify_preset.CODES[0]]["vtune_v"] for level in ("low", "high"))
              for key in CHANNELS}
    moves = {key: 0 for key in CHANNELS}
    for attempt in range(1, 4):
        pending = False
        for key, f_hz in CHANNELS.items():
            nint, frac = channel_word(f_hz)
            curve = curves[codes[key]]
            move = band.verify_move(*verify_counts(curve, nint, levels[key]), nint, frac)
            if move and moves[key] == 2:
                raise spice.SimulationError(f"channel {key} GHz: band failure after two verify moves")
            if move:
                codes[key] += move
                moves[key] += 1
                pending = True
        if not pending:
            break
        wanted = sorted({code for code in codes.values() if code not in curves})
        if wanted:
            curves.update(block_fits.oscillator_curves(corner, wanted, REGISTERS, workdir / f"oscillator_{attempt}"))
    result = {}
    for key, f_hz in CHANNELS.items():
        curve = curves[codes[key]]
        result[key] = dict(code=codes[key], moves=moves[key], pump_code=pump_choice(curve, f_hz, levels[key]),
                           curve=curve, levels=levels[key])
    return result, centre, presets


def verify_counts(curve, nint, levels, offsets=(0, 0)):
    """Verify counts on a code's curve with vtune at the preset levels read on transistors."""
    return channel.verify_counts((curve["vtune"], curve["f_hz"]), nint, REF_HZ, levels, offsets)


def pump_choice(curve, f_hz, levels, offsets=(0, 0)):
    """Pump code that the sequencer takes for a target on a code's curve, from its verify counts."""
    nint, frac = channel_word(f_hz)
    return band.pump_code(*verify_counts(curve, nint, levels, offsets), nint, frac)


def print_presets(presets):
    """The preset run's vtune and PFD pulses by channel, level and pump code, and the pulses in all."""
    for name, value in verify_preset.reading_figures(presets).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


# ------------------------------------------------------------------------------
# Lock points and their block figures
# ------------------------------------------------------------------------------

def varactor_load(corner, curve, vtune, name):
    """Varactor load on vtune (F) under the tank's swing and common mode at vtune, from a fit's curve."""
    amplitude = float(np.interp(vtune, curve["vtune"], curve["amplitude"]))
    common_mode = float(np.interp(vtune, curve["vtune"], curve["common_mode"]))
    return block_fits.varactor_load(corner, vtune, common_mode, amplitude, LOAD_HZ, corner.workdir, name)


def lock_points(corner, bands):
    """Each channel's lock point and the lock-range ends of its code: vtune, Kvco, C3 load, pump currents."""
    centre = corner.vdd / 2
    points = {}
    for key, f_hz in CHANNELS.items():
        curve = bands[key]["curve"]
        lock = block_fits.lock_point(curve["vtune"], curve["f_hz"], f_hz)
        for tag, vtune in (("lock", lock), ("low", centre - 0.45), ("high", centre + 0.45)):
            points[key, tag] = dict(vtune=vtune, kvco=block_fits.local_slope(curve["vtune"], curve["f_hz"], vtune))

        # a channel locking at a lock-range end gets the code of a target there
        points[key, "lock"]["pump_code"] = bands[key]["pump_code"]
        for tag in ("low", "high"):
            target = float(np.interp(points[key, tag]["vtune"], curve["vtune"], curve["f_hz"]))
            points[key, tag]["pump_code"] = pump_choice(curve, target, bands[key]["levels"])
    # The varactor load at the lock-range ends is read on the middle channel's
    # code alone; the other codes take it at the same vtune, as their swings
    # differ by about 2%.
    for (key, tag), point in points.items():
        if tag == "lock" or key == MIDDLE:
            curve = bands[key]["curve"]
            point["load"] = varactor_load(corner, curve, point["vtune"], f"load_{label(key)}_{tag}")
    for (key, tag), point in points.items():
        if "load" not in point:
            point["load"] = points[MIDDLE, tag]["load"]
    pairs = sorted({(point["pump_code"], round(point["vtune"], 4)) for point in points.values()})
    currents = block_fits.pump_currents(corner, pairs, corner.workdir)
    for point in points.values():
        point.update(currents[point["pump_code"], round(point["vtune"], 4)])
    return points


def loop_params(filter_values, point, overlap, table, f_hz, curve=None):
    return gamrel_model.LoopParams(
        icp_a=point["up"], icp_mismatch=point["dn"] / point["up"] - 1, overlap_s=overlap,
        r1=filter_values["r1"], c1=filter_values["c1"], c2=filter_values["c2"], r3=filter_values["r3"],
        c3=filter_values["c3"] + point["load"], kvco_hz_v=point["kvco"],
        f_vtune=None if curve is None else (curve["vtune"], curve["f_hz"]),
        n_div=f_hz / REF_HZ, ref_hz=REF_HZ, dtc_table_s=table, loop_delay_s=0.5 / REF_HZ)


def moved_curve(params, lock_vtune, nint, word):
    """The parameters with their band curve moved in frequency to put a word's channel at lock_vtune.

    The spur words reach from Nint to Nint + 1, beyond one code's curve, so
    each runs on the middle channel's measured curve, shape and slope kept,
    as the code that the search would choose for it.
    """
    vtune, f_hz = (np.asarray(item, dtype=float) for item in params.f_vtune)
    target = (nint + word / ONE) * REF_HZ
    return dataclasses.replace(params, f_vtune=(vtune, f_hz + target - np.interp(lock_vtune, vtune, f_hz)))


# ------------------------------------------------------------------------------
# Every channel of the band
# ------------------------------------------------------------------------------

def band_figures(record, channels=BAND_CHANNELS, phases=WINDOW_PHASES):
    """Bandwidth and phase margin of each channel at each window phase of its verify counts, from the record.

    Returns {(channel, phase): (bandwidth_hz, margin_deg, pump_code)}.
    """
    figures = {}
    for f_hz in channels:
        for phase in phases:
            point = gamrel_model.channel_point(record, f_hz, count_offsets=phase)
            fc, margin = gamrel_model.bandwidth_margin(point.params)
            figures[float(f_hz), phase] = (fc, margin, point.pump_code)
    return figures


def print_band(figures):
    """The lowest and highest bandwidth and the lowest margin over the band, where each falls, and the codes."""
    low = min(figures, key=lambda item: figures[item][0])
    high = max(figures, key=lambda item: figures[item][0])
    margin = min(figures, key=lambda item: figures[item][1])
    for name, item in (("bandwidth_mhz", low), ("bandwidth_mhz", high)):
        print(f"{name} = {figures[item][0] / 1e6:.4f}")
    print(f"phase_margin_deg = {figures[margin][1]:.3f}")
    for tag, item, value in (("band_bandwidth_low_mhz", low, figures[low][0] / 1e6),
                             ("band_bandwidth_high_mhz", high, figures[high][0] / 1e6),
                             ("band_phase_margin_deg", margin, figures[margin][1])):
        print(f"{tag} = {value:.4f}")
        print(f"{tag}_channel_ghz = {item[0] / 1e9:.4f}")
        print(f"{tag}_window_phase = {item[1][0]}{item[1][1]}")
    codes = sorted({value[2] for value in figures.values()})
    print(f"band_channels = {len({item[0] for item in figures})}")
    print(f"band_pump_code_lowest = {codes[0]}")
    print(f"band_pump_code_highest = {codes[-1]}")


# ------------------------------------------------------------------------------
# Record and plot
# ------------------------------------------------------------------------------

def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "unknown"


def record(corner, params, bands, points, filter_values, centre, sources, figures):
    common = {name: getattr(params[MIDDLE], name) for name in store.COMMON_FIELDS}
    common["icp_mismatch"] = params[MIDDLE].icp_mismatch
    common["c3_filter"] = filter_values["c3"]
    channels = {}
    for key, value in params.items():
        tags = ("low", "lock", "high")
        lock_range = dict(vtune=[points[key, tag]["vtune"] for tag in tags],
                          load_f=[points[key, tag]["load"] for tag in tags],
                          icp_up_a=[points[key, tag]["up"] for tag in tags],
                          icp_dn_a=[points[key, tag]["dn"] for tag in tags],
                          pump_code=[points[key, tag]["pump_code"] for tag in tags])
        channels[key] = dict(icp_a=value.icp_a, c3=value.c3, kvco_hz_v=value.kvco_hz_v, n_div=value.n_div,
                             f_vtune=value.f_vtune, bank_code=bands[key]["code"],
                             pump_code=bands[key]["pump_code"], verify_moves=bands[key]["moves"],
                             verify_vtune_v=list(bands[key]["levels"]),
                             lock_vtune_v=points[key, "lock"]["vtune"], icp_mismatch=value.icp_mismatch,
                             lock_range=lock_range, figures=figures[key])
    return store.parameter_record(corner.name, commit(), common, channels, vdd=corner.vdd, band_centre_hz=centre,
                                  sources=sources, noise_channel=MIDDLE, figures=figures["middle"])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="model bench: block fits at the corner, then the loop model")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "model"))
    parser.add_argument("--plot", action="store_true", help="write doc/plots/phase_noise_<corner>.png")
    args = parser.parse_args()
    if args.corner:
        corner = extracted.corner(args.corner, [cell for cell in CELLS if cell != "dtc"],
                                  (Path(args.workdir) / args.corner).resolve())
    else:
        corner = spice.corner_from_env()
    workdir = Path(corner.workdir)

    # blocks at the corner
    cpu.start("fits")
    filter_values = block_fits.filter_network(corner.netlist, corner.header, workdir)
    bands, centre, presets = choose_bands(corner, workdir)
    print_presets(presets)
    close_v = bands[MIDDLE]["levels"][1]          # the loop closes from the high verify preset
    points = lock_points(corner, bands)
    overlap = block_fits.pfd_overlap(corner, points[MIDDLE, "lock"]["vtune"], workdir)
    cpu.start("dtc_table")
    table = block_fits.dtc_table(corner)

    # linear figures at each channel's lock point and at the lock-range ends
    cpu.start("model")
    params = {}
    figures = {}
    for key, f_hz in CHANNELS.items():
        params[key] = loop_params(filter_values, points[key, "lock"], overlap, table, f_hz, bands[key]["curve"])
        fc, margin = gamrel_model.bandwidth_margin(params[key])
        figures[key] = dict(bandwidth_hz=fc, phase_margin_deg=margin)
        print(f"bandwidth_mhz = {fc / 1e6:.4f}")
        print(f"phase_margin_deg = {margin:.3f}")
        print(f"bandwidth_mhz_{label(key)} = {fc / 1e6:.4f}")
        print(f"phase_margin_deg_{label(key)} = {margin:.3f}")
        print(f"kvco_mhz_v_{label(key)} = {points[key, 'lock']['kvco'] / 1e6:.3f}")
        print(f"lock_vtune_v_{label(key)} = {points[key, 'lock']['vtune']:.4f}")
        print(f"bank_code_{label(key)} = {bands[key]['code']}")
        print(f"pump_code_{label(key)} = {bands[key]['pump_code']}")
        print(f"icp_ua_{label(key)} = {points[key, 'lock']['up'] * 1e6:.2f}")
        print(f"c3_pf_{label(key)} = {params[key].c3 * 1e12:.4f}")
        for tag in ("low", "high"):
            fc, margin = gamrel_model.bandwidth_margin(loop_params(filter_values, points[key, tag], overlap,
                                                                   table, f_hz))
            print(f"bandwidth_mhz = {fc / 1e6:.4f}")
            print(f"phase_margin_deg = {margin:.3f}")
            print(f"range_bandwidth_mhz_{label(key)}_{tag} = {fc / 1e6:.4f}")
            print(f"range_phase_margin_deg_{label(key)}_{tag} = {margin:.3f}")
            print(f"range_kvco_mhz_v_{label(key)}_{tag} = {points[key, tag]['kvco'] / 1e6:.3f}")
            print(f"range_pump_code_{label(key)}_{tag} = {points[key, tag]['pump_code']}")
    print(f"overlap_ns = {overlap * 1e9:.4f}")
    print(f"r1_kohm = {filter_values['r1'] / 1e3:.4f}")

    # fractional spur and lock time on the middle channel and its band curve, calibration converged
    middle = params[MIDDLE]
    nint, frac = channel_word(CHANNELS[MIDDLE])
    lock_vtune = points[MIDDLE, "lock"]["vtune"]
    trained = gamrel_model.converge_lms(moved_curve(middle, lock_vtune, nint, round(0.3712 * ONE)), nint=nint,
                                        vtune0=lock_vtune)
    levels = {}
    for word in gamrel_model.spur_words(REF_HZ):
        levels.update(gamrel_model.frac_spur_dbc(moved_curve(middle, lock_vtune, nint, word), [word], nint=nint,
                                                 vtune0=lock_vtune, trained=trained)[1])
    worst = max(levels.values())
    print(f"frac_spur_dbc = {worst:.2f}")
    for word, level in sorted(levels.items()):
        print(f"spur_dbc_{word} = {level:.2f}")
    print(f"dtc_gain = {trained[0]}")
    print(f"dtc_ratio = {trained[1]}")
    lock_us = gamrel_model.lock_time_us(middle, nint=nint, frac_word=frac, gain=RESET["gain"], ratio=RESET["ratio"],
                                        lms_step=RESET["lms_step"], vtune_start=close_v, cycles=LOCK_CYCLES,
                                        vg=REGISTERS["vg"], body=REGISTERS["vb"],
                                        verify_steps=bands[MIDDLE]["moves"], **KICKS)
    print(f"lock_time_us = {lock_us:.3f}")
    figures["middle"] = dict(frac_spur_dbc=worst, lock_time_us=lock_us, dtc_gain=trained[0], dtc_ratio=trained[1],
                             sampler_offset_s=trained[2])
    print(f"cpu_minutes_before_jitter = {spice.cpu_minutes():.3f}")

    # jitter estimate: sources at the middle channel's lock point, shaped by each channel's loop
    cpu.start("jitter")
    lock = dict(code=bands[MIDDLE]["code"], vg_code=REGISTERS["vg"], vb_code=REGISTERS["vb"], vtune_v=lock_vtune,
                f_out_hz=CHANNELS[MIDDLE], icp_a=middle.icp_a, kvco_hz_v=middle.kvco_hz_v,
                pump_code=bands[MIDDLE]["pump_code"])
    sources = jitter.noise_sources(corner, workdir / "jitter", lock)
    for key in CHANNELS:
        total, parts = gamrel_model.jitter_estimate(params[key], sources)
        figures[key]["jitter_s"] = total
        print(f"jitter_ps = {total * 1e12:.4f}")
        print(f"jitter_ps_{label(key)} = {total * 1e12:.4f}")
        if key == MIDDLE:
            # shares of the estimate by source, middle channel
            for name, value in parts.items():
                print(f"jitter_{name}_fs = {value * 1e15:.2f}")

    # the record, sources with it, for the packaged model
    store.write_params(workdir / "model_params.json",
                       record(corner, params, bands, points, filter_values, centre, sources, figures))

    # near-integer channels from the reset registers, calibrated by the sequencer
    cpu.start("near_integer")
    stored = gamrel_model.read_record(workdir / "model_params.json")
    for f_hz in NEAR_INTEGER:
        point = gamrel_model.channel_point(stored, f_hz)
        level, gain, ratio = gamrel_model.reset_spur_dbc(point.params, nint=point.nint, frac_word=point.frac_word,
                                                         vtune_start=close_v)
        tag = label(f"{f_hz / 1e9:.4f}")
        print(f"frac_spur_dbc = {level:.2f}")
        print(f"reset_spur_dbc_{tag} = {level:.2f}")
        print(f"reset_gain_{tag} = {gain}")
        print(f"reset_ratio_{tag} = {ratio}")

    # every channel of the band with the pump code that the sequencer takes
    cpu.start("band")
    print_band(band_figures(stored))
    if args.plot:
        jitter.plot_phase_noise(ROOT / "doc" / "plots" / f"phase_noise_{corner.name}.png", middle, sources)
    for name, value in cpu.report().items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError, ImportError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
