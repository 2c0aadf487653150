# ==============================================================================
# logic_cases.py              gamrel_logic closed around the plant (cocotb)
# ==============================================================================
import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from gamrel_model.plant import Faults, Plant

LATENCY = 2
STATE_FAILED, STATE_CALIBRATE = 9, 8


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Loop:
    def __init__(self, dut, plant, ref_period_ps=10000):
        self.dut = dut
        self.plant = plant
        self.ref_period_ps = ref_period_ps
        self.lock_seen = False
        self.errors = []
        self.edges = []

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.early.value = 0
        dut.div_clk.value = 0
        self.plant.ref_t0 = 0.0
        cocotb.start_soon(Clock(dut.ref_clk, self.ref_period_ps, unit="ps").start())
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.divider())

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

    def controls(self):
        dut = self.dut
        self.plant.set_controls(bank=int(dut.bank.value), preset=int(dut.preset.value),
                                preset_level=int(dut.preset_level.value), pump_on=int(dut.pump_on.value),
                                pump_code=int(dut.pump_code.value), trim=int(dut.trim.value))

    async def divider(self):
        dut = self.dut
        plant = self.plant
        decisions = []
        while not int(dut.bias_en.value):
            await RisingEdge(dut.ref_clk)
        plant.start(get_sim_time("ps") * 1e-12)
        code = 0
        while True:
            self.controls()
            modulus = 16 + int(dut.p.value)
            result = plant.advance(modulus, code)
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
            decisions.append(early)
            self.errors.append(plant.error_s)
            self.edges.append((edge_s, modulus))
            del self.errors[:-400]
            del self.edges[:-400]
            await Timer(200, unit="ps")
            if len(decisions) >= LATENCY:
                dut.early.value = decisions[-LATENCY + 1] if LATENCY > 1 else early
            del decisions[:-LATENCY]
            half_ps = round(0.45 * modulus / plant.frequency() * 1e12)
            await Timer(max(half_ps - 200, 1), unit="ps")
            dut.div_clk.value = 0
            await Timer(10, unit="ps")
            code = int(dut.dtc_code.value)

    async def run(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)
            if int(self.dut.lock.value):
                self.lock_seen = True

    async def status(self):
        value = await self.read(12)
        return dict(lock=value & 1, band=(value >> 1) & 1, oscillator=(value >> 2) & 1,
                    calibration=(value >> 3) & 1, lock_failure=(value >> 4) & 1,
                    trim_end=(value >> 5) & 1, state=(value >> 6) & 15, bank=(value >> 10) & 31)

    async def until(self, test, limit_us, step_cycles=100):
        for _ in range(int(limit_us * 1e6 / self.ref_period_ps * 1e-6 * 1e6 / step_cycles) + 1):
            await self.run(step_cycles)
            status = await self.status()
            if test(status):
                return status
        return status

    async def channel(self, fractional, nint, frac):
        await self.write(0, int(fractional))
        await self.write(1, nint)
        await self.write(2, frac & 0xFFFF)
        await self.write(3, frac >> 16)
        await self.write(0, int(fractional) | 0x8000)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def check_lock_on(loop, target_hz, status):
    assert status["lock"] == 1, f"no lock: {status}"
    edges = loop.edges[-201:]
    period = (edges[-1][0] - edges[0][0]) / 200
    assert abs(period * 1e12 / loop.ref_period_ps - 1) < 1e-5, f"divider period {period * 1e12:.3f} ps"
    cycles = sum(modulus for _, modulus in edges[1:])
    expected = 200 * target_hz * loop.ref_period_ps * 1e-12
    assert abs(cycles - expected) <= 1, f"{cycles} oscillator cycles in 200 edges, not {expected:.2f}"
    wander = max(loop.errors[-200:]) - min(loop.errors[-200:])
    assert wander < 60e-12, f"phase error moves {wander * 1e12:.1f} ps over 200 edges"


@cocotb.test()
async def integer_channel(dut):
    loop = Loop(dut, Plant())
    await loop.start()
    await loop.channel(False, 29, 0)
    status = await loop.until(lambda s: s["state"] == 7 or s["state"] == STATE_FAILED, 80)
    await loop.run(300)
    status = await loop.status()
    check_lock_on(loop, 2.9e9, status)


@cocotb.test()
async def fractional_channel(dut):
    frac = round(0.537 * (1 << 24))
    loop = Loop(dut, Plant())
    await loop.start()
    await loop.write(9, 2)
    await loop.channel(True, 29, frac)
    status = await loop.until(lambda s: s["state"] == STATE_CALIBRATE or s["state"] == STATE_FAILED, 80)
    await loop.run(1000)
    status = await loop.status()
    gain = await loop.read(7)
    ratio = await loop.read(8)
    dut._log.info(f"status {status} gain {gain} ratio {ratio} error {loop.errors[-1] * 1e12:.1f} ps")
    check_lock_on(loop, (29 + frac / (1 << 24)) * 100e6, status)


@cocotb.test()
async def core_never_starts(dut):
    loop = Loop(dut, Plant(faults=Faults(core_dead=True)))
    await loop.start()
    status = await loop.until(lambda s: s["state"] == STATE_FAILED, 40)
    assert status["oscillator"] == 1 and status["state"] == STATE_FAILED, f"{status}"
    assert not loop.lock_seen


async def band_case(dut, ref_period_ps, nint):
    plant = Plant()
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
    loop = Loop(dut, Plant(faults=Faults(pump_dead=True)))
    await loop.start()
    await loop.channel(False, 29, 0)
    await loop.until(lambda s: s["state"] == STATE_FAILED, 120)
    assert not loop.lock_seen, "lock declared with a dead pump"
