# ==============================================================================
# test_logic_directed.py      Directed Icarus benches of the logic
# ==============================================================================
import re
import shutil
import subprocess

import pytest

from gamrel import cosim
from gamrel.spice import ROOT
from gamrel_model.figures import PUMP_SEARCH_US, VERIFY_US, sequencer_us
from gamrel_model.registers import RESET

CASES   = ROOT / "tests" / "cases"
RTL     = sorted((ROOT / "rtl").glob("gamrel_*.sv"))
PLANT   = CASES / "gamrel_logic_plant.sv"
CHECKS  = 38
CHECK   = re.compile(r"^check (\w+) (\d+) (\d+) (ok|fail)$")
STATE   = re.compile(r"^state (\d+) time_ns \d+ bank (\d+) lock ([01])$")
RESULT  = re.compile(r"^result status (\d+) state (\d+) bank (\d+) pump (\d+) trim (\d+) lock ([01])$")
CYCLE   = re.compile(r"^cycle (\d+) gain (\d+) ratio (\d+) stuck ([01])$")
SEARCH  = re.compile(r"^search time_ns (\d+) cycles (\d+) held ([01]) code (\d)$")
TIMED   = re.compile(r"^state (\d+) time_ns (\d+) ")
TRUTH   = 2724

# behavioural band of gamrel_logic_plant.sv and the reset channel (N 29.5)
BAND_TOP_MHZ  = 3250.0
BAND_STEP_MHZ = 17.7
TARGET_MHZ    = 2950.0


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def register_checks(log):
    """(name, passed) of every check line; the bench must end with its failure count."""
    checks = []
    failures = None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            checks.append((match.group(1), match.group(4) == "ok"))
        elif line.startswith("result "):
            match = re.match(r"^result failures (\d+)$", line)
            if not match:
                raise BenchError(f"bench did not finish: {line!r}")
            failures = int(match.group(1))
    if failures is None:
        raise BenchError("no result line")
    if failures != sum(1 for _, passed in checks if not passed):
        raise BenchError(f"{failures} failures reported against the check lines")
    return checks


def sequence(log):
    """States visited in order and the final status fields."""
    states = []
    lock_seen = 0
    result = None
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("state "):
            match = STATE.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            states.append(int(match.group(1)))
            lock_seen |= int(match.group(3))
        elif line.startswith("result "):
            match = RESULT.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            status, state, bank, pump, trim, lock = (int(item) for item in match.groups())
            result = dict(state=state, bank=bank, pump=pump, trim=trim, lock=lock, status_lock=status & 1,
                          band=(status >> 1) & 1, oscillator=(status >> 2) & 1, calibration=(status >> 3) & 1,
                          lock_failure=(status >> 4) & 1, trim_end=(status >> 5) & 1,
                          status_state=(status >> 6) & 15, status_bank=(status >> 10) & 31,
                          centre_timeout=status >> 15, lock_seen=lock_seen | lock)
    if result is None:
        raise BenchError("no result line")
    if not states:
        raise BenchError("no state line")
    return states, result


def state_times(log):
    """(state, ns) of each state change, as the bench sees it one cycle after the change."""
    times = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("state "):
            match = TIMED.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            times.append((int(match.group(1)), int(match.group(2))))
    if not times:
        raise BenchError("no state line")
    return times


def searches(log):
    """End time, length, hold of the pump code and code found of each pump-code search."""
    found = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("search "):
            match = SEARCH.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            time_ns, cycles, held, code = (int(item) for item in match.groups())
            found.append(dict(time_ns=time_ns, cycles=cycles, held=held == 1, code=code))
    return found


def gains(log, cycles):
    """Gain after every divider edge of the divider-domain bench."""
    trace = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("cycle "):
            match = CYCLE.match(line)
            if not match or int(match.group(1)) != len(trace):
                raise BenchError(f"unparsed or out-of-order line: {line!r}")
            trace.append(int(match.group(2)))
    if len(trace) != cycles:
        raise BenchError(f"{len(trace)} cycles traced, not {cycles}")
    return trace


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")
    work = tmp_path_factory.mktemp("logic_directed")
    return {name: cosim.compile_vvp([CASES / f"{name}.sv", PLANT] + RTL, work, name, top=name)
            for name in ("gamrel_logic_regs_tb", "gamrel_logic_seq_tb")} | \
           {"gamrel_logic_div_tb": cosim.compile_vvp([CASES / "gamrel_logic_div_tb.sv"] + RTL, work,
                                                     "gamrel_logic_div_tb", top="gamrel_logic_div_tb")}


def run(vvp, *plusargs):
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def band_mhz(bank, vtune):
    return BAND_TOP_MHZ - BAND_STEP_MHZ * bank + 60.0 * (vtune - 0.9)


# ------------------------------------------------------------------------------
# Registers and commit
# ------------------------------------------------------------------------------

def test_registers_clamps_and_commit(benches):
    checks = register_checks(run(benches["gamrel_logic_regs_tb"]))
    assert len(checks) == CHECKS
    assert [name for name, passed in checks if not passed] == []


# ------------------------------------------------------------------------------
# Sequence from reset
# ------------------------------------------------------------------------------

def test_sequence_locks_and_centres(benches):
    states, result = sequence(run(benches["gamrel_logic_seq_tb"]))
    assert states == [0, 1, 2, 3, 4, 5, 6, 7, 8]
    assert result["state"] == result["status_state"] == 8
    assert result["lock"] == result["status_lock"] == 1
    assert result["bank"] == result["status_bank"]

    # the target lies in the middle half of the chosen code's verify span
    low, high = band_mhz(result["bank"], 0.3), band_mhz(result["bank"], 1.5)
    assert low + (high - low) / 4 <= TARGET_MHZ <= high - (high - low) / 4

    # The bench's sampler reads early below trim 20, so centring walks down
    # to code 0 and reports the trim end; the LMS is not reported stuck.
    assert result["trim"] == 0 and result["trim_end"] == 1
    assert result["calibration"] == 0 and result["band"] == 0 and result["oscillator"] == 0


@pytest.mark.parametrize("kvco, codes", [(60.0, {1}), (30.0, {4, 5}), (120.0, {0})])
def test_pump_code_follows_kvco(benches, kvco, codes):
    # Icp x local slope held at 2.70 x 2^w counts, Icp = 125 uA x (2 + code).
    # The plant's band is straight, so the local slope is the shape of the
    # target's eighth times the mean: at 60 MHz/V the span counts 13 and 2.95 GHz
    # lies in eighth 2 (code 1), at 30 MHz/V it counts 6 in eighth 5 (code 5),
    # at 120 MHz/V 25 in eighth 2 (code 0). At 30 MHz/V the span of 6.4
    # counts reads as 6 or 7 by the window's phase, and 7 counts put the target
    # in eighth 4, which gives code 4.
    _, result = sequence(run(benches["gamrel_logic_seq_tb"], f"+kvco={kvco}"))
    assert result["pump"] in codes


def test_pump_code_waits_for_its_search(benches):
    # At 30 MHz/V the search moves the code from its reset value; the pump
    # code output holds the old value on every cycle until the search is done.
    log = run(benches["gamrel_logic_seq_tb"], "+kvco=30.0")
    _, result = sequence(log)
    found = searches(log)
    assert len(found) == 1
    assert found[0]["held"] and found[0]["cycles"] == round(PUMP_SEARCH_US * 100)
    assert found[0]["code"] == result["pump"] != RESET["pump_code"]
    close = [time for state, time in state_times(log) if state == 5]
    assert close == [found[0]["time_ns"] + 10]


def test_sequence_time_agrees_with_the_model(benches):
    # The model leaves out the entry cycle of each state and the few cycles
    # that start and end each count window, 26 cycles on this channel.
    times = dict(state_times(run(benches["gamrel_logic_seq_tb"])))
    verify_us = (times[5] - times[4]) / 1000
    assert 0 <= verify_us - (2 * VERIFY_US + PUMP_SEARCH_US) < 0.1
    assert 0 <= times[6] / 1000 - sequencer_us() < 0.35


def test_slipping_loop_never_locks(benches):
    # 2034 ppm slow (6 MHz at 2.95 GHz) slips a cycle every 492 reference
    # cycles while each 256-cycle count reads 255 or 256. The phase check
    # sees the slip inside the four windows that qualify lock.
    states, result = sequence(run(benches["gamrel_logic_seq_tb"], "+slip=2034"))
    assert 6 in states and 7 not in states
    assert result["lock_seen"] == 0


def test_band_above_every_code_fails(benches):
    states, result = sequence(run(benches["gamrel_logic_seq_tb"], "+offset=400"))
    assert states[-1] == 9 and result["band"] == 1 and result["lock"] == 0
    assert result["bank"] == 31


def test_dead_core_is_reported(benches):
    states, result = sequence(run(benches["gamrel_logic_seq_tb"], "+dead=1"))
    assert states[-1] == 9 and result["oscillator"] == 1 and result["lock"] == 0


# ------------------------------------------------------------------------------
# Time-outs
# ------------------------------------------------------------------------------

# VG 15 and body 7 against the reset kick codes 10 and 7
TOP_CODES = {"vg": 0x7A20 | 15, "body": 0x7A02 | 7 << 4}


@pytest.mark.parametrize("name", sorted(TOP_CODES))
def test_top_bias_codes_leave_the_trim(benches, name):
    states, result = sequence(run(benches["gamrel_logic_seq_tb"], f"+bias={TOP_CODES[name]}"))
    assert states == [0, 1, 2, 3, 4, 5, 6, 7, 8]
    assert result["oscillator"] == 0 and result["lock"] == 1


def patched_bench(tmp_path, fault):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl", ignore=shutil.ignore_patterns("sim"))
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    sources = [CASES / "gamrel_logic_seq_tb.sv", PLANT] + sorted((copy / "rtl").glob("gamrel_*.sv"))
    return cosim.compile_vvp(sources, tmp_path, fault, top="gamrel_logic_seq_tb")


@pytest.mark.parametrize("name", sorted(TOP_CODES))
def test_trim_time_out_raises_oscillator_failure(tmp_path, name):
    # the planted narrow compare never ends the trim; its time-out does, after 16 steps
    states, result = sequence(run(patched_bench(tmp_path, "trim_compare_narrow"), f"+bias={TOP_CODES[name]}", "+us=20"))
    assert states == [0, 1, 2, 9]
    assert result["oscillator"] == 1 and result["lock_seen"] == 0


def test_centre_time_out_is_reported(benches):
    # sampler windows that never arrive hold the centring; its time-out moves on to calibration
    states, result = sequence(run(benches["gamrel_logic_seq_tb"], "+freeze_windows=1"))
    assert states == [0, 1, 2, 3, 4, 5, 6, 7, 8]
    assert result["centre_timeout"] == 1 and result["trim_end"] == 0 and result["lock"] == 1
    assert result["trim"] == 16


# ------------------------------------------------------------------------------
# Sampler latency into the LMS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", [round(TRUTH * 1.3), round(TRUTH * 0.7)])
def test_divider_domain_pairs_decision_with_its_residue(benches, start):
    # fraction 0.537: the residues of neighbouring edges fall on opposite
    # sides of 1/2, so a decision paired with the wrong edge drives g away
    trace = gains(run(benches["gamrel_logic_div_tb"], f"+gain={start}"), 3000)
    assert abs(sum(trace[-500:]) / 500 - TRUTH) < 0.02 * TRUTH


def test_stale_decision_runs_away(benches):
    trace = gains(run(benches["gamrel_logic_div_tb"], "+gain=3541", "+lag=1"), 3000)
    assert trace[-1] == 4095


# ------------------------------------------------------------------------------
# Garbled logs
# ------------------------------------------------------------------------------

GOOD_REGS = "check reset_ctrl 1 1 ok\ncheck nint_low 16 16 ok\nresult failures 0\n"
GOOD_SEQ  = "state 0 time_ns 0 bank 16 lock 0\nresult status 17953 state 8 bank 17 pump 2 trim 0 lock 1\n"


@pytest.mark.parametrize("log", [
    "",
    "cycle 0 gain 3541 ratio 256 stuck 0\ncycle 2 gain 3540 ratio 256 stuck 0\n",
    "cycle 0 gain 3541 ratio 256 stuck 0\ncycle 1 gain x ratio 256 stuck 0\n",
    "cycle 0 gain 3541 ratio 256 stuck 0\n",
])
def test_garbled_gain_trace_fails(log):
    with pytest.raises(BenchError):
        gains(log, 2)


def test_good_logs_parse():
    assert register_checks(GOOD_REGS) == [("reset_ctrl", True), ("nint_low", True)]
    states, result = sequence(GOOD_SEQ)
    assert states == [0] and result["bank"] == 17 and result["trim_end"] == 1 and result["calibration"] == 0
    assert gains("cycle 0 gain 3541 ratio 256 stuck 0\ncycle 1 gain 3540 ratio 255 stuck 0\n", 2) == [3541, 3540]


@pytest.mark.parametrize("log", [
    "",
    GOOD_REGS.replace("result failures 0\n", ""),
    GOOD_REGS.replace("result failures 0", "result timeout"),
    GOOD_REGS.replace(" 1 1 ok", " 1 x ok"),
    GOOD_REGS.replace("nint_low 16 16 ok", "nint_low 16 17 fail"),
])
def test_garbled_register_log_fails(log):
    with pytest.raises(BenchError):
        register_checks(log)


@pytest.mark.parametrize("log", [
    "search time_ns 33055 cycles 16 held 1 code x\n",
    "search time_ns 33055 cycles 16 held 2 code 2\n",
    "search 33055 16 1 2\n",
])
def test_garbled_search_line_fails(log):
    with pytest.raises(BenchError):
        searches(log)


def test_state_times_need_their_lines():
    assert state_times(GOOD_SEQ) == [(0, 0)]
    with pytest.raises(BenchError):
        state_times("")
    with pytest.raises(BenchError):
        state_times("state 4 time_ns later bank 17 lock 0\n")


@pytest.mark.parametrize("log", [
    "",
    GOOD_SEQ.splitlines()[0],
    GOOD_SEQ.replace("pump 2", "pump x"),
    GOOD_SEQ.replace("lock 0\n", "lock ?\n"),
    GOOD_SEQ.splitlines()[1],
])
def test_garbled_sequence_log_fails(log):
    with pytest.raises(BenchError):
        sequence(log)
