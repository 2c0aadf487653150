# ==============================================================================
# test_pump_code.py           Pump code from the local slope, model and RTL
# ==============================================================================
import random
import re
import shutil
import subprocess

import pytest

from gamrel import cosim
from gamrel.spice import ROOT
from gamrel_model import band
from gamrel_model.logic import ONE

CASES = ROOT / "tests" / "cases"
LINE  = re.compile(r"^pump (\d+) (\d+) (\d+) (\d+) (\d+) eighth (\d) code (\d)$")


def counts(f_low_hz, f_high_hz, nint, log2=band.VERIFY_LOG2):
    return band.window_count(f_low_hz, nint, log2), band.window_count(f_high_hz, nint, log2)


def word(f_hz):
    ratio = f_hz / 100e6
    nint = int(ratio)
    return nint, round((ratio - nint) * ONE)


# ------------------------------------------------------------------------------
# Model rule
# ------------------------------------------------------------------------------

def test_eighths_of_the_span():
    # 72 MHz from 2.90 GHz at Nint 29 counts 512 to 524; each target lies in the eighth named
    low, high = counts(2.90e9, 2.972e9, 29)
    assert (low, high) == (512, 524)
    for fraction, eighth in ((0.02, 0), (0.20, 1), (0.30, 2), (0.45, 3), (0.55, 4), (0.70, 5), (0.80, 6),
                             (0.98, 7)):
        nint, frac = word(2.90e9 + fraction * 12 * 29 * 100e6 / 512)
        assert band.pump_position(low, high, nint, frac) == eighth
        assert band.pump_position(high, low, nint, frac) == eighth


def test_code_follows_the_local_slope():
    # Span 72 MHz (mean 60 MHz/V): span x Nint = 348, so the condition is
    # 348 x (5 + 2c) x shape x 4 <= 429 x 512. In the middle (shape 18) codes
    # 0 and 1 pass and the code is 2; at an end (shape 13) codes 0 to 3 pass
    # and the code is 4, since the slope there is about 0.8 of the mean.
    low, high = counts(2.90e9, 2.972e9, 29)
    middle = word(2.936e9)
    end = word(2.9015e9)
    assert band.pump_code(low, high, *middle) == 2
    assert band.pump_code(high, low, *middle) == 2
    assert band.pump_code(low, high, *end) == 4
    assert band.pump_code(high, low, *end) == 4


@pytest.mark.parametrize("span_hz, expected", [(72e6, 2), (48e6, 5), (100e6, 1), (150e6, 0), (24e6, 7)])
def test_code_rises_as_the_span_falls(span_hz, expected):
    # Target in the middle eighths: the code is one above the largest c with
    # (2.5 + c) x counted span x 1.125 within 3.35 x 100 MHz. The spans count
    # 12, 8, 17, 26 and 4 (5.66 MHz a count), so 68.0 MHz gives 2, 45.3 MHz 5,
    # 96.3 MHz 1, 147.2 MHz 0 and 22.7 MHz 7.
    low, high = counts(2.90e9, 2.90e9 + span_hz, 29)
    nint, frac = word(2.90e9 + span_hz / 2)
    assert band.pump_code(low, high, nint, frac) == expected


def test_garbled_channel_word_fails():
    with pytest.raises(ValueError):
        band.pump_code(512, 524, 0, 0)
    with pytest.raises(ValueError):
        band.pump_code(512, 524, 29, ONE)
    with pytest.raises(ValueError):
        band.pump_position(512, 524, 29, -1)


# ------------------------------------------------------------------------------
# RTL against the model
# ------------------------------------------------------------------------------

def vectors(count=1500, seed=11):
    rng = random.Random(seed)
    found = [(512, 524, 29, ONE // 2, 9), (524, 512, 29, ONE // 2, 9), (512, 512, 29, 0, 9),
             (0, 65535, 31, ONE - 1, 9), (65535, 0, 1, 0, 8), (300, 301, 30, 123456, 12),
             (512, 524, 29, 0, 15), (512, 524, 29, ONE - 1, 0),
             # products that overflow 26 bits, where a narrow multiplier would pass every code
             (0, 9796, 31, 0, 9), (0, 9798, 31, 0, 9), (1000, 60000, 31, ONE - 1, 9)]
    while len(found) < count:
        nint = rng.choice([29, 30, 31, rng.randint(1, 31)])
        log2 = rng.choice([8, 9, 9, 10, rng.randint(0, 12)])
        centre = (1 << log2) * (1 + rng.uniform(-0.05, 0.05))
        span = rng.choice([rng.randint(0, 4), rng.randint(1, 40) * (1 << log2) // 512 + 1])
        low = max(0, int(centre) - rng.randint(0, span + 1))
        high = min(65535, low + span)
        if rng.random() < 0.5:
            low, high = high, low
        found.append((low, high, nint, rng.randrange(ONE), log2))
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")
    work = tmp_path_factory.mktemp("pump_code")
    sources = [CASES / "gamrel_pump_code_tb.sv"] + sorted((ROOT / "rtl").glob("gamrel_*.sv"))
    return work, cosim.compile_vvp(sources, work, "gamrel_pump_code_tb", top="gamrel_pump_code_tb")


def rtl_codes(bench, cases):
    work, vvp = bench
    path = work / "vectors.txt"
    path.write_text("".join(" ".join(str(value) for value in case) + "\n" for case in cases))
    result = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = []
    for line in result.stdout.splitlines():
        if line.startswith("pump "):
            match = LINE.match(line)
            assert match, f"unparsed line: {line!r}"
            found.append(tuple(int(item) for item in match.groups()))
        elif line.startswith("error"):
            pytest.fail(line)
    assert "result done" in result.stdout
    return found


def test_rtl_matches_model_bit_for_bit(bench):
    cases = vectors()
    found = rtl_codes(bench, cases)
    assert len(found) == len(cases)
    for case, row in zip(cases, found):
        assert row[:5] == case
        assert row[5] == band.pump_position(*case), case
        assert row[6] == band.pump_code(*case), case


def test_rtl_codes_are_not_all_alike(bench):
    codes = {row[6] for row in rtl_codes(bench, vectors(300, seed=5))}
    eighths = {row[5] for row in rtl_codes(bench, vectors(300, seed=5))}
    assert codes == set(range(8))
    assert eighths == set(range(8))


def test_rtl_bench_fails_on_garbled_vectors(bench):
    work, vvp = bench
    path = work / "garbled.txt"
    path.write_text("512 524 twenty-nine\n")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={path}"], capture_output=True, text=True)
    assert "error" in result.stdout
    result = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={work / 'missing.txt'}"], capture_output=True,
                            text=True)
    assert "error cannot open" in result.stdout
