import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import logic as model_logic  # noqa: E402
from model.plant import Dco, Plant  # noqa: E402

T_REF = 20e-9
CASES = ROOT / "tests" / "cases"

# REGISTER MAP
CONTROL, KP, KI, STATUS, NORMS, TABLE_SELECT, TABLE = range(7)
FRACTION = 9
CAL_DONE, CAL_FAIL, LOCK, REF_LOST, WRITE_ERROR, HOP_BUSY, LOCK_TIMEOUT = (1 << k for k in range(7))


def params_for(corner):
    return json.loads((CASES / f"model_params_{corner}.json").read_text())


def report(name, ok, detail=""):
    line = f"{'PASS' if ok else 'FAIL'} {name}"
    if detail:
        line += f": {detail}"
    print(line.replace("=", " "), flush=True)
    return ok


class Harness:
    """The RTL top with div made from the plant's DCO phase and the TDC word from div against ref."""

    def __init__(self, dut, params):
        self.dut = dut
        self.plant = Plant(params)
        self.dco = Dco(self.plant, 0, 0)
        self.time = get_sim_time(unit="ps") * 1e-12
        self.now_ps = get_sim_time(unit="ps")
        self.next_ref = self.time + T_REF / 2
        self.ref_level = 0
        self.ref_running = True
        self.remaining = 16.0            # DCO cycles to the next div rising edge
        self.parked = False
        self.div_fall = math.inf
        self.fixed_div_hz = None         # div from a free clock instead of the DCO
        self.restart_fraction = 0.0      # DCO cycles from the ref edge to the divider's first count
        self.next_fixed_div = math.inf
        self.last_ref_rise = -1.0
        self.last_div_rise = -1.0
        self.band = self.fine = 0
        self.n = 16
        self.align = 0
        self.cycles = 0
        self.dco_cycles = 0.0            # DCO cycles since reset, for per-period frequencies
        self.writes = []
        self.dither = None               # random generator for a +-1 tap TDC dither
        self.watchers = []
        self.div_watchers = []
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.q.value = 0xFFFF
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.wait_ps(2000)
        self.dut.rst_n.value = 1
        await self.wait_ps(1000)
        await self.sample()

    async def wait_ps(self, delay):
        await Timer(delay, unit="ps")
        self.now_ps += delay
        self.time = self.now_ps * 1e-12
        self.next_ref = max(self.next_ref, self.time)

    async def sample(self):
        await ReadOnly()
        dut = self.dut
        band, fine = int(dut.band.value), int(dut.fine.value)
        self.n = int(dut.n.value)
        align = int(dut.align.value)
        if (band, fine) != (self.band, self.fine):
            self.band, self.fine = band, fine
            self.dco.set_code(band, fine)
        if self.parked and not align:
            self.parked = False
            self.remaining = float(self.n) + self.restart_fraction
        self.align = align

    def set_fixed_div(self, frequency):
        self.fixed_div_hz = frequency
        self.next_fixed_div = self.time + 1.0 / frequency if frequency else math.inf

    def tdc_word(self):
        cal = int(self.dut.tdc_cal.value)
        if cal & 2:
            ckp, ckn = self.plant.cal_codes
            span = (ckn - ckp) * 800e6 / max(self.dco.frequency, 1.0)
            code = ckp + round(span) if cal & 1 else ckp
            return (1 << min(max(code, 0), 32)) - 1
        phase = self.last_div_rise - self.last_ref_rise
        if self.last_div_rise < self.last_ref_rise - T_REF / 2:
            phase = 1.0
        if self.dither:
            phase += self.plant.tap_s * self.dither.uniform(-1.0, 1.0)
        return self.plant.tdc_word(phase)

    def cycles_in(self, seconds):
        saved = dict(self.dco.__dict__, pending=list(self.dco.pending))
        counted = self.dco.advance(seconds)
        self.dco.__dict__.update(saved)
        self.dco.pending = list(saved["pending"])
        return counted

    def time_for_cycles(self, cycles):
        """Time to the next div edge, by a bracketed secant on a copy of the DCO state."""
        if cycles <= 0.0:
            return 0.0
        low, high = 0.0, cycles / max(self.dco.frequency, 1e6)
        counted_low, counted_high = 0.0, self.cycles_in(high)
        while counted_high < cycles:
            low, counted_low = high, counted_high
            high *= 2.0
            counted_high = self.cycles_in(high)
        for _ in range(30):
            guess = low + (high - low) * (cycles - counted_low) / (counted_high - counted_low)
            counted = self.cycles_in(guess)
            if abs(counted - cycles) < 1e-4:
                return guess
            if counted < cycles:
                low, counted_low = guess, counted
            else:
                high, counted_high = guess, counted
        return guess

    async def event(self):
        if self.fixed_div_hz:
            div_rise = self.next_fixed_div
        elif self.parked:
            div_rise = math.inf
        else:
            div_rise = self.time + self.time_for_cycles(self.remaining)
        ref_edge = self.next_ref if self.ref_running else math.inf
        when = min(ref_edge, div_rise, self.div_fall)
        if when == math.inf:
            raise RuntimeError("no clock edge left")
        elapsed = self.dco.advance(when - self.time)
        self.remaining -= elapsed
        self.dco_cycles += elapsed
        target = max(round(when * 1e12), self.now_ps + 1)
        await Timer(target - self.now_ps, unit="ps")
        self.now_ps = target
        self.time = when
        dut = self.dut

        if when == ref_edge:
            self.next_ref += T_REF / 2
            if self.ref_level == 0:
                dut.ref_clk.value = 1
                self.ref_level = 1
                self.last_ref_rise = when
                self.cycles += 1
            else:
                dut.q.value = self.tdc_word()
                if self.writes:
                    address, data = self.writes.pop(0)
                    dut.reg_address.value = address
                    dut.reg_write_data.value = data
                    dut.reg_write.value = 1
                else:
                    dut.reg_write.value = 0
                dut.ref_clk.value = 0
                self.ref_level = 0
            await self.sample()
            if self.ref_level:
                for watcher in self.watchers:
                    watcher(self)
        elif when == div_rise:
            dut.div_clk.value = 1
            self.last_div_rise = when
            if self.fixed_div_hz:
                self.next_fixed_div = when + 1.0 / self.fixed_div_hz
                self.div_fall = when + 0.5 / self.fixed_div_hz
            elif self.align:
                self.parked = True
                self.div_fall = math.inf
            else:
                self.div_fall = when + 3.0 / max(self.dco.frequency, 1.0)
            await self.sample()
            if not self.fixed_div_hz and not self.parked:
                self.remaining += self.n
            for watcher in self.div_watchers:
                watcher(self)
        else:
            dut.div_clk.value = 0
            self.div_fall = math.inf
            await self.sample()

    async def run(self, cycles):
        end = self.cycles + cycles
        while self.cycles < end:
            await self.event()

    async def run_until(self, condition, limit):
        end = self.cycles + limit
        while self.cycles < end:
            await self.event()
            if self.ref_level and condition(self):
                return True
        return False

    async def run_time(self, seconds):
        end = self.time + seconds
        while self.time < end:
            await self.event()

    def write(self, address, data):
        self.writes.append((address, data))

    async def write_now(self, address, data):
        self.write(address, data)
        await self.run(2)

    async def read(self, address):
        await self.wait_ps(1)
        self.dut.reg_address.value = address
        await ReadOnly()
        return int(self.dut.reg_read_data.value)

    def status(self):
        return int(self.dut.registers.read_data_status.value)


def status_of(harness):
    dut = harness.dut
    return {
        "cal_done": int(dut.control.cal_done.value),
        "cal_fail": int(dut.control.cal_fail.value),
        "lock": int(dut.lock.value),
        "ref_lost": int(dut.ref_lost.value),
        "tile_sel": int(dut.tile_sel.value),
        "phase": int(dut.control.phase.value),
        "write_error": int(dut.registers.write_error.value),
        "hop_busy": int(dut.hopper.busy.value),
        "hop_timeout": int(dut.hopper.lock_timeout.value),
        "search_timeout": int(dut.searcher.lock_timeout.value),
    }


def table(harness):
    """Band and fine code of each N's entry, the fine code with its fraction."""
    dut = harness.dut
    return [(int(dut.searcher.band_table[k].value), int(dut.searcher.fine_table[k].value) / 16)
            for k in range(9)]


async def write_entry(harness, band, fine):
    """Table entry of the selected N, the fine code rounded to sixteenths and held in range."""
    sixteenths = model_logic.preset_word(min(max(fine, 0), 255))
    await harness.write_now(FRACTION, sixteenths & 0xF)
    await harness.write_now(TABLE, (band << 8) | sixteenths >> 4)


RUN_PHASE = 5


async def calibrate(dut, corner, target_n=16):
    """Reset, enable and run the whole start-up at one corner until the loop runs at target_n."""
    harness = Harness(dut, params_for(corner))
    await harness.reset()
    windows = []
    harness.watchers.append(lambda h: windows.append(h.cycles) if int(h.dut.counter.window.value) and not windows else None)
    harness.write(CONTROL, (target_n << 8) | 1)
    done = await harness.run_until(
        lambda h: int(h.dut.control.cal_fail.value) or (int(h.dut.control.phase.value) == RUN_PHASE
                                                         and int(h.dut.tile_sel.value)), 160000)
    return harness, done, windows[0] if windows else None




def expected_norms(plant, band):
    """tdc_norm, and the dco_norm that the exact fine step of a band would give."""
    tdc = 128 * plant.tap_s / 34e-12
    step = (plant.frequency(band, 192) - plant.frequency(band, 64)) / 128
    dco = 128 * 0.3e6 / step
    return tdc, dco


def norm_entries(dut):
    packed = int(dut.dco_calibration.norm_table.value)
    return {n: (packed >> 8 * (n - 8)) & 0xFF for n in range(8, 17)}


def locked_frequency_error(plant, n, band, fine):
    return plant.frequency(band, fine) / (n * 50e6) - 1.0


# CALIBRATION AT EACH CORNER
async def calibration_case(dut, corner):
    harness, done, first_window = await calibrate(dut, corner)
    plant = harness.plant
    state = status_of(harness)
    entries = table(harness)
    report(f"{corner}_calibration_completes", done and state["cal_done"] and not state["cal_fail"],
           f"{harness.cycles} cycles, state {state}")
    report(f"{corner}_bias_wait", first_window is not None and first_window > model_logic.BIAS_WAIT_CYCLES,
           f"first count window at ref cycle {first_window}")
    fine_codes = [fine for _, fine in entries]
    report(f"{corner}_stored_fine_16_to_239", all(16 <= fine <= 239 for fine in fine_codes),
           f"table {entries}")
    errors = [locked_frequency_error(plant, n, band, fine) for n, (band, fine) in zip(range(8, 17), entries)]
    worst = max(errors, key=abs)
    step = max(plant.slope(band) for band, _ in entries) / (8 * 50e6)
    report(f"{corner}_stored_codes_lock", all(abs(error) <= 4 * step for error in errors),
           f"worst static frequency error {100 * worst:.3f}% against a limit of 4 LSB, {400 * step:.3f}%")
    tdc_expected, dco_expected = expected_norms(plant, entries[8][0])
    norms = norm_entries(dut)
    tdc_value, dco_value = int(dut.tdc_norm_value.value), norms[16]
    half_taps = int(dut.half_taps.value) / 16
    true_taps = 625e-12 / plant.tap_s
    report(f"{corner}_tdc_norm_within_1_tap", abs(half_taps - true_taps) <= 1.0,
           f"half period {half_taps:.2f} taps against {true_taps:.2f}, tdc_norm {tdc_value} against {tdc_expected:.1f}")
    # The span register holds the last normalisation's, which is that of N = 15.
    half_sixteenths, span = int(dut.half_taps.value), int(dut.count_span.value)
    report(f"{corner}_norms_match_model", tdc_value == (75294 + half_sixteenths) // (2 * half_sixteenths)
           and norms[15] == model_logic.DcoNorm().step(0, span, n=15),
           f"tdc_norm {tdc_value} from {half_sixteenths} sixteenths, dco_norm of N = 15 {norms[15]} from a span"
           f" of {span}")
    report(f"{corner}_dco_norm_within_3_percent", abs(dco_value / dco_expected - 1) <= 0.03,
           f"dco_norm of N = 16 {dco_value} against {dco_expected:.1f}")
    band8 = entries[0][0]
    _, dco8_expected = expected_norms(plant, band8)
    step8 = plant.tuning(8)
    report(f"{corner}_dco_norm_n8_matches_its_band", abs(norms[8] / dco8_expected - 1) <= 0.03
           and band8 == step8["band"],
           f"dco_norm of N = 8 {norms[8]} against {dco8_expected:.1f} for band {band8} (the plant's N = 8 band"
           f" {step8['band']}, fine step {step8['fine_step_hz'] / 1e3:.1f} kHz measured there), N = 16 reads"
           f" {norms[16]}; all {norms}")
    report(f"{corner}_running_at_n16", state["lock"] and state["tile_sel"] and not state["ref_lost"]
           and harness.n == 16, f"n {harness.n}, state {state}")
    print(f"calibration at {corner}: table {entries}, tdc_norm {tdc_value}, dco_norm {dco_value}",
          file=sys.stderr)
    if done and state["cal_done"]:
        await hop_settling_cases(harness, corner)
    return harness


# SETTLING AFTER HOPS BETWEEN 400 AND 800 MHZ
SETTLE_LIMIT_CYCLES = 200
SETTLE_TOLERANCE = 1e-3
SETTLE_OFFSETS = (-87, -21, -3, 3, 21, 87)
RESTART_PHASES = 16
RECORD_CYCLES = 260


def settling_cycles(frequencies, target, tolerance=SETTLE_TOLERANCE):
    """Periods from the first one until the per-period frequency stays within tolerance."""
    if not frequencies:
        raise ValueError("no frequency record")
    outside = [k for k, value in enumerate(frequencies) if abs(value / target - 1) > tolerance]
    if outside and outside[-1] == len(frequencies) - 1:
        return math.inf
    return outside[-1] + 1 if outside else 0


async def settling_hop(harness, n, restart_fraction, record_cycles=RECORD_CYCLES):
    """Hop to n with the divider restarting its delay plus restart_fraction of a DCO period
    after the ref edge; cycles from the code load until 0.1% of n * 50 MHz, and the state."""
    marks = []

    def on_cycle(h):
        if marks or int(h.dut.hopper.bank_active.value):
            marks.append(h.dco_cycles)

    harness.watchers.append(on_cycle)
    harness.restart_fraction = harness.plant.divider_delay_s * n * 50e6 + restart_fraction
    harness.write(CONTROL, (n << 8) | 1)
    await harness.run_until(lambda h: len(marks) > record_cycles, 2000)
    harness.watchers.pop()
    await harness.run_until(lambda h: not int(h.dut.hopper.busy.value), 2000)
    harness.restart_fraction = 0.0
    frequencies = [(later - earlier) / T_REF for earlier, later in zip(marks, marks[1:])]
    cycles = settling_cycles(frequencies, n * 50e6) if frequencies else math.inf
    return cycles, status_of(harness)


async def hop_settling_cases(harness, corner):
    """Hops 800 to 400 and 400 to 800 MHz with the stored entry of the new N off by each offset,
    over RESTART_PHASES restart phases across a DCO period after the divider delay. The first
    hop of all, from N = 16 after calibration, is the first 800 to 400 MHz case."""
    entries = table(harness)
    stored = {8: entries[0], 16: entries[8]}
    worst = {}
    for offset in SETTLE_OFFSETS:
        results = {8: [], 16: []}
        for phase in range(RESTART_PHASES):
            fraction = (phase + 0.5) / RESTART_PHASES
            for n in (8, 16):
                band, fine = stored[n]
                await harness.write_now(TABLE_SELECT, n)
                await write_entry(harness, band, fine + offset)
                cycles, state = await settling_hop(harness, n, fraction)
                ok = not state["hop_timeout"] and not state["ref_lost"]
                results[n].append((cycles if ok else math.inf, fraction, state))
                await write_entry(harness, band, fine)
        for n, mhz in ((16, "400_to_800"), (8, "800_to_400")):
            cycles, fraction, state = max(results[n], key=lambda result: result[0])
            worst[(offset, n)] = cycles
            report(f"{corner}_hop_{mhz}_settles_fine_off_{offset:+d}", cycles <= SETTLE_LIMIT_CYCLES,
                   f"within 0.1% of {n * 50} MHz at most {cycles} cycles after the code load (restart"
                   f" {fraction:.4f} of a DCO period after the divider delay), limit {SETTLE_LIMIT_CYCLES},"
                   f" all {[result[0] for result in results[n]]}, state {state}")
    print(f"hop settling at {corner}: " + ", ".join(f"N = {n} {offset:+d} LSB {cycles} cycles"
                                                     for (offset, n), cycles in worst.items()), file=sys.stderr)


@cocotb.test()
async def calibration_tt(dut):
    await calibration_case(dut, "tt")


@cocotb.test()
async def calibration_ss(dut):
    await calibration_case(dut, "ss")


@cocotb.test()
async def calibration_ff(dut):
    await calibration_case(dut, "ff")


# FREQUENCY COUNTER ON A REAL DIV CLOCK
@cocotb.test()
async def counter_real_div(dut):
    harness = Harness(dut, params_for("ff"))
    await harness.reset()
    plan = [45e6, 50e6, 55e6, 60e6, 120e6, 122e6, 122e6]
    results = []
    lost = []

    def on_cycle(h):
        if int(h.dut.ref_lost.value):
            lost.append(h.cycles)
        if int(h.dut.counter.done.value) and len(results) < len(plan):
            results.append((h.fixed_div_hz, int(h.dut.counter.count.value)))
            if len(results) < len(plan):
                h.set_fixed_div(plan[len(results)])

    harness.watchers.append(on_cycle)
    harness.set_fixed_div(plan[0])
    harness.write(CONTROL, (16 << 8) | 1)
    await harness.run_until(lambda h: len(results) == len(plan), 6000)
    for frequency, count in results:
        expected = frequency * 128 * T_REF
        report(f"counter_div_{frequency / 1e6:.0f}mhz", abs(count - expected) <= 1.0,
               f"count {count} against {expected:.2f}")
    report("counter_all_windows", len(results) == len(plan), f"{len(results)} of {len(plan)} windows read")
    report("no_ref_lost_in_band_search_at_122mhz", not lost and results[-1][0] == 122e6,
           f"ref_lost at cycles {lost[:3]}")


# UNREACHABLE TARGET
@cocotb.test()
async def unreachable_target(dut):
    params = params_for("tt")
    params["bands_hz"] = [[low * 0.45, high * 0.45] for low, high in params["bands_hz"]]
    harness = Harness(dut, params)
    await harness.reset()
    harness.write(CONTROL, (16 << 8) | 1)
    await harness.run_until(lambda h: int(h.dut.control.cal_fail.value), 8000)
    await harness.run(100)
    state = status_of(harness)
    report("unreachable_flags_failure", state["cal_fail"] and not state["cal_done"] and not state["lock"]
           and state["phase"] == 6, f"state {state}")
    status = await harness.read(STATUS)
    report("unreachable_status_register", status & CAL_FAIL and not status & CAL_DONE, f"status {status:#x}")


# REGISTER WRITES OUT OF RANGE
@cocotb.test()
async def register_range(dut):
    harness = Harness(dut, params_for("tt"))
    await harness.reset()
    for n in (7, 17):
        await harness.write_now(CONTROL, (n << 8) | 1)
        state = status_of(harness)
        target = int(dut.target_n.value)
        report(f"write_n{n}_refused", state["write_error"] and target == 16 and not int(dut.enable.value),
               f"target {target}, write_error {state['write_error']}")
        await harness.write_now(STATUS, WRITE_ERROR)
    await harness.write_now(TABLE_SELECT, 9)
    before = table(harness)[1]
    await harness.write_now(TABLE, (16 << 8) | 100)
    report("write_band16_refused", status_of(harness)["write_error"] and table(harness)[1] == before,
           f"entry {table(harness)[1]}")
    await harness.write_now(STATUS, WRITE_ERROR)
    await harness.write_now(TABLE, (9 << 8) | 100)
    report("write_in_range_taken", not status_of(harness)["write_error"] and table(harness)[1] == (9, 100),
           f"entry {table(harness)[1]}")
    await harness.write_now(FRACTION, 0x15)
    report("write_fraction_above_15_refused", status_of(harness)["write_error"] and table(harness)[1] == (9, 100),
           f"entry {table(harness)[1]}")
    await harness.write_now(STATUS, WRITE_ERROR)
    await harness.write_now(FRACTION, 5)
    await harness.write_now(TABLE, (9 << 8) | 101)
    fraction, entry = await harness.read(FRACTION), await harness.read(TABLE)
    report("write_fraction_taken_with_the_table", table(harness)[1] == (9, 101 + 5 / 16) and fraction == 5
           and entry == (9 << 8) | 101, f"entry {table(harness)[1]}, reads {entry:#x} and {fraction}")


# HOPS, LONG LOCK AND REFERENCE LOSS
async def hop(harness, n, limit=12000):
    harness.write(CONTROL, (n << 8) | 1)
    await harness.run(8)
    finished = await harness.run_until(
        lambda h: int(h.dut.control.phase.value) == RUN_PHASE and not int(h.dut.hopper.busy.value)
        and int(h.dut.tile_sel.value), limit)
    return finished


async def stop_reference(harness):
    """Stop ref low after its next falling edge; return the time of the first missing rising edge."""
    await harness.run_until(lambda h: True, 2)
    harness.ref_running = False
    while harness.ref_level:
        harness.ref_running = True
        await harness.event()
        harness.ref_running = False if not harness.ref_level else True
    return harness.last_ref_rise + T_REF


async def detection_periods(harness, missing):
    end = missing + 10 * T_REF
    while harness.time < end and not int(harness.dut.ref_lost.value):
        await harness.event()
    return (harness.time - missing) / T_REF if int(harness.dut.ref_lost.value) else math.inf


@cocotb.test()
async def hops_and_reference_loss(dut):
    harness, done, _ = await calibrate(dut, "tt")
    report("hop_setup_calibrated", done and status_of(harness)["cal_done"], f"state {status_of(harness)}")
    entries = table(harness)
    stored_band, stored_fine = entries[0]

    lost = []
    harness.watchers.append(lambda h: lost.append(h.cycles) if int(h.dut.ref_lost.value) else None)

    # Stored fine code off by 3, 21 and 87 LSB
    for offset in (3, -21, 87):
        await harness.write_now(TABLE_SELECT, 8)
        await write_entry(harness, stored_band, stored_fine + offset)
        start = harness.cycles
        searches = []
        harness.watchers.append(lambda h: searches.append(h.cycles) if int(h.dut.control.phase.value) == 7 and not searches else None)
        finished = await hop(harness, 8)
        harness.watchers.pop()
        state = status_of(harness)
        report(f"hop_relock_fine_off_{offset:+d}", finished and state["lock"] and not state["hop_timeout"]
               and harness.n == 8 and abs(harness.fine - stored_fine) <= 3,
               f"{harness.cycles - start} cycles, searched again {'at cycle ' + str(searches[0] - start) if searches else 'no'}, "
               f"fine {harness.fine} against {stored_fine}, lock {state['lock']}")
        await hop(harness, 16)
    await write_entry(harness, stored_band, stored_fine)

    # 800 to 400 to 800 MHz with the div period watched
    periods = []
    harness.div_watchers.append(lambda h: periods.append((h.time, h.parked)))
    first = await hop(harness, 8)
    second = await hop(harness, 16)
    harness.div_watchers.pop()
    spans = [later - earlier for (earlier, parked), (later, _) in zip(periods, periods[1:]) if not parked]
    slowest, fastest = max(spans), min(spans)
    report("hop_800_400_800_no_ref_lost", first and second and not lost, f"ref_lost at {lost[:3]}")
    report("hop_div_25_to_55mhz", 1 / slowest >= 25e6 and 1 / fastest <= 55e6,
           f"div {1e-6 / slowest:.1f} to {1e-6 / fastest:.1f} MHz over the hops")

    # Long lock with the TDC dithered by +-1 tap
    cycles = int(os.environ.get("LOGIC_LONG_CYCLES", "100000"))
    codes = set()
    errors = set()
    unlocked = []

    def long_watch(h):
        codes.add(h.fine)
        errors.add(int(h.dut.decode.phase_error.value.to_signed()))
        if not int(h.dut.lock.value):
            unlocked.append(h.cycles)

    harness.dither = random.Random(5)

    harness.watchers.append(long_watch)
    start = harness.cycles
    await harness.run(cycles)
    harness.watchers.pop()
    harness.dither = None
    report(f"locked_{cycles}_cycles_dithered_no_ref_lost", not lost and not unlocked and len(codes) >= 2
           and len(errors) >= 3, f"{harness.cycles - start} cycles, fine codes {sorted(codes)}, "
           f"phase errors {sorted(errors)}, unlocked at {unlocked[:3]}")

    # Reference stopped in lock
    held = (harness.n, harness.band, harness.fine)
    missing = await stop_reference(harness)
    periods_to_detect = await detection_periods(harness, missing)
    report("ref_stopped_in_lock_within_4_periods", periods_to_detect <= 4.0,
           f"ref_lost {periods_to_detect:.2f} periods after the first missing edge")
    report("ref_stopped_code_held", (harness.n, harness.band, harness.fine) == held,
           f"code {(harness.n, harness.band, harness.fine)} against {held}")

    # Reference back, loop reopened from the table, then lost 1 us into a hop
    harness.next_ref = harness.time + T_REF / 2
    harness.ref_running = True
    await harness.write_now(CONTROL, (16 << 8) | 0)
    await harness.run(8)
    await harness.write_now(CONTROL, (16 << 8) | 3)
    await harness.run_until(lambda h: not int(h.dut.hopper.busy.value) and int(h.dut.tile_sel.value), 6000)
    harness.write(CONTROL, (8 << 8) | 3)
    await harness.run(1 + 50)
    missing = await stop_reference(harness)
    periods_to_detect = await detection_periods(harness, missing)
    await harness.run_time(2e-6)
    report("ref_lost_in_hop_detected", periods_to_detect <= 4.0,
           f"ref_lost {periods_to_detect:.2f} periods after the first missing edge")
    report("ref_lost_in_hop_switch_released", int(dut.ref_lost.value) and not int(dut.tile_sel.value),
           f"ref_lost {int(dut.ref_lost.value)}, tile_sel {int(dut.tile_sel.value)}")
    report("ref_lost_in_hop_holds_current_n", harness.n == 8 and harness.band == stored_band
           and abs(harness.fine - stored_fine) <= 40,
           f"n {harness.n}, band {harness.band}, fine {harness.fine} against {stored_band}, {stored_fine}")
