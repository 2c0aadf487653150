# ==============================================================================
# delay.py                    Inverter delay table by width and load
# ==============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from gamrel.measure import crossings  # noqa: E402
from gamrel.spice import ROOT, deck, dev_corner, read_wrdata, run  # noqa: E402

WIDTHS    = (0.42, 0.65, 1.0, 2.0, 4.0)
RATIO     = 2.0
LENGTH    = 0.15
DIFFUSION = 0.29

# Square MIM sides giving 5, 10, 20 and 50 fF at nominal (2 fF/um2 on w+0.15 by l+0.15).
MIM_SIDES = {"mim5": 1.43, "mim10": 2.085, "mim20": 3.01, "mim50": 4.85}
MIM_FF    = {"mim5": 5, "mim10": 10, "mim20": 20, "mim50": 50}
LOADS     = ("fo1", "fo4", "mim5", "mim10", "mim20", "mim50")

PERIOD  = 8e-9
EDGE    = 20e-12
START   = 0.5e-9
STOP    = 9e-9
MAXSTEP = 2e-12
COLUMNS = ("wn_um", "wp_um", "load", "load_ff", "tphl_ps", "tplh_ps", "tp_ps", "tfall_ps", "trise_ps")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

INVERTER = """\
.subckt delay_inverter a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends delay_inverter"""


def chain(index, width, load):
    """Shaper, a fan-out-4 driver, the inverter under test and its load."""
    size = f"wn={width} wp={width * RATIO:.3f}"
    lines = [f"xshape{index} clock s{index} vdd 0 delay_inverter {size}",
             f"xdrive{index} s{index} a{index} vdd 0 delay_inverter {size}",
             f"xdut{index} a{index} y{index} vdd 0 delay_inverter {size}"]

    # The driver sees the inverter under test plus three copies, so every input edge is an FO4 edge.
    lines += [f"xside{index}_{k} a{index} z{index}_{k} vdd 0 delay_inverter {size}" for k in range(3)]
    if load.startswith("fo"):
        lines += [f"xload{index}_{k} y{index} q{index}_{k} vdd 0 delay_inverter {size}"
                  for k in range(int(load[2:]))]
    else:
        side = MIM_SIDES[load]
        lines.append(f"xcap{index} y{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    return lines


def delay_deck(corner, cases):
    body = [INVERTER, "vsupply vdd 0 {vdd}",
            f"vclock clock 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"]
    vectors = []
    for index, (width, load) in enumerate(cases):
        body += chain(index, width, load)
        vectors += [f"v(a{index})", f"v(y{index})"]

    # The table is for the bare cell, so no wire load is added.
    control = [f"tran 1p {STOP} 0 {MAXSTEP}", f"wrdata delay.txt {' '.join(vectors)}"]
    return deck(corner, "inverter delay table", "\n".join(body), "\n".join(control))


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def first_after(times, moment, what):
    later = times[times > moment]
    if later.size == 0:
        raise ValueError(f"no {what} after {moment:.3e} s")
    return later[0]


def edge_figures(t, a, y, vdd):
    """Propagation delays at vdd/2 and output 80-20 and 20-80 transition times."""
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    input_rise = first_after(crossings(t, a, half, "rise"), 0, "input rise")
    input_fall = first_after(crossings(t, a, half, "fall"), input_rise, "input fall")
    output_fall = first_after(crossings(t, y, half, "fall"), input_rise, "output fall")
    output_rise = first_after(crossings(t, y, half, "rise"), input_fall, "output rise")
    fall_time = (first_after(crossings(t, y, low, "fall"), input_rise, "output fall at 20%")
                 - first_after(crossings(t, y, high, "fall"), input_rise, "output fall at 80%"))
    rise_time = (first_after(crossings(t, y, high, "rise"), input_fall, "output rise at 80%")
                 - first_after(crossings(t, y, low, "rise"), input_fall, "output rise at 20%"))
    next_rise = crossings(t, a, half, "rise")
    next_rise = next_rise[next_rise > input_fall]
    if output_fall > input_fall or (next_rise.size and output_rise > next_rise[0]):
        raise ValueError("output did not switch within half a period")
    return output_fall - input_rise, output_rise - input_fall, fall_time, rise_time


def delay_rows(corner):
    cases = [(width, load) for width in WIDTHS for load in LOADS]
    run(delay_deck(corner, cases), corner.workdir, "delay")
    t, traces = read_wrdata(corner.workdir / "delay.txt", 2 * len(cases))
    rows = []
    for index, (width, load) in enumerate(cases):
        fall_delay, rise_delay, fall_time, rise_time = edge_figures(t, traces[2 * index], traces[2 * index + 1],
                                                                    corner.vdd)
        rows.append((width, width * RATIO, load, MIM_FF.get(load, 0), fall_delay * 1e12, rise_delay * 1e12,
                     (fall_delay + rise_delay) / 2 * 1e12, fall_time * 1e12, rise_time * 1e12))
    return rows


def write_table(path, corner, rows):
    lines = [f"# generated by benches/sweeps/delay.py --corner {corner.name}; do not edit",
             f"# nfet_01v8 and pfet_01v8 inverter, l {LENGTH} um, {corner.name}, vdd {corner.vdd} V, "
             f"{corner.temp} C, input edge from an identical inverter at fan-out 4, no wire load, "
             f"load_ff is the nominal MIM value (0 for fan-out rows)",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(f"{row[0]:.2f},{row[1]:.2f},{row[2]},{row[3]}," + ",".join(f"{value:.1f}" for value in row[4:]))
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), action="append")
    parser.add_argument("--workdir", default="/tmp/gamrel_measure/delay")
    parser.add_argument("--out", default=str(ROOT / "doc" / "tables"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner_name in args.corner or ("tt", "ss", "ff"):
        corner = dev_corner(corner_name, [], Path(args.workdir) / corner_name)
        rows = delay_rows(corner)
        write_table(out / f"delay_inverter_{corner_name}.csv", corner, rows)
        for row in rows:
            if row[2] in ("fo1", "fo4", "mim50"):
                print(f"{corner_name} wn {row[0]:4} {row[2]:5}: tp {row[6]:6.1f} ps  "
                      f"tphl {row[4]:6.1f}  tplh {row[5]:6.1f}  fall {row[7]:6.1f}  rise {row[8]:6.1f}")


if __name__ == "__main__":
    main()
