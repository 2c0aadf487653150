# ==============================================================================
# test_verify_preset.py       Verify preset run: deck, sources and readings
# ==============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from gamrel import block_fits, spice, verify_preset

VDD      = 1.8
KEYS     = ["2p90", "3p04"]


@pytest.fixture
def laid_out(monkeypatch):
    """The segment timing that the hand-placed pulses and periods below are laid out on."""
    monkeypatch.setattr(verify_preset, "START", 80e-9)
    monkeypatch.setattr(verify_preset, "SEGMENT", 30e-9)
    monkeypatch.setattr(verify_preset, "READ_CYCLES", 2)
BUFFER   = "sky130_fd_sc_hd__buf_2"


def pwl_points(text):
    """(time, value) arrays of the first pwl(...) in text."""
    found = re.search(r"pwl\(([^)]*)\)", text)
    values = np.array([float(word) for word in found.group(1).split()])
    return values[0::2], values[1::2]


def buffers(body):
    """{output: input} of the kit buffers in a deck body (A VGND VNB VPB VPWR X)."""
    result = {}
    for line in body.splitlines():
        words = line.split()
        if words and words[-1] == BUFFER:
            result[words[6]] = words[1]
    return result


# ------------------------------------------------------------------------------
# Window means
# ------------------------------------------------------------------------------

def test_window_means_of_a_ramp():
    # 0.3 V + 2e7 V/s x t on uneven time points: the mean over a span is the value at its middle
    t = np.sort(np.random.default_rng(7).uniform(0, 100e-9, 400))
    t = np.r_[0.0, t, 100e-9]
    spans = {"early": (12.34e-9, 20.0e-9), "late": (61.1e-9, 97.7e-9)}
    means = verify_preset.window_means(t, 0.3 + 2e7 * t, spans)
    assert means["early"] == pytest.approx(0.3 + 2e7 * 16.17e-9, abs=1e-12)
    assert means["late"] == pytest.approx(0.3 + 2e7 * 79.4e-9, abs=1e-12)


def test_window_means_of_a_square_wave():
    # 10 ns period, high 3 ns from the rise's start, 50 ps edges: the mean over whole periods is 0.3 vdd
    t, v = [], []
    for rise in np.arange(0, 60e-9, 10e-9):
        t += [rise, rise + 50e-12, rise + 3e-9, rise + 3.05e-9]
        v += [0.0, VDD, VDD, 0.0]
    t, v = np.array(t + [60e-9]), np.array(v + [0.0])
    means = verify_preset.window_means(t, v, {"two": (20e-9, 40e-9), "one": (40e-9, 50e-9),
                                              "high": (1e-9, 2e-9), "low": (4e-9, 9e-9)})
    assert means["two"] == pytest.approx(0.3 * VDD, abs=1e-9)
    assert means["one"] == pytest.approx(0.3 * VDD, abs=1e-9)
    assert means["high"] == pytest.approx(VDD, abs=1e-9)
    assert means["low"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("span", [(-1e-9, 10e-9), (50e-9, 101e-9), (30e-9, 30e-9), (40e-9, 30e-9)])
def test_window_outside_the_run_fails(span):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        verify_preset.window_means(t, np.ones_like(t), {"window": span})


@pytest.mark.parametrize("garble", ["length", "one point", "nan trace", "inf trace", "nan time", "repeat", "falling",
                                    "two rows"])
def test_garbled_traces_fail(garble):
    t = np.linspace(0, 100e-9, 101)
    v = np.full_like(t, 0.5)
    if garble == "length":
        v = v[:-1]
    elif garble == "one point":
        t, v = t[:1], v[:1]
    elif garble == "nan trace":
        v[40] = np.nan
    elif garble == "inf trace":
        v[40] = np.inf
    elif garble == "nan time":
        t[40] = np.nan
    elif garble == "repeat":
        t[41] = t[40]
    elif garble == "falling":
        t = t[::-1]
    elif garble == "two rows":
        t, v = np.vstack([t, t]), np.vstack([v, v])
    with pytest.raises(ValueError):
        verify_preset.window_means(t, v, {"window": (10e-9, 30e-9)})


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def pulse_trace(starts, width=0.5e-9, amplitude=VDD, stop=100e-9, step=10e-12):
    """Pulses of amplitude with 50 ps edges, each rising at a start, on a 10 ps grid."""
    t = np.arange(0, stop + step / 2, step)
    v = np.zeros_like(t)
    for start in starts:
        v = np.maximum(v, amplitude * np.interp(t, [start, start + 50e-12, start + width, start + width + 50e-12],
                                                [0, 1, 1, 0], left=0, right=0))
    return t, v


def test_pulses_counts_rises_in_each_window():
    # three in the first window, one in the second, none in the third
    t, v = pulse_trace([5e-9, 15e-9, 25e-9, 45e-9, 75.3e-9])
    counts = verify_preset.pulses(t, v, VDD, {"first": (0, 40e-9), "second": (40e-9, 70e-9),
                                              "third": (80e-9, 100e-9)})
    assert counts == {"first": 3, "second": 1, "third": 0}


def test_pulses_ignores_falling_edges():
    # the pulse at 49.8 ns rises in the first window and falls in the second; the
    # inverted trace rises where the true one falls
    t, v = pulse_trace([5e-9, 15e-9, 25e-9, 49.8e-9])
    spans = {"first": (0, 50e-9), "second": (50e-9, 100e-9)}
    assert verify_preset.pulses(t, v, VDD, spans) == {"first": 4, "second": 0}
    assert verify_preset.pulses(t, VDD - v, VDD, spans) == {"first": 3, "second": 1}


def test_pulses_cross_at_half_the_supply():
    # a 1.0 V pulse crosses vdd/2 and a 0.8 V one does not; a trace high from the start has no rise
    t, counted = pulse_trace([20e-9], amplitude=1.0)
    _, runt = pulse_trace([20e-9], amplitude=0.8)
    spans = {"all": (0, 100e-9)}
    assert verify_preset.pulses(t, counted, VDD, spans) == {"all": 1}
    assert verify_preset.pulses(t, runt, VDD, spans) == {"all": 0}
    assert verify_preset.pulses(t, np.full_like(t, VDD), VDD, spans) == {"all": 0}


def test_pulses_of_a_garbled_trace_fail():
    t, v = pulse_trace([20e-9, 60e-9])
    v[3000] = np.nan
    with pytest.raises(ValueError):
        verify_preset.pulses(t, v, VDD, {"all": (0, 100e-9)})


# ------------------------------------------------------------------------------
# Segments, windows and sources
# ------------------------------------------------------------------------------

def test_segments_run_each_channel_at_code_2_then_7():
    keys = ["2p90", "2p97", "3p04"]
    plan = verify_preset.segments(keys)
    assert [(key, code) for key, code, _, _ in plan] == [(key, code) for key in keys for code in (2, 7)]
    assert plan[0][2] == verify_preset.START
    for (_, _, begin, end), following in zip(plan, plan[1:] + [None]):
        assert end - begin == pytest.approx(verify_preset.SEGMENT, rel=1e-12)
        if following:
            assert following[2] == end


def test_windows_are_the_last_cycles_of_each_segment():
    plan = verify_preset.segments(KEYS)
    spans = verify_preset.windows(plan)
    assert set(spans) == {(key, code) for key in KEYS for code in (2, 7)}
    for key, code, begin, end in plan:
        start, stop = spans[key, code]
        assert stop == end and begin < start
        assert stop - start == pytest.approx(verify_preset.READ_CYCLES / verify_preset.REF_HZ, rel=1e-12)
        assert stop - start <= end - begin


@pytest.mark.parametrize("first, second", [(9.7e-9, 10.3e-9), (10.3e-9, 9.7e-9)])
@pytest.mark.usefixtures("laid_out")
def test_divider_runs_at_each_segment_s_period(first, second):
    plan = verify_preset.segments(KEYS)
    periods = {KEYS[0]: first, KEYS[1]: second}
    rises = np.array(verify_preset.divider_rises(plan, periods))
    stop = plan[-1][3]
    assert rises[0] == pytest.approx(verify_preset.FIRST_REF + 1e-9)
    assert rises[-1] < stop <= rises[-1] + second
    for rise, spacing in zip(rises, np.diff(rises)):
        key = next((key for key, _, begin, end in plan if begin <= rise < end), KEYS[0])
        assert spacing == pytest.approx(periods[key], rel=1e-9), rise

    # inside each channel's segments, away from the boundary, the spacing is its own
    for key, begin, end in ((KEYS[0], 85e-9, 135e-9), (KEYS[1], 150e-9, 190e-9)):
        inside = rises[(rises >= begin) & (rises < end)]
        assert len(inside) >= 4
        assert np.diff(inside) == pytest.approx(periods[key], rel=1e-9)


def test_clock_pwl_edges_and_high_time():
    text = f"pwl({verify_preset.clock_pwl([3e-9, 13e-9], [5e-9, 4e-9], VDD)})"
    t, v = pwl_points(text)
    expected_t = [0, 3e-9, 3.05e-9, 8e-9, 8.05e-9, 13e-9, 13.05e-9, 17e-9, 17.05e-9]
    assert t == pytest.approx(expected_t, abs=1e-16)
    assert list(v) == [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0]

    # mean over the first period is vdd x high / period, as the edges are symmetric
    mean = verify_preset.window_means(t, v, {"first": (3e-9, 13e-9)})["first"]
    assert mean == pytest.approx(VDD * 0.5, rel=1e-9)


def test_code_bits_follow_the_codes_at_the_segment_boundaries():
    plan = verify_preset.segments(KEYS)
    for bit in range(3):
        text = verify_preset.code_bit(bit, plan, VDD)
        lines = text.strip().splitlines()
        assert lines[0].startswith(f"vi{bit} i{bit}_src 0 pwl(")
        assert lines[1].split() == [f"xi{bit}", f"i{bit}_src", "0", "0", "vdig", "vdig", f"i{bit}", BUFFER]
        t, v = pwl_points(text)
        assert np.all(np.diff(t) > 0)
        for _, code, begin, end in plan:
            level = ((code >> bit) & 1) * VDD
            assert np.interp(0.5 * (begin + end), t, v) == pytest.approx(level), (bit, code)
            assert np.interp(end - 1e-12, t, v) == pytest.approx(level), (bit, code)


def test_code_bits_change_only_where_the_code_does():
    # codes 2, 2, 7, 3: bit 0 changes once, bit 1 never, bit 2 twice, each in 100 ps
    plan = [("a", 2, 80e-9, 110e-9), ("a", 2, 110e-9, 140e-9), ("b", 7, 140e-9, 170e-9), ("b", 3, 170e-9, 200e-9)]
    expected = {0: [(0, 0), (140e-9, 0), (140.1e-9, VDD)],
                1: [(0, VDD)],
                2: [(0, 0), (140e-9, 0), (140.1e-9, VDD), (170e-9, VDD), (170.1e-9, 0)]}
    for bit, points in expected.items():
        t, v = pwl_points(verify_preset.code_bit(bit, plan, VDD))
        assert t == pytest.approx([time for time, _ in points], abs=1e-16), bit
        assert v == pytest.approx([level for _, level in points], abs=1e-4), bit


def test_divider_period():
    assert verify_preset.divider_period(2.9e9, 29) == pytest.approx(10e-9, rel=1e-12)
    assert verify_preset.divider_period(3.04e9, np.int64(30)) == pytest.approx(30 / 3.04e9, rel=1e-12)


@pytest.mark.parametrize("f_hz, nint", [(0.0, 29), (-2.9e9, 29), (np.nan, 29), (np.inf, 29), (2.9e9, 0),
                                        (2.9e9, -29), (2.9e9, 29.5), (2.9e9, "29")])
def test_divider_period_of_bad_input_fails(f_hz, nint):
    with pytest.raises(ValueError):
        verify_preset.divider_period(f_hz, nint)


# ------------------------------------------------------------------------------
# synth's own lines
# ------------------------------------------------------------------------------

def test_synth_parts_are_synth_s_lines():
    parts = verify_preset.synth_parts().splitlines()
    assert [line.split()[0].lower() for line in parts] == list(verify_preset.SYNTH_PARTS)
    _, lines = block_fits.subcircuit(verify_preset.SYNTH, "synth")
    assert all(line in lines for line in parts)
    text = verify_preset.SYNTH.read_text()
    assert all(line in text for line in parts)

    # the pfd's enable is pump_on, and the pump takes the code bits that the run drives
    pfd = parts[1].split()
    assert pfd[3] == "pump_on" and pfd[-1] == "pfd"
    assert {"i0", "i1", "i2"} <= set(parts[2].split())


@pytest.mark.parametrize("name", verify_preset.SYNTH_PARTS)
def test_synth_missing_an_instance_fails(tmp_path, name):
    lines = verify_preset.SYNTH.read_text().splitlines()
    kept = [line for line in lines if not (line.split() and line.split()[0].lower() == name)]
    assert len(kept) == len(lines) - 1
    copy = tmp_path / "synth.spice"
    copy.write_text("\n".join(kept) + "\n")
    with pytest.raises(spice.SimulationError, match=name):
        verify_preset.synth_parts(copy)


def test_missing_synth_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        verify_preset.synth_parts(tmp_path / "absent.spice")


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

# up and dn pulse starts (ns) by segment, the first of each segment's outside its window
UP = {("2p90", 2): [82, 95, 105], ("2p90", 7): [112], ("3p04", 2): [145, 160], ("3p04", 7): [172, 181, 188, 196]}
DN = {("2p90", 2): [83, 100], ("2p90", 7): [113, 121, 131], ("3p04", 2): [], ("3p04", 7): [174, 185]}


def write_run(path, stop=201e-9, slope=1e6, garble=None):
    """A wrdata file of vtune = 0.3 V + slope x t and the up and dn pulses of UP and DN."""
    t, up = pulse_trace([start * 1e-9 for starts in UP.values() for start in starts], stop=stop)
    _, dn = pulse_trace([start * 1e-9 for starts in DN.values() for start in starts], stop=stop)
    vtune = 0.3 + slope * t
    if garble == "nan vtune":
        vtune[5000] = np.nan
    if garble == "nan dn":
        dn[15000] = np.nan
    columns = [t, vtune, t, up, t, dn]
    if garble == "columns":
        columns = columns[:4]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.usefixtures("laid_out")
def test_read_run_reads_vtune_and_pulses(tmp_path):
    plan = verify_preset.segments(KEYS)
    path = tmp_path / "verify_low.data"
    write_run(path)
    readings = verify_preset.read_run(path, VDD, plan)
    assert set(readings) == set(UP)
    for key, code, _, end in plan:
        reading = readings[key, code]
        start = end - 20e-9
        assert reading["vtune_v"] == pytest.approx(0.3 + 1e6 * (start + end) / 2, abs=1e-6)
        assert reading["up_pulses"] == sum(start <= rise * 1e-9 < end for rise in UP[key, code])
        assert reading["dn_pulses"] == sum(start <= rise * 1e-9 < end for rise in DN[key, code])
    assert [readings[key]["up_pulses"] for key in UP] == [2, 0, 1, 3]
    assert [readings[key]["dn_pulses"] for key in DN] == [1, 2, 0, 1]


@pytest.mark.parametrize("garble", ["absent", "columns", "text", "short", "nan vtune", "nan dn"])
@pytest.mark.usefixtures("laid_out")
def test_garbled_run_fails(tmp_path, garble):
    plan = verify_preset.segments(KEYS)
    path = tmp_path / "verify_low.data"
    if garble == "text":
        path.write_text("0 0.3 0 0 0 0\nsimulation interrupted\n")
    elif garble == "short":
        write_run(path, stop=150e-9)
    elif garble != "absent":
        write_run(path, garble=garble)
    with pytest.raises((spice.SimulationError, ValueError)):
        verify_preset.read_run(path, VDD, plan)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def corner(tmp_path):
    return spice.Corner(name="tt", vdd=VDD, temp=27, coil_q=11, header=Path("/models/corner_tt.spice"),
                        netlist=Path("/models/cells_tt.spice"), workdir=tmp_path)


@pytest.mark.parametrize("level, s0, s1, goal", [("low", "vdig", "0", 0.3), ("high", "0", "vdig", VDD - 0.3)])
def test_preset_body_holds_the_pump_idle_at_the_preset(level, s0, s1, goal):
    plan = verify_preset.segments(KEYS)
    periods = {KEYS[0]: 10.1e-9, KEYS[1]: 9.9e-9}
    parts = verify_preset.synth_parts()
    body = verify_preset.preset_body(VDD, level, plan, periods, parts)

    # logic levels: pump_on low, preset high, the level's select bits
    driven = buffers(body)
    assert driven["pump_on"] == "0" and driven["preset"] == "vdig" and driven["preset_b"] == "0"
    assert driven["en"] == "vdig" and driven["s0"] == s0 and driven["s1"] == s1
    assert driven["refd"] == "ref_in" and driven["div"] == "div_in"
    assert {"i0", "i1", "i2"} <= set(driven)

    # synth's lines unchanged, the filter started at the level
    assert parts in body
    assert f"v(vtune)={goal:.4f}" in body and f"v(vpreset)={goal:.4f}" in body

    # divider at each channel's period, high for half of it
    source = next(line for line in body.splitlines() if line.startswith("vdivs"))
    t, v = pwl_points(source)
    rises = np.array(verify_preset.divider_rises(plan, periods))
    assert t[1::4] == pytest.approx(rises, abs=1e-13)
    assert (t[3::4] - t[1::4])[:-1] == pytest.approx(0.5 * np.diff(rises), abs=1e-13)


def test_preset_deck_runs_the_body_and_writes_the_readings(tmp_path):
    plan = verify_preset.segments(KEYS)
    periods = {KEYS[0]: 10.1e-9, KEYS[1]: 9.9e-9}
    parts = verify_preset.synth_parts()
    deck = verify_preset.preset_deck(corner(tmp_path), "high", plan, periods, "verify_high", parts)
    lines = deck.splitlines()
    assert lines[0] == "* vtune under the high verify preset, pump as synth wires it"
    assert ".include /models/corner_tt.spice" in lines and ".include /models/cells_tt.spice" in lines
    assert f".include {spice.STD_CELLS}" in lines
    assert verify_preset.preset_body(VDD, "high", plan, periods, parts).strip() in deck
    assert "set num_threads=1" in lines and "wrdata verify_high.data v(vtune) v(up) v(dn)" in lines
    tran = next(line.split() for line in lines if line.startswith("tran "))
    assert float(tran[2]) == pytest.approx(plan[-1][3] + 1e-9)


@pytest.mark.usefixtures("laid_out")
def test_verify_presets_runs_each_level_at_its_own_frequency(tmp_path, monkeypatch):
    # one stub run a level: the deck is kept and a run file with a level's own slope is written
    decks = {}

    def run(text, workdir, name):
        decks[name] = text
        write_run(Path(workdir) / f"{name}.data", slope={"verify_low": 1e5, "verify_high": 1e7}[name])
        return ""

    monkeypatch.setattr(verify_preset.spice, "run", run)
    cases = {"2p90": dict(low=2.88e9, high=2.93e9, nint=29), "3p04": dict(low=3.01e9, high=3.07e9, nint=30)}
    result = verify_preset.verify_presets(corner(tmp_path), cases, tmp_path)
    assert set(decks) == {"verify_low", "verify_high"}
    plan = verify_preset.segments(list(cases))
    spans = verify_preset.windows(plan)
    for level, slope in (("low", 1e5), ("high", 1e7)):
        t, _ = pwl_points(next(line for line in decks[f"verify_{level}"].splitlines() if line.startswith("vdivs")))
        periods = {key: case["nint"] / case[level] for key, case in cases.items()}
        assert t[1::4] == pytest.approx(verify_preset.divider_rises(plan, periods), abs=1e-13)
        for key in cases:
            for code in (2, 7):
                start, end = spans[key, code]
                reading = result[key][level][code]
                assert reading["vtune_v"] == pytest.approx(0.3 + slope * (start + end) / 2, abs=1e-6)
                assert reading["up_pulses"] == sum(start <= rise * 1e-9 < end for rise in UP[key, code])


def test_reading_figures_name_each_reading_and_total_the_pulses():
    presets = {"2p90": {"low": {2: dict(vtune_v=0.321, up_pulses=0, dn_pulses=0),
                                7: dict(vtune_v=0.320, up_pulses=1, dn_pulses=0)},
                        "high": {2: dict(vtune_v=1.487, up_pulses=0, dn_pulses=2),
                                 7: dict(vtune_v=1.486, up_pulses=0, dn_pulses=0)}}}
    figures = verify_preset.reading_figures(presets)
    assert figures["verify_vtune_v_2p90_low_code7"] == pytest.approx(0.320)
    assert figures["verify_vtune_v_2p90_high_code2"] == pytest.approx(1.487)
    assert figures["verify_pulses_2p90_low_code7"] == 1
    assert figures["verify_pulses_2p90_high_code2"] == 2
    assert figures["verify_pulses"] == 3
    assert len(figures) == 9


def test_reading_figures_of_a_garbled_reading_fail():
    with pytest.raises(KeyError):
        verify_preset.reading_figures({"2p90": {"low": {2: dict(vtune_v=0.321, up_pulses=0)}}})
