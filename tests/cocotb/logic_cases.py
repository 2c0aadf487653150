# ==============================================================================
# logic_cases.py              gamrel_logic closed around the plant (cocotb)
# ==============================================================================
import dataclasses
import json
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from gamrel_model.channel import verify_levels
from gamrel_model.params import VDD
from gamrel_model.plant import Faults, Plant, plant_dtc_table, stretched_taps
from gamrel_model.registers import RESET
from gamrel_model.store import load_params

STATE_TRIM, STATE_SEARCH, STATE_CENTRE, STATE_CALIBRATE, STATE_FAILED = 2, 3, 7, 8, 9
ONE = 1 << 24
REFD_LAG_PS = 600      # ref_d behind the reference, which clocks the code register


def preset_levels(path, key):
    """(mid, low, high) preset vtune: vdd / 2 and the verify levels of the model bench's preset run.

    The model bench does not run the mid preset, so it stays at vdd / 2. A
    record without verify_vtune_v raises.
    """
    low, high = verify_levels(json.loads(Path(path).read_text()), key)
    return VDD / 2, low, high


# The built converter, the blocks and the preset levels of the model bench at tt, middle channel
RECORD = Path(__file__).resolve().parents[1] / "cases" / "plant_params_tt.json"
BUILT  = load_params(RECORD, "2.97")
LEVELS = preset_levels(RECORD, "2.97")


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Loop:
    def __init__(self, dut, plant, ref_period_ps=10000):
        self.dut = dut
        self.plant = plant
        self.ref_period_ps = ref_period_ps
        self.lock_seen = False
        self.lock_held = False
        self.lock_lost = 0
        self.errors = []
        self.edges = []
        self.edge_count = 0

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.early.value = 0
        dut.div_clk.value = 0
        dut.refd_clk.value = 0
        # cases share one simulation, so the reference starts at the present time
        self.plant.ref_t0 = get_sim_time("ps") * 1e-12
        cocotb.start_soon(Clock(dut.ref_clk, self.ref_period_ps, unit="ps").start())
        cocotb.start_soon(self.reference_delayed())
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.divider())
        cocotb.start_soon(self.watch_lock())
        # the register port leaves reset two cycles later, through its synchroniser
        for _ in range(3):
            await RisingEdge(dut.ref_clk)

    async def write(self, addr, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = addr
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = addr
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        return int(dut.rdata.value)

    async def reference_delayed(self):
        """ref_d, the reference REFD_LAG_PS later; its falling edge loads the code register."""
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await Timer(REFD_LAG_PS, unit="ps")
            dut.refd_clk.value = 1
            await FallingEdge(dut.ref_clk)
            await Timer(REFD_LAG_PS, unit="ps")
            dut.refd_clk.value = 0

    def next_refd_fall(self, now_ps):
        """Time (s) of the first falling edge of ref_d after now_ps."""
        start_ps = self.plant.ref_t0 * 1e12 + self.ref_period_ps / 2 + REFD_LAG_PS
        index = max(int((now_ps - start_ps) // self.ref_period_ps) + 1, 0)
        return (start_ps + index * self.ref_period_ps) * 1e-12

    def controls(self):
        dut = self.dut
        self.plant.set_controls(bank=int(dut.bank.value), preset=int(dut.preset.value),
                                preset_level=int(dut.preset_level.value), pump_on=int(dut.pump_on.value),
                                pump_code=int(dut.pump_code.value), trim=int(dut.trim.value))

    async def divider(self):
        dut = self.dut
        plant = self.plant
        while not int(dut.bias_en.value):
            await RisingEdge(dut.ref_clk)
        plant.start(get_sim_time("ps") * 1e-12)
        code = 0
        code_from = None
        while True:
            self.controls()
            modulus = 16 + int(dut.p.value)
            result = plant.advance(modulus, code, code_from)
            if result is None:
                while True:
                    await RisingEdge(dut.ref_clk)
            edge_s, early = result
            now = get_sim_time("ps")
            edge_ps = round(edge_s * 1e12)
            if edge_ps <= now:
                raise RuntimeError(f"divider edge at {edge_ps} ps is not after {now} ps")
            await Timer(edge_ps - now, unit="ps")
            dut.div_clk.value = 1
            self.errors.append(plant.error_s)
            self.edges.append((edge_s, modulus))
            self.edge_count += 1
            del self.errors[:-400]
            del self.edges[:-400]
            # the sampler's own flop, read by the logic on the next edge
            await Timer(200, unit="ps")
            dut.early.value = early
            half_ps = round(0.45 * modulus / plant.frequency() * 1e12)
            await Timer(max(half_ps - 200, 1), unit="ps")
            dut.div_clk.value = 0
            # The word of this edge reaches the converter on the next falling
            # edge of ref_d, after the divider's own falling edge in lock.
            await Timer(10, unit="ps")
            code = int(dut.divider_domain.accumulator.code_next.value)
            code_from = self.next_refd_fall(get_sim_time("ps"))

    async def watch_lock(self):
        # every reference edge, so that a change during a register read is counted too
        while True:
            await RisingEdge(self.dut.ref_clk)
            if int(self.dut.lock.value):
                self.lock_seen = True
                self.lock_held = True
            elif self.lock_held:
                self.lock_held = False
                self.lock_lost += 1

    async def run(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)

    async def status(self):
        value = await self.read(12)
        return dict(lock=value & 1, band=(value >> 1) & 1, oscillator=(value >> 2) & 1,
                    calibration=(value >> 3) & 1, lock_failure=(value >> 4) & 1,
                    trim_end=(value >> 5) & 1, state=(value >> 6) & 15, bank=(value >> 10) & 31,
                    centre_timeout=(value >> 15) & 1)

    async def until(self, test, limit_us, step_cycles=100):
        for _ in range(int(limit_us * 1e6 / self.ref_period_ps * 1e-6 * 1e6 / step_cycles) + 1):
            await self.run(step_cycles)
            status = await self.status()
            if test(status):
                return status
        return status

    async def channel(self, fractional, nint, frac, hold=False):
        control = int(fractional) | int(hold) << 1
        await self.write(0, control)
        await self.write(1, nint)
        await self.write(2, frac & 0xFFFF)
        await self.write(3, frac >> 16)
        await self.write(0, control | 0x8000)

    async def lms(self):
        return await self.read(7), await self.read(8)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def check_lock_on(loop, target_hz, status, wander_limit=60e-12):
    assert status["lock"] == 1, f"no lock: {status}"
    edges = loop.edges[-201:]
    # Fractional edges move by up to one oscillator period against the
    # reference, which the converter takes out on the reference side.
    span = edges[-1][0] - edges[0][0] - 200 * loop.ref_period_ps * 1e-12
    fractional = abs(target_hz * loop.ref_period_ps * 1e-12 - round(target_hz * loop.ref_period_ps * 1e-12)) > 1e-9
    allowed = 20e-12 + (1 / target_hz if fractional else 0.0)
    assert abs(span) < allowed, f"200 divider periods {span * 1e12:+.1f} ps off the reference"
    cycles = sum(modulus for _, modulus in edges[1:])
    expected = 200 * target_hz * loop.ref_period_ps * 1e-12
    assert abs(cycles - expected) <= 1, f"{cycles} oscillator cycles in 200 edges, not {expected:.2f}"
    wander = max(loop.errors[-200:]) - min(loop.errors[-200:])
    assert wander < wander_limit, f"phase error moves {wander * 1e12:.1f} ps over 200 edges"


def converter_truth(plant, target_hz):
    """Gain and tap ratio that the plant's converter needs, in register units, from its mean steps."""
    fine = (plant.dtc.reshape(16, 32)[:, 31] - plant.dtc.reshape(16, 32)[:, 0]).mean() / 31
    tap = (plant.dtc[480] - plant.dtc[0]) / 15
    return 8 / (target_hz * fine), 8 * tap / fine


def effective_gain(gain, ratio, ratio_truth):
    # A short p puts more taps into each word, so g and p trade along
    # g / p at constant delay; the delay scale is g x p_true / p.
    return gain * ratio_truth / ratio


def built_plant(table=None, **options):
    """Plant on the model bench's blocks and preset levels at tt, with the built converter unless given another."""
    params = dataclasses.replace(BUILT, dtc_table_s=BUILT.dtc_table() if table is None else table)
    return Plant(params=params, preset_levels=LEVELS, **options)


def fine_plant(fine_step_s, **options):
    return built_plant(plant_dtc_table(fine_step_s=fine_step_s), **options)


async def calibrating(loop, frac, step, gain=None, hold=False):
    """Fractional channel on N 29 up to the calibrate state, with LMS step and start gain."""
    await loop.start()
    await loop.write(9, step)
    if gain is not None:
        await loop.write(7, gain)
    await loop.channel(True, 29, frac, hold)
    return await loop.until(lambda s: s["state"] == STATE_CALIBRATE or s["state"] == STATE_FAILED, 80)


async def settle(loop, limit_cycles, step_cycles=250):
    """Run until the gain and ratio hold over one step; returns the cycles run."""
    values = await loop.lms()
    for cycles in range(step_cycles, limit_cycles + 1, step_cycles):
        await loop.run(step_cycles)
        latest = await loop.lms()
        if latest == values:
            return cycles
        values = latest
    return None


async def integer_lock(loop, nint=29):
    await loop.start()
    await loop.channel(False, nint, 0)
    return await loop.until(lambda s: s["state"] >= STATE_CENTRE, 80)


@cocotb.test()
async def integer_channel(dut):
    loop = Loop(dut, built_plant())
    await loop.start()
    await loop.channel(False, 29, 0)
    status = await loop.until(lambda s: s["state"] == 7 or s["state"] == STATE_FAILED, 80)
    await loop.run(300)
    status = await loop.status()
    check_lock_on(loop, 2.9e9, status)


@cocotb.test()
async def fractional_channel(dut):
    frac = round(0.537 * ONE)
    target = (29 + frac / ONE) * 100e6
    loop = Loop(dut, built_plant())
    await calibrating(loop, frac, step=2)
    cycles = await settle(loop, 4000)
    await loop.run(200)
    status = await loop.status()
    gain, ratio = await loop.lms()
    gain_truth, ratio_truth = converter_truth(loop.plant, target)
    effective = effective_gain(gain, ratio, ratio_truth)
    dut._log.info(f"status {status} gain {gain} ratio {ratio} effective {effective:.0f} against "
                  f"{gain_truth:.0f}, held after {cycles} cycles")
    assert cycles is not None, "the LMS still moves after 4000 cycles"
    check_lock_on(loop, target, status)
    assert abs(effective / gain_truth - 1) < 0.03, f"delay scale {effective:.0f} against {gain_truth:.0f}"
    wander = max(loop.errors[-200:]) - min(loop.errors[-200:])
    assert wander < 25e-12, f"phase error moves {wander * 1e12:.1f} ps over 200 edges"
    assert status["calibration"] == 0, f"{status}"


async def lms_from(dut, share, step=4):
    # the drawn converter's gain, about 1451 at tt; no share starts from the reset gain
    frac = round(0.537 * ONE)
    target = (29 + frac / ONE) * 100e6
    plant = built_plant()
    gain_truth, ratio_truth = converter_truth(plant, target)
    loop = Loop(dut, plant)
    start = RESET["gain"] if share is None else round(gain_truth * share)
    await calibrating(loop, frac, step=step, gain=None if share is None else start)
    cycles = await settle(loop, 4000)
    await loop.run(200)
    gain, ratio = await loop.lms()
    effective = effective_gain(gain, ratio, ratio_truth)
    status = await loop.status()
    dut._log.info(f"start {start} gain {gain} ratio {ratio} effective {effective:.0f} against "
                  f"{gain_truth:.0f}, held after {cycles} cycles")
    assert cycles is not None, "the LMS still moves after 4000 cycles"
    check_lock_on(loop, target, status)
    assert abs(effective / gain_truth - 1) < 0.03, f"delay scale {effective:.0f} against {gain_truth:.0f}"
    assert status["calibration"] == 0, f"{status}"


@cocotb.test()
async def lms_from_reset(dut):
    await lms_from(dut, None, RESET["lms_step"])


@cocotb.test()
async def lms_gain_high(dut):
    await lms_from(dut, 1.3, RESET["lms_step"])


@cocotb.test()
async def lms_gain_low(dut):
    await lms_from(dut, 0.7, RESET["lms_step"])


@cocotb.test()
async def hold_bit(dut):
    # The start gain is a third high, so a running LMS would move it at once.
    frac = round(0.537 * ONE)
    target = (29 + frac / ONE) * 100e6
    plant = built_plant()
    start = round(converter_truth(plant, target)[0] * 4 / 3)
    loop = Loop(dut, plant)
    status = await calibrating(loop, frac, step=4, gain=start, hold=True)
    assert status["state"] == STATE_CALIBRATE, f"{status}"
    await loop.run(800)
    held = await loop.lms()
    status = await loop.status()
    # a third too much gain leaves about 110 ps of sawtooth
    check_lock_on(loop, target, status, wander_limit=150e-12)
    assert held == (start, RESET["ratio"]), f"gain and ratio moved under hold: {held}"

    # releasing hold, without a commit, starts the LMS
    await loop.write(0, 1)
    await loop.run(500)
    gain, _ = await loop.lms()
    assert gain < start - 100, f"gain {gain} after hold was released"


@cocotb.test()
async def sampler_offset(dut):
    # 30 ps of sampler offset against a residual error of a few ps
    loop = Loop(dut, built_plant(sampler_offset_s=30e-12))
    await integer_lock(loop)
    status = await loop.until(lambda s: s["state"] == STATE_CALIBRATE or s["state"] == STATE_FAILED, 20)
    await loop.run(300)
    status = await loop.status()
    trim = await loop.read(10)
    # The sampler is centred on the offset plus the loop's static phase error,
    # which the pump's current mismatch over the reset overlap sets.
    static = sum(loop.errors[-200:]) / 200
    expected = 16 + (30e-12 + static) / 4e-12
    dut._log.info(f"status {status} trim {trim} against {expected:.1f} (static error {static * 1e12:+.1f} ps)")
    check_lock_on(loop, 2.9e9, status)
    assert status["state"] == STATE_CALIBRATE and status["trim_end"] == 0, f"{status}"
    assert abs(trim - expected) <= 1.5, f"trim {trim} for 30 ps at 4 ps a code against {expected:.1f}"
    assert loop.lock_lost == 0, "lock dropped while the sampler was centred"


@cocotb.test()
async def drifting_loop(dut):
    # After lock a leak larger than any pump code pulls vtune to 0.15 V below
    # its lock level; the loop then runs about 8 MHz low and slips a cycle
    # every few microseconds while each 256-cycle count still reads 255 or 256.
    loop = Loop(dut, built_plant())
    status = await integer_lock(loop)
    assert status["lock"] == 1, f"{status}"
    plant = loop.plant
    plant.faults.leak_floor_v = plant.vtune() - 0.15
    plant.faults.leak_start_s = get_sim_time("ps") * 1e-12
    plant.faults.leak_a = 3e-3
    counts = set()
    for _ in range(40):
        await loop.run(50)
        counts.add(await loop.read(13))
        if not int(dut.lock.value):
            break
    edges = loop.edges[-200:]
    low_hz = 2.9e9 - 29 * 199 / (edges[-1][0] - edges[0][0])
    dut._log.info(f"lock {int(dut.lock.value)} after {(get_sim_time('ps') * 1e-12 - plant.faults.leak_start_s) * 1e6:.1f} "
                  f"us, {low_hz / 1e6:.1f} MHz low, counts {sorted(counts)}")
    assert loop.lock_lost == 1, "lock held on a slipping loop"
    assert low_hz > 4e6, f"the loop ran only {low_hz / 1e6:.1f} MHz low"

    # the loop keeps slipping, so lock must not come back
    await loop.run(3000)
    status = await loop.status()
    dut._log.info(f"status {status}")
    assert not loop.lock_held and loop.lock_lost == 1, "lock declared again on a slipping loop"


@cocotb.test()
async def calibration_failure(dut):
    # A 0.5 ps fine step needs a gain of about 5400, beyond the 12-bit field.
    frac = round(0.537 * ONE)
    loop = Loop(dut, fine_plant(0.5e-12))
    status = await calibrating(loop, frac, step=15)
    assert status["state"] == STATE_CALIBRATE, f"{status}"
    status = await loop.until(lambda s: s["calibration"] == 1, 80)
    gain, ratio = await loop.lms()
    stuck = int(dut.divider_domain.calibration.stuck_count.value)
    dut._log.info(f"status {status} gain {gain} ratio {ratio} stuck count {stuck}")
    assert status["calibration"] == 1 and status["lock"] == 1, f"{status}"
    assert gain == 4095, f"gain {gain} not at its limit"


@cocotb.test()
async def channel_commit(dut):
    loop = Loop(dut, built_plant())
    status = await integer_lock(loop)
    assert status["lock"] == 1, f"{status}"

    # a new Nint waits in its shadow register
    await loop.write(0, 0)
    await loop.write(1, 30)
    await loop.run(300)
    status = await loop.status()
    check_lock_on(loop, 2.9e9, status)
    assert int(dut.p.value) == 13 and loop.lock_lost == 0, "the channel moved before its commit"

    # the commit restarts the search with preset on and pump off
    await loop.write(0, 0x8000)
    await loop.run(3)
    status = await loop.status()
    assert status["lock"] == 0 and status["state"] == STATE_SEARCH, f"{status}"
    assert int(dut.preset.value) == 1 and int(dut.pump_on.value) == 0
    status = await loop.until(lambda s: s["state"] >= STATE_CENTRE, 80)
    await loop.run(300)
    status = await loop.status()
    check_lock_on(loop, 3.0e9, status)


@cocotb.test()
async def core_never_starts(dut):
    loop = Loop(dut, built_plant(faults=Faults(core_dead=True)))
    await loop.start()
    status = await loop.until(lambda s: s["state"] == STATE_FAILED, 40)
    assert status["oscillator"] == 1 and status["state"] == STATE_FAILED, f"{status}"
    assert not loop.lock_seen


async def band_case(dut, ref_period_ps, nint):
    plant = built_plant()
    plant.params.ref_hz = 1e12 / ref_period_ps
    plant.ref_period = ref_period_ps * 1e-12
    loop = Loop(dut, plant, ref_period_ps)
    await loop.start()
    await loop.channel(False, nint, 0)
    status = await loop.until(lambda s: s["state"] == STATE_FAILED or s["lock"], 80)
    assert status["band"] == 1 and status["state"] == STATE_FAILED, f"{status}"
    assert not loop.lock_seen


@cocotb.test()
async def reference_just_outside(dut):
    # 2.712 GHz, 10 MHz below code 31 at 0.3 V
    await band_case(dut, 10694, 29)


@cocotb.test()
async def reference_far_outside(dut):
    # 3.875 GHz
    await band_case(dut, 8000, 31)


@cocotb.test()
async def dead_pump(dut):
    loop = Loop(dut, built_plant(faults=Faults(pump_dead=True)))
    await loop.start()
    await loop.channel(False, 29, 0)
    await loop.until(lambda s: s["state"] == STATE_FAILED, 120)
    assert not loop.lock_seen, "lock declared with a dead pump"


# ------------------------------------------------------------------------------
# Bias registers at their top codes
# ------------------------------------------------------------------------------

async def top_code_case(dut, vg, vb):
    loop = Loop(dut, built_plant())
    await loop.start()
    await loop.write(4, RESET["vb_kick"] << 12 | RESET["vg_kick"] << 8 | vb << 4 | vg)
    status = await loop.until(lambda s: s["state"] >= STATE_SEARCH, 10, step_cycles=20)
    codes = int(dut.vg.value), int(dut.vb.value)
    dut._log.info(f"status {status} codes {codes}")
    assert status["state"] == STATE_SEARCH and status["oscillator"] == 0, f"{status}"
    assert codes == (vg, vb), f"codes {codes} in the search"


@cocotb.test()
async def vg_top_code(dut):
    await top_code_case(dut, 15, RESET["vb"])


@cocotb.test()
async def body_top_code(dut):
    await top_code_case(dut, RESET["vg"], 7)


# ------------------------------------------------------------------------------
# Long calibration with sampler noise
# ------------------------------------------------------------------------------

async def long_calibration(dut, plant, frac=None, edges=8000, trace=None):
    """Calibrate from reset on the reset channel or on N 29 + frac for edges divider edges.

    trace, a list, collects the gain and ratio read every 500 reference cycles.
    """
    loop = Loop(dut, plant)
    await loop.start()
    if frac is not None:
        await loop.channel(True, 29, frac)
    status = await loop.until(lambda s: s["state"] in (STATE_CALIBRATE, STATE_FAILED), 80)
    assert status["state"] == STATE_CALIBRATE, f"{status}"
    first = loop.edge_count
    while loop.edge_count - first < edges:
        await loop.run(500)
        status = await loop.status()
        if trace is not None:
            trace.append(await loop.lms())
        if status["calibration"] or status["state"] != STATE_CALIBRATE:
            break
    gain, ratio = await loop.lms()
    stuck = int(dut.divider_domain.calibration.stuck_count.value)
    dut._log.info(f"status {status} after {loop.edge_count - first} edges: gain {gain} ratio {ratio} "
                  f"stuck count {stuck}")
    assert status["calibration"] == 0, f"calibration failure after {loop.edge_count - first} edges: {status}"
    assert status["state"] == STATE_CALIBRATE and status["lock"] == 1 and loop.lock_lost == 0, f"{status}"
    return gain, ratio


@cocotb.test()
async def near_integer_channel(dut):
    # 1.2 MHz above 2.9 GHz each wrap's step falls inside the loop bandwidth:
    # the trim keeps tracking in calibration and the gain reaches the converter's
    frac = round(0.012 * ONE)
    target = (29 + frac / ONE) * 100e6
    plant = built_plant()
    gain_truth, ratio_truth = converter_truth(plant, target)
    loop = Loop(dut, plant)
    await calibrating(loop, frac, step=RESET["lms_step"])
    trims = set()
    for _ in range(16):
        await loop.run(250)
        trims.add(int(dut.trim.value))
    gain, ratio = await loop.lms()
    effective = effective_gain(gain, ratio, ratio_truth)
    status = await loop.status()
    dut._log.info(f"status {status} gain {gain} ratio {ratio} effective {effective:.0f} against "
                  f"{gain_truth:.0f}, trims {sorted(trims)}")
    check_lock_on(loop, target, status)
    assert len(trims) > 1, f"the trim held at {sorted(trims)} in calibration"
    assert abs(effective / gain_truth - 1) < 0.015, f"delay scale {effective:.0f} against {gain_truth:.0f}"
    assert status["calibration"] == 0, f"{status}"


@cocotb.test()
async def fraction_half_from_reset(dut):
    # The reset channel's residue repeats every two edges, so the ratio stays on hold.
    gain, ratio = await long_calibration(dut, built_plant(sampler_noise_s=1e-12, seed=11))
    assert ratio == RESET["ratio"], f"ratio {ratio} moved on hold"


@cocotb.test()
async def tap_34_steps(dut):
    # a tap of 34 fine steps wants a ratio of 272, above the limit of 256
    plant = built_plant(stretched_taps(BUILT.dtc_table(), 34.0), sampler_noise_s=1e-12, seed=13)
    await long_calibration(dut, plant, round(0.3712 * ONE))


@cocotb.test()
async def tap_31_steps(dut):
    # The widest tap in use, 31.0 fine steps (ratio 248), with the fine field
    # one step from full: the ratio trained from its reset value must stay off
    # both clamps.
    plant = built_plant(stretched_taps(BUILT.dtc_table(), 31.0), sampler_noise_s=1e-12, seed=17)
    trace = []
    gain, ratio = await long_calibration(dut, plant, round(0.3712 * ONE), trace=trace)
    ratios = [item[1] for item in trace]
    dut._log.info(f"ratio from {RESET['ratio']}: {ratios}")
    assert abs(ratio - 248) <= 4, f"ratio {ratio} for a tap of 31.0 fine steps"
    assert 192 < min(ratios) and max(ratios) < 256, f"ratio on a clamp: {ratios}"
