"""Cases of the logic bench: rx_digital on Icarus, its loops closed around the lane model."""

import json
import math
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

import lane_model

# registers
ID, CONTROL, STATUS = 0x00, 0x01, 0x02
INTEGRAL, MEAN_CODE, TRIMS, VOTE_RUNS, PRBS_ERRORS = 0x04, 0x05, 0x06, 0x07, 0x08
KP, KI, LINE_WAIT = 0x10, 0x11, 0x1B
IDENTITY = 0x464B0001

# control bits, and the sampling flag in STATUS
RUN, PRBS_CLEAR, FORCE, SAMPLE = 1, 4, 8, 16
SAMPLING = 1 << 5

# sequencer states
IDLE, LINE_WAIT_STATE, CALIBRATE, ACQUIRE, LOCKED = 0, 2, 3, 4, 5
NO_CLOCK, CAL_RAIL = 8, 9

CFG_PERIOD_NS = 20.002
LOCK_LIMIT = 4000          # word clocks, the specification's limit
SHORT_LINE_WAIT = 20       # clk_cfg cycles
CHECK_WORDS = 512          # word clocks of PRBS checked after lock
DEFAULT_LINE_WAIT = 300000  # clk_cfg cycles, 6 ms at 50 MHz
WINDOW = 256
INTEG_LIMIT_DEFAULT = 630
RJ_UI = 0.01
RAIL_SAMPLER = "d1"        # driven past its trim's reach in the calibration case
RAIL_OFFSET_MV = 300.0
SAMPLERS = ["d0", "d1", "e0", "e1"]
LOCK_PHASES = [index / 8 for index in range(8)]
LOCK_PPM = [300, -300]
LATENCY = 5                # updates, 2 in the lane and 3 in the logic (loop note)
KP_DEFAULT, KP_QUARTER = 2, 1


def lock_case_name(ppm, phase):
    return f"lock_{'p' if ppm > 0 else 'm'}{abs(ppm)}_phase{round(phase * 8)}"


def signed16(value):
    value &= 0xFFFF
    return value - 0x10000 if value & 0x8000 else value


class Bench:
    """rx_digital with the model stepped once per ck250 cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.library = lane_model.load(os.environ["FUKARI_MODEL_LIBRARY"])
        self.params = os.environ["FUKARI_PARAMS"]
        self.seed = int(os.environ.get("FUKARI_SEED", "1"))
        self.lane = None
        self.forced = None
        self.paused = False
        self.resume = Event()
        self.cycle = 0
        self.state = IDLE
        self.lock = 0
        self.waiters = []
        self.error = None
        self.control = RUN
        self.mark()
        cocotb.start_soon(self.run())

    def record(self, name, passed, note="", **figures):
        """Append one case result to the runner's results file; a model error fails it."""
        if self.error:
            passed, note = False, f"{note}; model error: {self.error}"
        with open(os.environ["FUKARI_RESULTS"], "a") as handle:
            handle.write(json.dumps({"case": name, "passed": bool(passed), "note": note,
                                     "figures": figures}) + "\n")
        cocotb.log.info("%s %s %s %s", name, "pass" if passed else "FAIL", note, figures)

    def mark(self):
        """Forget the events seen so far."""
        self.acquire_cycle = None
        self.lock_cycle = None
        self.lock_falls = 0
        self.lock_seen = False

    def open_lane(self, params=None, **settings):
        if self.lane is not None:
            self.lane.close()
        self.lane = lane_model.Lane(self.library, params or self.params, self.seed, **settings)
        self.seed += 1
        return self.lane

    async def run(self):
        dut = self.dut
        while True:
            if self.paused:
                await self.resume.wait()
                self.resume.clear()
            await RisingEdge(dut.ck250)
            await Timer(300, "ps")
            drive = dut.lane_drive.value.to_unsigned()
            pid_therm, pid_sign = drive & 0xFFFF, (drive >> 16) & 3
            pie_therm, pie_sign = (drive >> 18) & 0xFFFF, (drive >> 34) & 3
            trims = [(drive >> (36 + 8 * index)) & 0xFF for index in range(4)]
            cal_en = (drive >> 68) & 1
            lock = (drive >> 69) & 1
            state = drive >> 70

            if self.forced is not None:
                data, edge = self.forced
            elif self.lane is not None:
                try:
                    data, edge = self.lane.step(pid_therm, pid_sign, pie_therm, pie_sign, trims, cal_en)
                except lane_model.ModelError as error:
                    self.error = str(error)
                    self.lane = None
                    data = edge = 0
            else:
                data = edge = 0
            dut.words.value = data | edge << 8

            if state == ACQUIRE and self.state not in (ACQUIRE, LOCKED) and self.acquire_cycle is None:
                self.acquire_cycle = self.cycle
            if lock and not self.lock:
                self.lock_seen = True
                if self.lock_cycle is None:
                    self.lock_cycle = self.cycle
            if self.lock and not lock:
                self.lock_falls += 1
            self.state, self.lock = state, lock
            self.steering = (pid_therm, pid_sign, pie_therm, pie_sign)
            self.trims = trims
            self.cycle += 1

            for waiter in list(self.waiters):
                predicate, event, deadline, result = waiter
                if predicate(self) or self.cycle >= deadline or self.error:
                    result.append(predicate(self))
                    self.waiters.remove(waiter)
                    event.set()

    async def wait_until(self, predicate, cycles):
        """True once predicate holds, False after cycles ck250 cycles without it."""
        event, result = Event(), []
        self.waiters.append((predicate, event, self.cycle + cycles, result))
        await event.wait()
        return result[0]

    async def cycles(self, count):
        await self.wait_until(lambda bench: False, count)

    async def write(self, address, value):
        dut = self.dut
        if address == CONTROL:
            self.control = value & ~(PRBS_CLEAR | SAMPLE | 2)
        await FallingEdge(dut.clk_cfg)
        dut.cfg_addr.value = address
        dut.cfg_wdata.value = value
        dut.cfg_write.value = 1
        await FallingEdge(dut.clk_cfg)
        dut.cfg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_cfg)
        dut.cfg_addr.value = address
        await RisingEdge(dut.clk_cfg)
        await FallingEdge(dut.clk_cfg)
        return dut.cfg_rdata.value.to_unsigned()

    async def read_lane(self, address):
        """A lane status register, after a fresh sample of the lane's status."""
        await self.write(CONTROL, self.control | SAMPLE)
        for _ in range(50):
            if not await self.read(STATUS) & SAMPLING:
                return await self.read(address)
        raise RuntimeError("the status sample did not complete")

    async def reset(self, lane=None, forced=None, clock_on=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.lane_clock_on.value = int(clock_on)
        dut.cfg_write.value = 0
        if self.lane is not None and self.lane is not lane:
            self.lane.close()
        self.lane = lane
        self.forced = forced
        self.control = RUN
        await Timer(100, "ns")
        dut.rst_n.value = 1
        self.mark()

        # the register clock's reset releases two edges later
        for _ in range(3):
            await RisingEdge(dut.clk_cfg)

    async def bring_up(self, line_wait=SHORT_LINE_WAIT, cycles=5000):
        """From reset to acquisition with a short line wait; True once acquiring."""
        await self.write(LINE_WAIT, line_wait)
        return await self.wait_until(lambda bench: bench.acquire_cycle is not None, cycles)

    async def acquire(self, limit=LOCK_LIMIT):
        """Word clocks from the start of acquisition to lock, or None."""
        locked = await self.wait_until(lambda bench: bench.lock_cycle is not None, 2 * limit + 2 * WINDOW)
        if not locked:
            return None
        return math.ceil((self.lock_cycle - self.acquire_cycle) / 2)

    async def prbs_errors(self, words=CHECK_WORDS):
        """PRBS errors counted over the given word clocks, and whether lock held throughout."""
        falls = self.lock_falls
        await self.write(CONTROL, RUN | PRBS_CLEAR)
        await self.cycles(2 * words)
        await Timer(200, "ns")
        errors = await self.read_lane(PRBS_ERRORS)
        return errors, self.lock_falls == falls and self.lock == 1


async def lock_case(bench, ppm, phase):
    name = lock_case_name(ppm, phase)
    lane = bench.open_lane(ppm=ppm, start_ui=phase, rj_ui=RJ_UI, line="prbs7")
    await bench.reset(lane)
    if not await bench.bring_up():
        bench.record(name, False, f"no acquisition, state {bench.state}")
        return None
    words = await bench.acquire()
    if words is None:
        bench.record(name, False, f"no lock in {2 * LOCK_LIMIT + WINDOW} word clocks")
        return None
    errors, held = await bench.prbs_errors()
    runs = await bench.read_lane(VOTE_RUNS)
    passed = words <= LOCK_LIMIT and errors == 0 and held
    bench.record(name, passed, f"prbs errors {errors} over {CHECK_WORDS * 16} bits, lock held {held}",
                 lock_word_clocks=words, run_high=runs & 0xFF, run_low=(runs >> 8) & 0xFF)
    return words if passed else None


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def lock_from_offset(dut):
    """+-300 ppm at eight start phases, from the start of acquisition."""
    bench = Bench(dut)
    worst = 0
    for ppm in LOCK_PPM:
        for phase in LOCK_PHASES:
            words = await lock_case(bench, ppm, phase)
            worst = max(worst, words if words is not None else 10 ** 6)
    bench.record("lock_worst", worst <= LOCK_LIMIT, "worst over the lock cases", lock_word_clocks=worst)


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def calibration_out_of_reach(dut):
    """One sampler's offset beyond the trim's reach ends in the rail status, never in lock."""
    bench = Bench(dut)
    sampler = SAMPLERS.index(RAIL_SAMPLER)
    lane = bench.open_lane(line="prbs7", **{f"offset_{RAIL_SAMPLER}_mv": RAIL_OFFSET_MV})
    await bench.reset(lane)
    await bench.write(LINE_WAIT, SHORT_LINE_WAIT)
    ended = await bench.wait_until(lambda bench: bench.state >= NO_CLOCK or bench.state >= ACQUIRE, 5000)
    await bench.cycles(4 * WINDOW)
    status = await bench.read(STATUS)
    state, lock, rail = status & 0xF, (status >> 4) & 1, (status >> 8) & 0xF
    passed = ended and state == CAL_RAIL and rail == 1 << sampler and not lock and not bench.lock_seen
    bench.record("calibration_out_of_reach", passed, f"{RAIL_SAMPLER} offset {RAIL_OFFSET_MV} mV: state {state}, "
                 f"rail flags {rail:04b} (e1 e0 d1 d0), lock seen {bench.lock_seen}")


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def dead_line_then_data(dut):
    """Lock, 50 us of noise from a dead line, then data at +300 ppm again."""
    bench = Bench(dut)
    lane = bench.open_lane(ppm=300, start_ui=0.3, rj_ui=RJ_UI, line="prbs7")
    await bench.reset(lane)
    first = await bench.bring_up() and await bench.acquire() is not None
    lane.set("line", "noise")
    await bench.cycles(2 * WINDOW)
    dropped = bench.lock == 0
    bench.mark()
    await bench.cycles(12500 - 2 * WINDOW)
    quiet = not bench.lock_seen
    integral = signed16(await bench.read_lane(INTEGRAL))
    lane.set("line", "prbs7")
    bench.mark()
    bench.acquire_cycle = bench.cycle
    words = await bench.acquire()
    errors, held = (await bench.prbs_errors()) if words is not None else (None, False)
    passed = (first and dropped and quiet and abs(integral) <= INTEG_LIMIT_DEFAULT and words is not None
              and words <= LOCK_LIMIT and errors == 0 and held)
    bench.record("dead_line_then_data", passed,
                 f"first lock {first}, lock dropped {dropped}, no lock in noise {quiet}, integral {integral}, "
                 f"prbs errors {errors}, lock held {held}", relock_word_clocks=words if words is not None else -1)


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def static_samplers(dut):
    """Every mix of static sampler outputs: never lock, integral inside its clamp."""
    bench = Bench(dut)
    lane = bench.open_lane(line="prbs7")
    await bench.reset(lane)
    acquiring = await bench.bring_up()
    largest, locked = 0, []
    for combination in range(1, 15):
        d0, d1, e0, e1 = [(combination >> bit) & 1 for bit in range(4)]
        data = sum((d0 if i % 2 == 0 else d1) << i for i in range(8))
        edge = sum((e1 if i % 2 == 0 else e0) << i for i in range(8))
        bench.forced = (data, edge)
        bench.lock_seen = False
        await bench.cycles(4 * WINDOW)
        integral = signed16(await bench.read_lane(INTEGRAL))
        largest = max(largest, abs(integral))
        if bench.lock_seen or bench.state == LOCKED:
            locked.append(f"d0 {d0} d1 {d1} e0 {e0} e1 {e1}")
    passed = acquiring and not locked and largest <= INTEG_LIMIT_DEFAULT
    bench.record("static_samplers", passed, f"locked with {locked or 'none'}, largest integral {largest}",
                 largest_integral=largest)


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def no_lane_clock(dut):
    """ck250 held low from reset, and stopped after lock: both end in the no-clock status."""
    bench = Bench(dut)
    await bench.reset(clock_on=False)
    await Timer(5, "us")
    status = await bench.read(STATUS)
    from_reset = status & 0xF
    lock_port = int(dut.lock.value)

    lane = bench.open_lane(ppm=300, rj_ui=RJ_UI, line="prbs7")
    await bench.reset(lane)
    locked = await bench.bring_up() and await bench.acquire() is not None
    dut.lane_clock_on.value = 0
    await Timer(5, "us")
    status = await bench.read(STATUS)
    after_lock = status & 0xF
    lock_after = int(dut.lock.value)
    dut.lane_clock_on.value = 1
    passed = from_reset == NO_CLOCK and not lock_port and locked and after_lock == NO_CLOCK and not lock_after
    bench.record("no_lane_clock", passed,
                 f"status from reset {from_reset}, after lock {after_lock} (locked first {locked}), "
                 f"lock port {lock_port} and {lock_after}")


async def never_locks(bench, name, line):
    lane = bench.open_lane(line=line, rj_ui=RJ_UI)
    await bench.reset(lane)
    acquiring = await bench.bring_up()
    await bench.cycles(8 * WINDOW)
    passed = acquiring and not bench.lock_seen
    bench.record(name, passed, f"acquiring {acquiring}, lock seen {bench.lock_seen}")


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def silence(dut):
    """A silent line never sets lock."""
    await never_locks(Bench(dut), "silence", "silence")


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def dead_line_noise(dut):
    """Noise from a dead line never sets lock."""
    await never_locks(Bench(dut), "dead_line_noise", "noise")


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def other_payload(dut):
    """A payload that is not PRBS7 locks, and lock holds."""
    bench = Bench(dut)
    lane = bench.open_lane(ppm=300, start_ui=0.6, rj_ui=RJ_UI, line="payload")
    await bench.reset(lane)
    words = await bench.acquire() if await bench.bring_up() else None
    falls = bench.lock_falls
    if words is not None:
        await bench.cycles(2 * CHECK_WORDS)
    passed = words is not None and words <= LOCK_LIMIT and bench.lock_falls == falls and bench.lock
    bench.record("other_payload", passed, f"lock held {bench.lock_falls == falls}",
                 lock_word_clocks=words if words is not None else -1)


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def loop_latency(dut):
    """Updates from a bit's sampling instant to the steering change its vote causes (L)."""
    bench = Bench(dut)
    probe = lane_model.Lane(bench.library, bench.params, bench.seed, ppm=0, rj_ui=0, walk_ui=0, start_ui=0.25,
                            line="prbs7")
    try:
        model = lane_model.response_updates(probe)
    finally:
        probe.close()

    # logic: one late vote after a forced code, on otherwise empty words, with
    # the integral held at zero so that only the vote moves the code
    lane = bench.open_lane(line="prbs7")
    await bench.reset(lane)
    await bench.write(KI, 0)
    acquiring = await bench.bring_up()
    bench.forced = (0, 0)
    code = 20
    await bench.write(CONTROL, RUN | FORCE | code << 8)
    await bench.cycles(40)
    await bench.write(CONTROL, RUN)
    await bench.cycles(40)
    before = bench.steering
    expected = lane_model.steering(code)
    bench.forced = (0x01, 0x01)
    await bench.cycles(1)
    bench.forced = (0, 0)
    start = bench.cycle
    logic = None
    for _ in range(6):
        await bench.cycles(1)
        if bench.steering[:2] != expected:
            logic = bench.cycle - start
            break
    moved_to = bench.steering[:2] == lane_model.steering(code - 1)
    latency = model + logic if model is not None and logic is not None else None
    passed = (acquiring and before[:2] == expected and moved_to and latency == LATENCY)
    bench.record("loop_latency", passed, f"acquiring {acquiring}, forced code held {before[:2] == expected}, "
                 f"model {model} updates, logic {logic} updates, stepped to code {code - 1} {moved_to}",
                 latency_updates=latency if latency is not None else -1)


@cocotb.test(timeout_time=8, timeout_unit="ms")
async def default_line_wait(dut):
    """The line wait's default is at least 6 ms, and a bring-up from reset at that default locks."""
    bench = Bench(dut)
    await bench.reset(None)
    lane = bench.open_lane(ppm=-300, start_ui=0.8, rj_ui=RJ_UI, line="prbs7")
    bench.lane = None
    start = get_sim_time("ns")
    identity = await bench.read(ID)
    line_wait = await bench.read(LINE_WAIT)

    # the wait itself passes with the model idle and the words at zero; we
    # sleep through most of it and watch the state closely near its end
    bench.paused = True
    while int(dut.state.value) < LINE_WAIT_STATE:
        await Timer(1, "us")
    if int(dut.state.value) == LINE_WAIT_STATE:
        await Timer(max(line_wait * CFG_PERIOD_NS - 2000, 0), "ns")
    while int(dut.state.value) == LINE_WAIT_STATE:
        await RisingEdge(dut.clk_cfg)
    bench.lane = lane
    bench.paused = False
    bench.resume.set()
    waited_ms = (get_sim_time("ns") - start) * 1e-6
    words = await bench.acquire() if await bench.wait_until(lambda b: b.acquire_cycle is not None, 5000) else None
    bringup_us = (get_sim_time("ns") - start) * 1e-3
    errors, held = (await bench.prbs_errors()) if words is not None else (None, False)
    passed = (identity == IDENTITY and line_wait >= DEFAULT_LINE_WAIT and line_wait * CFG_PERIOD_NS >= 6e6
              and waited_ms >= 6.0 and words is not None and words <= LOCK_LIMIT and errors == 0 and held)
    bench.record("default_line_wait", passed,
                 f"line wait {line_wait} cycles, waited {waited_ms:.3f} ms, prbs errors {errors}, lock held {held}",
                 bringup_us=round(bringup_us, 1), line_wait_cycles=line_wait)


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def settings_locked(dut):
    """Loop settings take no writes while the lane uses them, and take them again once it has stopped."""
    bench = Bench(dut)
    lane = bench.open_lane(ppm=300, rj_ui=RJ_UI, line="prbs7")
    await bench.reset(lane)
    locked = await bench.bring_up() and await bench.acquire() is not None
    await bench.write(KP, KP_QUARTER)
    while_locked = await bench.read(KP)
    await bench.write(CONTROL, 0)
    for _ in range(20):
        await FallingEdge(dut.clk_cfg)
    await bench.write(KP, KP_QUARTER)
    stopped = await bench.read(KP)

    # KP takes only 1 and 2
    await bench.write(KP, 3)
    after_three = await bench.read(KP)
    await bench.write(KP, 0)
    after_zero = await bench.read(KP)
    passed = (locked and while_locked == KP_DEFAULT and stopped == KP_QUARTER
              and after_three == KP_QUARTER and after_zero == KP_QUARTER)
    bench.record("settings_locked", passed,
                 f"locked {locked}, kp after a write in lock {while_locked}, after a write when stopped {stopped}, "
                 f"after writes of 3 and 0 {after_three} and {after_zero}")


@cocotb.test(timeout_time=1, timeout_unit="ms")
async def lane_settings(dut):
    """Mean code, trims and the steering at the mean code after lock, for the transistor lane."""
    bench = Bench(dut)
    ppm = float(os.environ.get("FUKARI_SETTINGS_PPM", "0"))
    start = float(os.environ.get("FUKARI_SETTINGS_START_UI", "0"))
    lane = bench.open_lane(ppm=ppm, start_ui=start, rj_ui=RJ_UI, line="prbs7")
    await bench.reset(lane)
    words = await bench.acquire() if await bench.bring_up() else None
    if words is None:
        bench.record("lane_settings", False, "no lock")
        return
    await bench.cycles(4 * WINDOW)
    mean = await bench.read_lane(MEAN_CODE)
    trims = await bench.read(TRIMS)
    code = mean & 0x3F
    await bench.write(CONTROL, RUN | FORCE | code << 8)
    await bench.cycles(40)
    pid_therm, pid_sign, pie_therm, pie_sign = bench.steering
    bench.record("lane_settings", bench.lock_falls == 0, f"lock word clocks {words}",
                 mean_code=code, mean_code_fraction=((mean >> 16) & 0xFFF) / 64,
                 trims=[(trims >> (8 * index)) & 0xFF for index in range(4)],
                 pid_therm=pid_therm, pid_sign=pid_sign, pie_therm=pie_therm, pie_sign=pie_sign)


@cocotb.test(skip=os.environ.get("FUKARI_TRACE") is None)
async def training_trace(dut):
    """Data code at every ck250 cycle from the start of acquisition at +300 ppm, for the training plot."""
    bench = Bench(dut)
    lane = bench.open_lane(ppm=300, start_ui=0.0, rj_ui=RJ_UI, line="prbs7")
    await bench.reset(lane)
    if not await bench.bring_up():
        bench.record("training_trace", False, f"no acquisition, state {bench.state}")
        return
    code_of = {lane_model.steering(code): code for code in range(64)}
    codes = []
    for _ in range(3000):
        await bench.cycles(1)
        codes.append(code_of[tuple(bench.steering[:2])])
    with open(os.environ["FUKARI_TRACE"], "w") as handle:
        json.dump({"codes": codes, "lock_cycle": None if bench.lock_cycle is None
                   else bench.lock_cycle - bench.acquire_cycle}, handle)
    bench.record("training_trace", bench.lock_cycle is not None, f"{len(codes)} updates traced")
