"""cocotb side of the logic bench: clocks and the plant in time, the register port, and the record."""

import bisect

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from coiquad import control

import plant as plant_model

PERIOD_S = 1.0 / control.REFERENCE_HZ
HALF_S = PERIOD_S / 2

CTRL, FREQ, STATUS, OVERRIDE, BAND = range(5)
ENABLE, CAL_START, DITHER = 1, 2, 4


def value(signal):
    """An output as an integer, None while it holds X or Z."""
    reading = signal.value
    if not reading.is_resolvable:
        return None
    return int(reading)


def status_fields(word):
    return {"lock": word & 1, "busy": word >> 1 & 1, "cal_fail": word >> 2 & 1, "bad_word": word >> 3 & 1,
            "band_index": word >> 4 & 7, "icp_code": word >> 7 & 63, "state": word >> 13 & 15}


class Cycle:
    """Outputs of the logic and the plant's state just after one rising edge of ref_clk."""

    __slots__ = ("index", "time", "band_code", "icp_code", "cp_en", "force_lo", "force_hi", "lock", "vctrl",
                 "unknown")

    def __init__(self, index, time, outputs, lock, vctrl):
        self.index, self.time = index, time
        self.band_code, self.icp_code, self.cp_en, self.force_lo, self.force_hi = outputs
        self.lock, self.vctrl = lock, vctrl
        self.unknown = None in outputs or lock is None


class Bench:
    """The logic in its loop. One Bench drives one simulation from its first reset; a case may swap the
    plant's parameters with `new_plant` while the logic is held in reset."""

    def __init__(self, dut, parameters, drift):
        self.dut = dut
        self.plant = plant_model.Plant(parameters, drift)
        self.cycles = []
        self.fb_seen = 0
        self.ratios = []
        self.running = False
        self.error = None
        self.hazards = []
        self.task = None
        self.sim_ps = 0
        self.outputs = (dut.band_code, dut.icp_code, dut.cp_en, dut.force_lo, dut.force_hi)

    def new_plant(self, parameters, drift):
        """Another ring, filter and pump in place of the present ones, with the loop's state kept."""
        fresh = plant_model.Plant(parameters, drift)
        fresh.take_state(self.plant)
        self.plant = fresh

    # driving

    def _outputs(self):
        readings = [value(signal) for signal in self.outputs]
        return tuple(0 if reading is None else reading for reading in readings)

    def _ratio(self):
        reading = value(self.dut.ratio)
        return reading if reading else self.plant.last_ratio

    async def _until(self, t):
        target = max(int(round(t * 1e12)), self.sim_ps + 1)
        await Timer(target - self.sim_ps, unit="ps")
        self.sim_ps = target

    async def drive(self):
        """ref_clk every PERIOD_S, fb_clk from the plant, and the plant's inputs after each edge."""
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        half = 1
        try:
            self.plant.start_divider(self._ratio())
            while self.running:
                ref_time = half * HALF_S
                limit = ref_time
                fall = self.plant.fb_fall
                if fall is not None and fall < limit:
                    limit = fall
                t, fb = self.plant.advance(limit)
                await self._until(t)
                if fb:
                    if self.plant.fb_fall is not None:
                        # still high from the last edge after a sudden speed-up: fall first
                        dut.fb_clk.value = 0
                        self.plant.fb_fall = None
                        await self._until(t)
                    if self.plant.fb_rise():
                        dut.fb_clk.value = 1
                        await ReadOnly()
                        self.plant.push_ratio(self._ratio())
                        self.fb_seen += 1
                    continue
                if fall is not None and t >= fall and fall < ref_time:
                    dut.fb_clk.value = 0
                    self.plant.fb_fall = None
                    continue
                rising = half % 2 == 1
                dut.ref_clk.value = 1 if rising else 0
                if rising:
                    self.plant.ref_rise()
                await ReadOnly()
                outputs = self._outputs()
                try:
                    self.plant.set_inputs(*outputs)
                except plant_model.PlantError as error:
                    self.hazards.append(f"{t * 1e6:.3f} us: {error}")
                    self.plant.set_inputs(outputs[0], outputs[1], outputs[2], outputs[3], 0)
                if rising:
                    readings = [value(signal) for signal in self.outputs]
                    self.cycles.append(Cycle(len(self.cycles), t, readings, value(dut.lock), self.plant.vctrl()))
                half += 1
        except Exception as error:  # noqa: BLE001
            self.error = f"driver stopped: {error!r}"
            raise

    def start(self):
        self.running = True
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = 0
        self.dut.reg_wdata.value = 0
        self.task = cocotb.start_soon(self.drive())
        return self.task

    # time

    @property
    def cycle(self):
        return len(self.cycles)

    async def wait(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, condition, most):
        """Wait up to `most` reference cycles for condition(bench); the cycles waited, or None."""
        for waited in range(most):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if condition(self):
                return waited + 1
        return None

    # register port

    async def write(self, address, data):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_we.value = 1
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_addr.value = address
        await ReadOnly()
        return value(self.dut.reg_rdata)

    async def status(self):
        word = await self.read(STATUS)
        return None if word is None else status_fields(word)

    async def band_table(self):
        """The logic's band table as (code, count_lo, count_hi), from the BAND readback."""
        table = []
        for index in range(control.MAX_BANDS):
            await self.write(BAND, index)
            word = await self.read(BAND)
            if word is None or not word >> 31 & 1:
                break
            table.append((word & 63, word >> 6 & 0xFFF, word >> 18 & 0xFFF))
        return table

    async def assert_reset(self):
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0

    async def release(self):
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1

    async def reset_hold(self, cycles=4):
        await self.assert_reset()
        await self.wait(cycles)

    async def wait_status(self, field, most, every=32):
        """Poll STATUS every `every` cycles for up to `most` cycles until `field` is set; the cycles waited, or None."""
        waited = 0
        while waited < most:
            await self.wait(every)
            waited += every
            fields = await self.status()
            if fields is not None and fields[field]:
                return waited
        return None

    # readings

    def lock(self):
        return value(self.dut.lock) == 1

    def since(self, start):
        return self.cycles[start:]

    def stop(self):
        self.running = False


def word(target_hz):
    """The nearest FREQ word for a target frequency."""
    return round(target_hz / control.REFERENCE_HZ * control.WORD_ONE)


def frequency(freq_word):
    return freq_word / control.WORD_ONE * control.REFERENCE_HZ


def probes(cycles, settle=control.FORCE_SETTLE_CYCLES, length=control.COUNT_CYCLES):
    """Stretches of calibration with one band code and one forced end held for a whole count, as
    (code, end, first cycle, end cycle)."""
    found = []
    start = None
    for cycle in cycles:
        key = (cycle.band_code, "low" if cycle.force_lo else "high" if cycle.force_hi else None)
        if start is None or key != start[0]:
            if start is not None and start[0][1] is not None and cycle.index - start[1] >= settle + length:
                found.append((start[0][0], start[0][1], start[1], cycle.index))
            start = (key, cycle.index)
    return found


# The logic samples its fb_clk count on the falling edge of ref_clk through two flops and registers it
# once more on the rising edge, so the count it reads on the edge FORCE_SETTLE_CYCLES after a change was
# taken 2.5 cycles before that edge. A change of that pipeline shows as a band table off by one count.
COUNT_LEAD_CYCLES = 2.5


def window_count(ref_times, fb_times, first, settle=control.FORCE_SETTLE_CYCLES, length=control.COUNT_CYCLES):
    """fb edges in the logic's count window of a probe whose code and end were set at cycle `first`."""
    start = ref_times[first] + (settle - COUNT_LEAD_CYCLES) * PERIOD_S
    low = bisect.bisect_left(fb_times, start)
    high = bisect.bisect_left(fb_times, start + length * PERIOD_S)
    return high - low


def count_offsets(ref_times, fb_times, first, count, length=control.COUNT_CYCLES, most=80):
    """Starts, in cycles after the probe's first cycle, of the windows that hold `count` edges."""
    found = []
    for half in range(2 * most):
        start = ref_times[first] + half * HALF_S
        edges = sum(1 for t in fb_times if start <= t < start + length * PERIOD_S)
        if edges == count:
            found.append(half / 2)
    return found


def settled_count(loop, code, end):
    """The count a code would give with vctrl settled at a window end, for codes the logic never probed."""
    tuning, scale = loop.ring.curve(code)
    vref = loop.window.vref_lo_v if end == "low" else loop.window.vref_hi_v
    return control.count(scale * tuning.frequency(vref))
