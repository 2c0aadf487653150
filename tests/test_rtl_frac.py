# ==============================================================================
# test_rtl_frac.py            Accumulator and DTC code against a reference
# ==============================================================================
import random
import shutil
import subprocess

import pytest

from gamrel import cosim
from gamrel.spice import ROOT, SimulationError
from gamrel_model import logic

BENCH = ROOT / "tests" / "cases" / "gamrel_frac_tb.sv"
ONE = 1 << 24
FRACTION_BITS = 27


# ------------------------------------------------------------------------------
# Reference model
# ------------------------------------------------------------------------------

def reference(mode, nint, frac, gain, ratio, cycles):
    """Expected (p, code) after each rising edge and code after each falling edge."""
    acc, error, code_next, code = ONE - 1, 0, 0, 0
    rises, falls = [], []
    for _ in range(cycles):
        total = acc + frac
        carry = int(mode and total >= ONE)
        residue = total % ONE if mode else 0
        modulus = nint + carry
        p = min(max(modulus - 16, 0), 15)

        target = gain * (ONE - residue) + error
        step = ratio << 24
        tap = 0
        for bit in (3, 2, 1, 0):
            if target >= step << bit:
                target -= step << bit
                tap |= 1 << bit
        fine = min(target >> FRACTION_BITS, 31)
        code_next = (tap << 5 | fine) if mode else 0
        error = target & ((1 << FRACTION_BITS) - 1) if mode else 0
        acc = residue
        rises.append((p, code))
        code = code_next
        falls.append((p, code))
    return rises, falls


def model_trace(mode, nint, frac, gain, ratio, cycles):
    """The model's (p, code) after each rising edge and code after each falling edge."""
    state = logic.frac_reset(gain, ratio)
    code, rises, falls = 0, [], []
    for _ in range(cycles):
        modulus, code_next, _, _ = logic.frac_edge(state, bool(mode), nint, frac, gain, ratio)
        p = logic.divider_bits(modulus)
        rises.append((p, code))
        code = code_next
        falls.append((p, code))
    return rises, falls


# ------------------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------------------

def run_bench(tmp_path, mode=1, nint=29, frac=ONE // 2, gain=3616, ratio=256, cycles=64, sources=None, held=0,
              first_frac=None):
    sources = list(sources or cosim.FRAC_SOURCES[:1]) + [BENCH]
    vvp = cosim.compile_vvp(sources, tmp_path, "frac_tb")
    args = [f"+mode={mode}", f"+nint={nint}", f"+frac={frac}", f"+gain={gain}", f"+ratio={ratio}",
            f"+cycles={cycles}", f"+held={held}"]
    if first_frac is not None:
        args.append(f"+first_frac={first_frac}")
    result = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    reset, rises, falls = None, [], []
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("reset", "rise", "fall"):
            continue
        if fields[0] == "reset":
            reset = (fields[1], fields[2])
            continue
        assert set(fields[2] + fields[3]) <= {"0", "1"}, f"unknown output: {line}"
        entry = (int(fields[2], 2), int(fields[3], 2))
        (rises if fields[0] == "rise" else falls).append(entry)
    assert reset is not None and len(rises) == cycles and len(falls) == cycles, result.stdout[-400:]
    return reset, rises, falls


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_reset_values_are_known(tmp_path):
    reset, _, _ = run_bench(tmp_path, cycles=2)
    assert reset == ("1101", "000000000")


def test_half_fraction_alternates_ratio_and_code(tmp_path):
    # 2.95 GHz: the accumulator starts one LSB short of a carry, so the
    # residues are 0.5 and 1 less one LSB, and the reference is delayed by half
    # a period, then by nothing (g = 452 fine steps).
    _, rises, falls = run_bench(tmp_path, cycles=8)
    assert [p for p, _ in rises] == [14, 13] * 4
    assert [code for _, code in falls] == [226, 0] * 4


def test_code_moves_on_falling_edge_only(tmp_path):
    _, rises, falls = run_bench(tmp_path, cycles=8)
    assert rises[0][1] == 0
    for cycle in range(1, 8):
        assert rises[cycle][1] == falls[cycle - 1][1]


def test_quarter_fraction_codes(tmp_path):
    _, rises, falls = run_bench(tmp_path, frac=ONE // 4, cycles=8)
    assert [p for p, _ in rises] == [14, 13, 13, 13] * 2
    assert [code for _, code in falls] == [339, 226, 113, 0] * 2


def test_integer_mode_holds_code_at_zero(tmp_path):
    _, rises, falls = run_bench(tmp_path, mode=0, nint=30, frac=ONE // 3, cycles=16)
    assert {p for p, _ in rises} == {14}
    assert {code for _, code in falls} == {0}


def test_tap_and_fine_clamp(tmp_path):
    # A ratio of one fine step a tap overflows the tap field at every code
    # but the residue-one word, which is zero.
    _, _, falls = run_bench(tmp_path, ratio=8, cycles=4)
    assert {code for _, code in falls} == {0, 511}


def test_error_feedback_keeps_mean_delay(tmp_path):
    # g = 451.875 is not a whole number of steps; the fed-back truncation
    # keeps the mean code at g x mean(1 - r) within a fraction of a step.
    cycles = 256
    _, _, falls = run_bench(tmp_path, gain=3615, frac=ONE // 2, cycles=cycles)
    codes = [code for _, code in falls]
    assert set(codes) == {0, 225, 226}
    mean = sum(codes) / cycles
    assert abs(mean - 451.875 * 0.25) < 0.01


# ------------------------------------------------------------------------------
# Random settings against the reference model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", range(6))
def test_random_settings_match_reference(tmp_path, seed):
    rng = random.Random(seed)
    settings = dict(mode=1, nint=rng.choice((29, 30)), frac=rng.randrange(1, ONE),
                    gain=rng.randrange(2800, 4000), ratio=rng.randrange(240, 270), cycles=96)
    _, rises, falls = run_bench(tmp_path, **settings)
    expected_rises, expected_falls = reference(**settings)
    assert rises == expected_rises
    assert falls == expected_falls


# Words near an integer, at 0.3 and 0.5, with large and small gains and taps
# of 29 to 32 fine steps; the largest gain saturates the tap field.
WORDS = {
    "near_integer_above": dict(frac=1678, gain=4000, ratio=232),
    "near_integer_below": dict(nint=30, frac=ONE - 1678, gain=1000, ratio=256),
    "three_tenths":       dict(frac=round(0.3 * ONE), gain=1451, ratio=248),
    "half_off_by_one":    dict(frac=ONE // 2 + 1, gain=3616, ratio=240),
    "largest_gain":       dict(frac=round(0.3 * ONE), gain=4095, ratio=232),
    "small_gain":         dict(nint=30, frac=round(0.7 * ONE), gain=200, ratio=256),
}


@pytest.mark.parametrize("name", sorted(WORDS))
def test_words_match_reference_and_model(tmp_path, name):
    settings = dict(dict(mode=1, nint=29, cycles=300), **WORDS[name])
    _, rises, falls = run_bench(tmp_path, **settings)
    assert (rises, falls) == reference(**settings)
    assert (rises, falls) == model_trace(**settings)


def test_start_waits_for_a_full_pipeline(tmp_path):
    # run rises after three held edges, before the fill is through: the
    # accumulator stays at its reset state until the pipeline is full and
    # then starts as from reset
    cycles = 40
    _, rises, falls = run_bench(tmp_path, frac=round(0.3 * ONE), cycles=cycles, held=3)
    waited = next(index for index, (p, _) in enumerate(rises) if p != 13)
    assert 1 <= waited <= 6
    assert rises[:waited] == [(13, 0)] * waited and falls[:waited] == [(13, 0)] * waited
    expected_rises, expected_falls = reference(1, 29, round(0.3 * ONE), 3616, 256, cycles - waited)
    assert rises[waited:] == expected_rises and falls[waited:] == expected_falls


def test_change_of_channel_while_held_fills_again(tmp_path):
    # the quarter channel stands for the first held edges, then 0.5
    _, rises, falls = run_bench(tmp_path, frac=ONE // 2, first_frac=ONE // 4, cycles=8)
    assert [p for p, _ in rises] == [14, 13] * 4
    assert [code for _, code in falls] == [226, 0] * 4


def test_reference_model_catches_sign_error():
    # The reference itself must tell floor(g x (1 - r)) from floor(g x r).
    _, falls = reference(1, 29, ONE // 4, 3616, 256, 4)
    assert [code for _, code in falls] == [339, 226, 113, 0]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_source_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing source"):
        cosim.compile_vvp([tmp_path / "absent.sv"], tmp_path, "absent")


def test_garbled_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a; endmodule\n")
    with pytest.raises(SimulationError, match="iverilog failed"):
        cosim.compile_vvp([broken], tmp_path, "broken")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim.shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="not installed"):
        cosim.compile_vvp(cosim.FRAC_SOURCES, tmp_path, "frac")


@pytest.mark.parametrize("field, value", [("frac", 1.0), ("gain", 512.0), ("ratio", -1.0), ("nint", 32)])
def test_settings_out_of_range_fail(field, value):
    with pytest.raises(ValueError):
        cosim.FracSettings(**{field: value}).words()


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(cosim.FRAC_SOURCES[0], copy / "rtl" / "gamrel_frac.sv")
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "rtl" / "gamrel_frac.sv"


def test_planted_sign_error_is_caught(tmp_path):
    source = patched_copy(tmp_path, ROOT / "tests" / "faults" / "dtc_code_sign.patch")
    _, _, falls = run_bench(tmp_path, frac=ONE // 4, cycles=4, sources=[source])
    assert [code for _, code in falls] == [112, 226, 339, 452]
