# ==============================================================================
# test_pump_code.py           Verify decision and pump code, model and RTL
# ==============================================================================
import random
import re
import shutil
import subprocess

import pytest

from gamrel import cosim
from gamrel.spice import ROOT
from gamrel_model import band
from gamrel_model.figures import PUMP_SEARCH_US
from gamrel_model.logic import ONE
from gamrel_model.registers import RESET

CASES = ROOT / "tests" / "cases"
LINE  = re.compile(r"^pump (\d+) (\d+) (\d+) (\d+) (\d+) move (-?\d) eighth (\d) code (\d) cycles (\d+)$")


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
    # 348 x (5 + 2c) x shape x 4 <= 345 x 512. In the middle (shape 18) codes
    # 0 and 1 pass and the code is 2; at an end (shape 13) codes 0 to 2 pass
    # and the code is 3, since the slope there is about 0.8 of the mean.
    low, high = counts(2.90e9, 2.972e9, 29)
    middle = word(2.936e9)
    end = word(2.9015e9)
    assert band.pump_code(low, high, *middle) == 2
    assert band.pump_code(high, low, *middle) == 2
    assert band.pump_code(low, high, *end) == 3
    assert band.pump_code(high, low, *end) == 3


@pytest.mark.parametrize("span_hz, expected", [(72e6, 2), (48e6, 3), (85e6, 1), (100e6, 0), (150e6, 0),
                                                (24e6, 7)])
def test_code_rises_as_the_span_falls(span_hz, expected):
    # Target in the middle eighths: the code is one above the largest c with
    # (2.5 + c) x counted span x 1.125 within 2.70 x 100 MHz, and 0 when no c
    # passes. The spans count 12, 8, 15, 17, 26 and 4 (5.66 MHz a count), so
    # 68.0 MHz gives 2, 45.3 MHz 3, 85.0 MHz 1, 96.3 and 147.2 MHz 0 and
    # 22.7 MHz 7.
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
# Vectors
# ------------------------------------------------------------------------------

def random_vectors(count, seed):
    rng = random.Random(seed)
    found = []
    while len(found) < count:
        nint = rng.choice([29, 30, 31, rng.randint(1, 31)])
        log2 = rng.choice([8, 9, 9, 10, rng.randint(0, 15)])
        centre = (1 << log2) * (1 + rng.uniform(-0.05, 0.05))
        span = rng.choice([rng.randint(0, 4), rng.randint(1, 40) * (1 << log2) // 512 + 1])
        low = max(0, int(centre) - rng.randint(0, span + 1))
        high = min(65535, low + span)
        if rng.random() < 0.5:
            low, high = high, low
        found.append((low, high, rng.randint(1, 31) if rng.random() < 0.1 else nint, rng.randrange(ONE), log2))
    return found


def eighth_edges(rng, count):
    """Targets one fraction step either side of each eighth's lower edge."""
    found = []
    while len(found) < count:
        nint = rng.choice([29, 30, 31, rng.randint(1, 31)])
        log2 = rng.randint(0, 15)
        span = rng.randint(0, max(1, (1 << log2) // 16))
        centre = (1 << log2) + rng.randint(-(span + 2), (1 << log2) // nint + 1)
        low = max(0, min(65535 - span, centre))
        high = low + span
        step = rng.randint(0, 8)
        edge = (8 * low * nint + step * span * nint) << 21
        first = -(-edge >> log2) - nint * ONE
        if rng.random() < 0.5:
            low, high = high, low
        for frac in (first - 1, first, first + 1):
            if 0 <= frac < ONE:
                found.append((low, high, nint, frac, log2))
    return found


def code_edges(rng, count):
    """Spans one count either side of each code's threshold, for every shape."""
    found = []
    while len(found) < count:
        nint = rng.choice([29, 30, 31, rng.randint(1, 31)])
        log2 = rng.randint(0, 15)
        code = rng.randint(0, 6)
        eighth = rng.randint(0, 7)
        shape = band.PUMP_SHAPE[eighth]
        edge = (band.PUMP_LIMIT << log2) // (4 * (5 + 2 * code) * shape * nint)
        span = max(0, edge + rng.randint(-1, 1))
        # the target at the middle of the chosen eighth, lying within the channel's integer
        low = max(0, ((nint * (1 << log2) + rng.randrange(1 << log2)) * 16 - (2 * eighth + 1) * span * nint)
                  // (16 * nint))
        high = low + span
        if high > 65535:
            continue
        frac = (((16 * low + (2 * eighth + 1) * span) * nint) << 20 >> log2) - nint * ONE
        if 0 <= frac < ONE:
            found.append((low, high, nint, frac, log2))
    return found


def sweep():
    """Every low count and span in a band of counts around each channel, with fractions across it."""
    found = []
    for nint, log2, lows, spans, fracs in ((29, 9, range(500, 531), 25, 16), (31, 8, range(250, 266), 12, 12),
                                           (1, 4, range(8, 33), 17, 12), (17, 0, range(0, 3), 3, 64),
                                           (30, 15, range(32700, 33900, 40), 40, 8)):
        for low in lows:
            for span in range(spans):
                for index in range(fracs):
                    found.append((low, low + span, nint, index * ONE // fracs + (index * 7919) % 997, log2))
    return found


def vectors():
    rng = random.Random(17)
    found = [(512, 524, 29, ONE // 2, 9), (524, 512, 29, ONE // 2, 9), (512, 512, 29, 0, 9),
             (0, 65535, 31, ONE - 1, 9), (65535, 0, 1, 0, 8), (300, 301, 30, 123456, 12),
             (512, 524, 29, 0, 15), (512, 524, 29, ONE - 1, 0), (0, 0, 1, 0, 0), (65535, 65535, 31, ONE - 1, 15),
             (0, 65535, 31, 0, 15), (65535, 65535, 1, 0, 0),
             # products that overflow 26 bits, where a narrow multiplier would pass every code
             (0, 9796, 31, 0, 9), (0, 9798, 31, 0, 9), (1000, 60000, 31, ONE - 1, 9)]
    return found + random_vectors(3000, 11) + eighth_edges(rng, 3000) + code_edges(rng, 3000) + sweep()


# ------------------------------------------------------------------------------
# RTL against the model
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")
    work = tmp_path_factory.mktemp("pump_code")
    return work, compile_search(work, ROOT / "rtl", "gamrel_pump_code_tb")


def compile_search(work, rtl, name):
    sources = [CASES / "gamrel_pump_code_tb.sv", rtl / "gamrel_verify.sv"]
    return cosim.compile_vvp(sources, work, name, top="gamrel_pump_code_tb")


def run_search(vvp, work, cases):
    path = work / "vectors.txt"
    path.write_text("".join(" ".join(str(value) for value in case) + "\n" for case in cases))
    result = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def rtl_codes(stdout):
    """(low, high, nint, frac, log2, move, eighth, code, cycles) of each search, and the code out of reset."""
    found = []
    reset = None
    for line in stdout.splitlines():
        if line.startswith("pump "):
            match = LINE.match(line)
            if not match:
                raise ValueError(f"unparsed line: {line!r}")
            found.append(tuple(int(item) for item in match.groups()))
        elif line.startswith("reset "):
            match = re.match(r"^reset code (\d)$", line)
            if not match:
                raise ValueError(f"unparsed line: {line!r}")
            reset = int(match.group(1))
        elif line.startswith("error"):
            raise ValueError(line)
    if "result done" not in stdout or reset is None:
        raise ValueError("the search bench did not finish")
    return reset, found


@pytest.fixture(scope="module")
def searched(bench):
    work, vvp = bench
    cases = vectors()
    return cases, rtl_codes(run_search(vvp, work, cases))


def test_rtl_matches_model_bit_for_bit(searched):
    cases, (_, found) = searched
    assert len(found) == len(cases)
    for case, row in zip(cases, found):
        assert row[:5] == case
        assert row[5] == band.verify_move(*case), case
        assert row[6] == band.pump_position(*case), case
        assert row[7] == band.pump_code(*case), case


def test_vectors_reach_every_eighth_code_and_edge(searched):
    cases, _ = searched
    pairs = {(band.pump_position(*case), band.pump_code(*case)) for case in cases}
    assert {eighth for eighth, _ in pairs} == set(range(8))
    assert {code for _, code in pairs} == set(range(8))

    # both sides of every eighth edge (one fraction step apart) and every code edge (one count of span apart)
    eighth_edges = {(band.pump_position(*a), band.pump_position(*b)) for a, b in zip(cases, cases[1:])
                    if a[:3] == b[:3] and a[4] == b[4] and b[3] == a[3] + 1}
    code_edges = {(band.pump_code(low, high - 1, *word), band.pump_code(low, high, *word))
                  for low, high, *word in cases if high > low}
    assert {(eighth - 1, eighth) for eighth in range(1, 8)} <= eighth_edges
    assert {(code + 1, code) for code in range(7)} <= code_edges


def test_search_takes_its_cycles_and_resets_to_the_table(searched):
    _, (reset, found) = searched
    assert reset == RESET["pump_code"]
    assert {row[8] for row in found} == {round(PUMP_SEARCH_US * 100)}


def test_running_search_holds_the_previous_code(searched):
    # the bench reports any cycle before done on which the code left the previous search's value
    cases, (_, found) = searched
    changed = sum(1 for before, after in zip(found, found[1:]) if before[7] != after[7])
    assert changed > 1000


def test_code_set_on_the_first_step_is_caught(tmp_path):
    # planted: the code follows the running count, so it moves while the search runs
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl", ignore=shutil.ignore_patterns("sim"))
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "pump_code_early.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    vvp = compile_search(tmp_path, copy / "rtl", "pump_code_early")
    with pytest.raises(ValueError, match="code moved before done"):
        rtl_codes(run_search(vvp, tmp_path, vectors()[:40]))


def test_rtl_codes_are_not_all_alike(bench):
    work, vvp = bench
    _, found = rtl_codes(run_search(vvp, work, random_vectors(300, 5)))
    assert {row[7] for row in found} == set(range(8))
    assert {row[6] for row in found} == set(range(8))
    assert {row[5] for row in found} == {-1, 0, 1}


def test_rtl_bench_fails_on_garbled_vectors(bench):
    work, vvp = bench
    path = work / "garbled.txt"
    path.write_text("512 524 twenty-nine\n")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={path}"], capture_output=True, text=True)
    assert "error" in result.stdout
    with pytest.raises(ValueError):
        rtl_codes(result.stdout)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={work / 'missing.txt'}"], capture_output=True,
                            text=True)
    assert "error cannot open" in result.stdout
    with pytest.raises(ValueError):
        rtl_codes(result.stdout)


@pytest.mark.parametrize("log", [
    "",
    "reset code 2\npump 512 524 29 0 9 move 1 eighth 1 code 4 cycles 16\n",
    "pump 512 524 29 0 9 move 1 eighth 1 code 4 cycles 16\nresult done\n",
    "reset code 2\npump 512 524 29 0 9 move 1 eighth 1 code x cycles 16\nresult done\n",
])
def test_garbled_search_log_fails(log):
    with pytest.raises(ValueError):
        rtl_codes(log)
