import math

# REGISTER DEFAULTS
DEFAULT_GAINS = {"kp_mant": 176, "kp_shift": 12, "ki_mant": 22, "ki_shift": 15}
DEFAULT_TDC_NORM = 128
DEFAULT_DCO_NORM = 128

FRAC = 12
TOP = (256 << FRAC) - 1
CENTRE = 16
TDC_SPAN = 16               # saturated phase error of the decode


def wrap(value, bits):
    """Two's-complement value of the low `bits` bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def ones(word):
    return bin(word & 0xFFFFFFFF).count("1")


def tdc_count_to_error(count):
    """phase_error of tdc_decode: count - 16 in six signed bits."""
    return wrap(count - CENTRE, 6)


def gain_word(mant, shift, scale):
    """One gain word in LSB per tap with FRAC fraction bits, saturating at 16 bits."""
    product = (mant * scale) & ((1 << 29) - 1)
    shifted = product >> (shift + 2)
    return 0xFFFF if shifted >> 16 else shifted


def gain_scale(n, tdc_norm, dco_norm):
    return (n * tdc_norm * dco_norm) & ((1 << 21) - 1)


def gain_words(kp_mant, kp_shift, ki_mant, ki_shift, n, tdc_norm, dco_norm):
    """Settled (kp_word, ki_word) of loop_filter for static registers."""
    scale = gain_scale(n, tdc_norm, dco_norm)
    return gain_word(kp_mant, kp_shift, scale), gain_word(ki_mant, ki_shift, scale)


# LOOP PATH
class TdcDecode:
    """Ones count of the TDC word, captured on the falling edge of ref."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.count = CENTRE

    @property
    def phase_error(self):
        return tdc_count_to_error(self.count)

    def capture(self, q):
        self.count = ones(q)

    def step(self, q):
        self.capture(q)


class LoopFilter:
    """PI filter of rtl/loop_filter.sv with its two-stage gain pipeline."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.scale = 0
        self.kp_word = 0
        self.ki_word = 0
        self.integral = 0

    def _terms(self, phase_error):
        proportional = wrap(phase_error * self.kp_word, 23)
        increment = wrap(phase_error * self.ki_word, 23)
        total = wrap(self.integral + proportional, 23)
        return increment, total

    @property
    def level(self):
        """Integrator in 8.4 format."""
        return (self.integral >> 8) & 0xFFF

    def code(self, run, phase_error, preset):
        """Filter output in 8.4 format, as seen between two rising edges; preset is 8.4 too."""
        if not run:
            return preset
        _, total = self._terms(phase_error)
        if total > TOP:
            return 0xFFF
        if total < 0:
            return 0
        return (total >> 8) & 0xFFF

    def step(self, run, phase_error, n, kp_mant, kp_shift, ki_mant, ki_shift,
             tdc_norm, dco_norm, preset):
        increment, total = self._terms(phase_error)
        if not run:
            integral = preset << (FRAC - 4)
        else:
            integral = wrap(self.integral + increment, 23)
            if (total > TOP and increment > 0) or (total < 0 and increment < 0):
                integral = self.integral
            elif integral > TOP:
                integral = TOP
            elif integral < 0:
                integral = 0
        self.kp_word = gain_word(kp_mant, kp_shift, self.scale)
        self.ki_word = gain_word(ki_mant, ki_shift, self.scale)
        self.scale = gain_scale(n, tdc_norm, dco_norm)
        self.integral = integral


def preset_word(code):
    """8.4 word of a fine code with a fraction, to the nearest sixteenth."""
    word = math.floor(16 * code + 0.5)
    if not 0 <= word <= 0xFFF:
        raise ValueError(f"fine code {code} is outside the 8.4 range")
    return word


def nearest_fine(preset):
    """Fine code nearest an 8.4 preset, half up, held at 255."""
    return min(0xFF, (preset + 8) >> 4)


class SigmaDelta:
    """First-order sigma-delta from the 8.4 code to the 8-bit fine code."""

    HALF = 8

    def __init__(self):
        self.reset()

    def reset(self):
        self.residue = self.HALF
        self.fine_reg = 0

    def fine(self, run, preset):
        return self.fine_reg if run else nearest_fine(preset)

    def step(self, run, code, preset):
        if not run:
            self.residue = self.HALF
            self.fine_reg = nearest_fine(preset)
            return
        total = self.residue + (code & 0xF)
        rounded = (code >> 4) + (total >> 4)
        self.residue = total & 0xF
        self.fine_reg = 0xFF if rounded > 0xFF else rounded


class LockDetect:
    """Lock after 32 cycles within +-2 taps, loss after 4 cycles outside +-8."""

    LOCK_WINDOW = 2
    LOSS_WINDOW = 8
    LOCK_CYCLES = 32
    LOSS_CYCLES = 4

    def __init__(self):
        self.reset()

    def reset(self):
        self.lock = 0
        self.streak = 0

    def step(self, run, phase_error):
        inside = -self.LOCK_WINDOW <= phase_error <= self.LOCK_WINDOW
        outside = phase_error < -self.LOSS_WINDOW or phase_error > self.LOSS_WINDOW
        streak = self.streak
        if not run:
            self.lock, self.streak = 0, 0
        elif not self.lock:
            self.streak = (streak + 1) & 0x3F if inside else 0
            if inside and streak == self.LOCK_CYCLES - 1:
                self.lock, self.streak = 1, 0
        else:
            self.streak = (streak + 1) & 0x3F if outside else 0
            if outside and streak == self.LOSS_CYCLES - 1:
                self.lock, self.streak = 0, 0


class LoopLogic:
    """rtl/pll_logic.sv: decode, filter, sigma-delta and lock detect on one ref clock.

    step() applies a rising edge of ref, returns the outputs that hold until
    the next one, and then captures the TDC word q on the falling edge.
    """

    def __init__(self, **registers):
        self.registers = {"band_set": 7, "fine_preset": 128 << 4, "n_set": 16,
                          "tdc_norm": DEFAULT_TDC_NORM, "dco_norm": DEFAULT_DCO_NORM,
                          **DEFAULT_GAINS}
        self.registers.update(registers)
        self.decode = TdcDecode()
        self.filter = LoopFilter()
        self.modulator = SigmaDelta()
        self.detector = LockDetect()
        self.reset()

    def reset(self):
        self.run = 0
        self.align = 0
        for part in (self.decode, self.filter, self.modulator, self.detector):
            part.reset()

    def outputs(self):
        registers = self.registers
        return {
            "band": registers["band_set"],
            "fine": self.modulator.fine(self.run, registers["fine_preset"]),
            "n": registers["n_set"],
            "align": self.align,
            "lock": self.detector.lock,
            "tdc_count": self.decode.count,
            "phase_error": self.decode.phase_error,
            "code": self.filter.code(self.run, self.decode.phase_error, registers["fine_preset"]),
        }

    def rising_edge(self, enable):
        registers = self.registers
        run = self.run
        error = self.decode.phase_error
        preset = registers["fine_preset"]
        code = self.filter.code(run, error, preset)
        self.filter.step(run, error, registers["n_set"],
                         registers["kp_mant"], registers["kp_shift"],
                         registers["ki_mant"], registers["ki_shift"],
                         registers["tdc_norm"], registers["dco_norm"], preset)
        self.modulator.step(run, code, preset)
        self.detector.step(run, error)
        self.run = int(bool(enable))
        self.align = int(not enable)

    def step(self, enable, q, **registers):
        self.registers.update(registers)
        self.rising_edge(enable)
        result = self.outputs()
        self.decode.capture(q)
        return result


# CALIBRATION CONSTANTS
BIAS_WAIT_CYCLES = 4096     # ref cycles from reset to the first count window
BAND_WINDOW = 128           # ref periods a count window lasts in band and fine search
DCO_WINDOW = 1024           # ref periods a count window lasts in the DCO normalisation
HOP_WINDOW = 64             # ref periods a count window lasts in a hop's frequency acquisition
COUNT_TARGET = 128          # div edges in a band window at exactly N * 50 MHz
BAND_FINE = 32
BOOST_CYCLES = 128
SETTLE_BAND = 16            # ref cycles after a band change before a count window
SETTLE_FINE = 128           # after a fine change, for the fine DAC's slow tail
SETTLE_DCO_NORM = 1024
RECORD_CYCLES = 512         # locked cycles before the short lock records its code
HOP_LOCK_LIMIT = 1023
CAL_SAMPLES = 16            # TDC calibration codes summed on each edge
CAL_DISCARD = 4


# NORMALISATIONS
class TdcNorm:
    """rtl/tdc_norm.sv result: half period in sixteenths of a tap, and tdc_norm."""

    NUMERATOR = 75294       # 2 * 128 * 625 ps / 34 ps * 16

    def __init__(self):
        self.reset()

    def reset(self):
        self.half_taps = 0
        self.norm = DEFAULT_TDC_NORM
        self.fail = 0

    def step(self, ckp_counts, ckn_counts):
        """Takes the CAL_SAMPLES counts on each edge, as the RTL sums them."""
        difference = (sum(ckn_counts) - sum(ckp_counts)) & 0x3FF
        if sum(ckn_counts) <= sum(ckp_counts):
            self.fail = 1
            return self.norm
        self.fail = 0
        self.half_taps = difference
        quotient = (self.NUMERATOR + difference) // (2 * difference)
        self.norm = 0xFF if quotient > 0xFF else quotient
        return self.norm


class DcoNorm:
    """rtl/dco_norm.sv result from the counts at fine 64 and 192 on one N's band."""

    NUMERATOR = 201328      # 2 * 128 * 0.3 MHz * 1024 * 128 / 50 MHz, rounded as 16 * 12583

    def __init__(self):
        self.reset()

    def reset(self):
        self.span = 0
        self.norm = DEFAULT_DCO_NORM
        self.fail = 0

    def step(self, count_low, count_high, n=16):
        span = (count_high - count_low) & 0x1FFF
        self.span = span
        if span == 0 or span >> 11:
            self.fail = 1
            return self.norm
        self.fail = 0
        product = span * n
        quotient = (self.NUMERATOR + product) // (2 * product)
        self.norm = 0xFF if quotient > 0xFF else quotient
        return self.norm


# WATCHDOG
class Watchdog:
    """rtl/watchdog.sv on div edges; step() takes one div edge and the ref falling edges before it."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.falls = 0
        self.armed_sync = [0, 0]
        self.flag_sample = 0
        self.flag_seen = 0
        self.missed = 0
        self.ref_lost = 0

    @staticmethod
    def gray(value):
        return (value ^ (value >> 1)) & 7

    def step(self, falls, armed):
        armed_now = self.armed_sync[1]
        sample, seen = self.flag_sample, self.flag_seen
        self.flag_seen = sample
        self.falls = (self.falls + falls) & 7
        self.flag_sample = self.gray(self.falls)
        self.armed_sync = [int(bool(armed)), self.armed_sync[0]]
        if not armed_now:
            self.missed, self.ref_lost = 0, 0
        elif sample != seen:
            self.missed = 0
        else:
            if self.missed:
                self.ref_lost = 1
            self.missed = 1
        return self.ref_lost


# VECTORS FOR THE RTL
STIMULUS_NAMES = ("band_set", "fine_preset", "n_set", "kp_mant", "kp_shift", "ki_mant", "ki_shift",
                  "tdc_norm", "dco_norm")
RESPONSE_NAMES = ("band", "fine", "n", "align", "lock", "tdc_count", "phase_error")


def loop_vectors(params, lock_cycles=200, hop_cycles=1000, step_taps=12, hop_n=8, preset=None):
    """Per-cycle inputs and outputs of pll_logic closed around the plant, and
    the DCO's mean frequency over each reference period.

    A lock at N = 16 from a divider-late phase step, then a hop: the loop is
    opened for three cycles with N, band and fine set to the hop's entry and
    closed again from a realigned divider. preset is the 8.4 fine preset at
    N = 16, by default the plant's lock code; the DCO starts on its nearest
    code, which the open loop drives.
    """
    from model.plant import Dco, Plant

    plant = Plant(params)
    band = plant.lock_band
    preset = plant.lock_fine << 4 if preset is None else preset
    registers = {"band_set": band, "fine_preset": preset, "n_set": 16,
                 "tdc_norm": min(255, round(128 * plant.tap_s / 34e-12)),
                 "dco_norm": min(255, round(128 * 0.3e6 / plant.slope(band))), **DEFAULT_GAINS}
    hop_band, hop_fine = nearest_code(plant, hop_n)
    loop = LoopLogic(**registers)
    dco = Dco(plant, band, nearest_fine(preset))
    phase = step_taps * plant.tap_s + plant.phase16_s
    rows, frequencies = [], []
    for cycle in range(lock_cycles + hop_cycles):
        enable = 1
        if lock_cycles <= cycle < lock_cycles + 3:
            enable = 0
            registers.update(band_set=hop_band, fine_preset=hop_fine << 4, n_set=hop_n)
        q = plant.tdc_word(phase)
        out = loop.step(enable, q, **registers)
        rows.append(([enable, q] + [registers[name] for name in STIMULUS_NAMES],
                     [out[name] for name in RESPONSE_NAMES]))
        dco.set_code(out["band"], out["fine"])
        cycles = dco.advance(20e-9)
        frequencies.append(cycles / 20e-9)
        if out["align"]:
            phase = plant.phase16_s
        else:
            phase += (out["n"] - cycles) / dco.frequency
            phase -= 20e-9 * round(phase / 20e-9)
    return rows, frequencies


def nearest_code(plant, n):
    """Band and fine code whose static frequency is nearest n * 50 MHz, by the search rule."""
    target = n * 50e6
    band = max([b for b in range(16) if plant.frequency(b, BAND_FINE) <= target] or [0])
    fine = min(range(256), key=lambda code: abs(plant.frequency(band, code) - target))
    return band, fine


def tuned_code(plant, band, n):
    """Fine code with fraction whose dither between the two codes around
    n * 50 MHz averages to that frequency, in band."""
    target = n * 50e6
    below = [code for code in range(255) if plant.frequency(band, code) <= target < plant.frequency(band, code + 1)]
    if not below:
        raise ValueError(f"band {band} does not reach {target / 1e6:.1f} MHz between two fine codes")
    code = below[0]
    low, high = plant.frequency(band, code), plant.frequency(band, code + 1)
    return code + (target - low) / (high - low)


# PRESET CASES
# The integrator starts on the preset. A preset half an LSB off the tuned
# code is what an integer preset can cost, and its static phase error of
# 0.5 / Kp taps decays with the loop's slow mode of about Kp / Ki cycles.
PRESET_CASE_CYCLES = 600        # about 9 Kp / Ki at the register defaults
PRESET_CASE_OFFSETS = {"exact": 0.0, "plus_half": 0.5, "minus_half": -0.5}
LOCK_JUDGED_CYCLES = 20
LOCK_TAPS = 2
LOCK_FREQUENCY_ERROR = 1e-3


def preset_case(params, offset, cycles=PRESET_CASE_CYCLES, step_taps=12):
    """Vectors and frequencies of a lock at N = 16 with the 8.4 preset nearest the tuned
    code plus offset LSB; returns them with the preset and the tuned code."""
    from model.plant import Plant

    plant = Plant(params)
    tuned = tuned_code(plant, plant.lock_band, 16)
    preset = preset_word(tuned + offset)
    rows, frequencies = loop_vectors(params, lock_cycles=cycles, hop_cycles=0, step_taps=step_taps,
                                     preset=preset)
    return rows, frequencies, preset, tuned


def lock_verdict(rows, frequencies, n=16):
    """The loop's lock criterion over the last LOCK_JUDGED_CYCLES cycles of a run:
    every TDC code within LOCK_TAPS of centre, the mean frequency within
    LOCK_FREQUENCY_ERROR of n * 50 MHz and lock asserted. Returns (locked,
    first cycle with lock asserted or None, worst TDC offset, frequency error)."""
    if len(rows) != len(frequencies) or len(rows) < LOCK_JUDGED_CYCLES:
        raise ValueError(f"{len(rows)} vector rows and {len(frequencies)} frequencies, "
                         f"at least {LOCK_JUDGED_CYCLES} of each needed")
    lock_index = RESPONSE_NAMES.index("lock")
    count_index = RESPONSE_NAMES.index("tdc_count")
    tail = rows[-LOCK_JUDGED_CYCLES:]
    worst = max(abs(response[count_index] - CENTRE) for _, response in tail)
    error = sum(frequencies[-LOCK_JUDGED_CYCLES:]) / LOCK_JUDGED_CYCLES / (n * 50e6) - 1.0
    asserted = all(response[lock_index] for _, response in tail)
    first = next((cycle for cycle, (_, response) in enumerate(rows) if response[lock_index]), None)
    locked = asserted and worst <= LOCK_TAPS and abs(error) <= LOCK_FREQUENCY_ERROR
    return locked, first, worst, error


def write_vectors(path, rows):
    with open(path, "w") as handle:
        for stimulus, response in rows:
            handle.write(" ".join(f"{value:x}" for value in stimulus) + " | "
                         + " ".join(str(value) for value in response) + "\n")


def read_vectors(path):
    rows = []
    for number, line in enumerate(open(path), start=1):
        parts = line.split("|")
        if len(parts) != 2:
            raise ValueError(f"vector line {number} has no stimulus and response")
        stimulus = [int(value, 16) for value in parts[0].split()]
        response = [int(value) for value in parts[1].split()]
        if len(stimulus) != 2 + len(STIMULUS_NAMES) or len(response) != len(RESPONSE_NAMES):
            raise ValueError(f"vector line {number} has the wrong number of fields")
        rows.append((stimulus, response))
    if not rows:
        raise ValueError("vector file is empty")
    return rows


# CALIBRATING TOP
HOP_SWITCH_CYCLES = 4
ALIGN_CYCLES = 3
HOP_BOOST_CYCLES = 64
SEARCH_LOCK_LIMIT = 4095
ACQUIRE_LIMIT = 28          # largest count error the filter takes, in div edges
# One div edge short in the hop window is N * 50 MHz / HOP_WINDOW of DCO
# frequency, N * 167 / 2^6 LSB at dco_norm 128. The filter takes it over
# ACQUIRE_CYCLES cycles at Ki = 167 / 2^9 with Kp = 0 and tdc_norm held at
# 128, because the whole gain would overflow the 16-bit gain word. The
# quarter edges of the count error go in on the first ACQUIRE_REST_CYCLES.
ACQUIRE_CYCLES = 8
ACQUIRE_REST_CYCLES = 2
WINDOW_OPEN_CYCLE = 1       # COUNT cycle that reads the TDC of the window's opening edge
WINDOW_CLOSE_CYCLE = HOP_WINDOW + 1
ACQUIRE_GAINS = {"kp_mant": 0, "ki_mant": 167, "ki_shift": 9}

RUN_PHASE = 5
DCO_PHASE = 4


def slot(n):
    """Table entry of N, 8 for an N outside 8 to 16, as band_search.sv indexes it."""
    return n - 8 if 8 <= n <= 16 else 8


def raised_shifts(kp_shift, ki_shift):
    """Gain shifts of a hop's relock: Kp doubled and Ki quadrupled."""
    return (kp_shift - 1 if kp_shift else 0), (ki_shift - 2 if ki_shift > 1 else 0)


class Registers:
    """rtl/regs.sv."""

    CONTROL, KP, KI, STATUS, NORMS, TABLE_SELECT, TABLE, HALF_TAPS, COUNT_SPAN, FRACTION = range(10)

    def __init__(self):
        self.reset()

    def reset(self):
        self.enable = 0
        self.reuse = 0
        self.target_n = 16
        self.kp_mant, self.kp_shift = DEFAULT_GAINS["kp_mant"], DEFAULT_GAINS["kp_shift"]
        self.ki_mant, self.ki_shift = DEFAULT_GAINS["ki_mant"], DEFAULT_GAINS["ki_shift"]
        self.write_error = 0
        self.table_n = 16
        self.table_write = 0
        self.table_band = 0
        self.table_fine = 0
        self.fraction = 0

    @classmethod
    def refused(cls, address, data):
        def n_valid(value):
            return 8 <= value <= 16
        if address == cls.CONTROL:
            return not n_valid((data >> 8) & 0x1F) or bool(data >> 13)
        if address in (cls.KP, cls.KI, cls.TABLE):
            return bool(data >> 12)
        if address == cls.STATUS:
            return False
        if address == cls.TABLE_SELECT:
            return not n_valid(data & 0x1F) or bool(data >> 5)
        if address == cls.FRACTION:
            return bool(data >> 4)
        return True

    def step(self, write, address, data):
        self.table_write = 0
        if write and self.refused(address, data):
            self.write_error = 1
        elif write:
            if address == self.CONTROL:
                self.enable, self.reuse, self.target_n = data & 1, (data >> 1) & 1, (data >> 8) & 0x1F
            elif address == self.KP:
                self.kp_mant, self.kp_shift = data & 0xFF, (data >> 8) & 0xF
            elif address == self.KI:
                self.ki_mant, self.ki_shift = data & 0xFF, (data >> 8) & 0xF
            elif address == self.STATUS:
                if data & 0x10:
                    self.write_error = 0
            elif address == self.TABLE_SELECT:
                self.table_n = data & 0x1F
            elif address == self.TABLE:
                self.table_write = 1
                self.table_band, self.table_fine = (data >> 8) & 0xF, (data & 0xFF) << 4 | self.fraction
                self.fraction = 0
            elif address == self.FRACTION:
                self.fraction = data & 0xF

    def read(self, address, status, stored_band, stored_fine, tdc_norm, dco_norm, half_taps, count_span):
        """read_data of the address; status is the six-bit word the top assembles, stored_fine is 8.4."""
        if address == self.CONTROL:
            return (self.target_n << 8) | (self.reuse << 1) | self.enable
        if address == self.KP:
            return (self.kp_shift << 8) | self.kp_mant
        if address == self.KI:
            return (self.ki_shift << 8) | self.ki_mant
        if address == self.STATUS:
            return ((status >> 4) << 5) | (self.write_error << 4) | (status & 0xF)
        if address == self.NORMS:
            return (dco_norm << 8) | tdc_norm
        if address == self.TABLE_SELECT:
            return self.table_n
        if address == self.TABLE:
            return (stored_band << 8) | stored_fine >> 4
        if address == self.HALF_TAPS:
            return half_taps
        if address == self.COUNT_SPAN:
            return count_span
        if address == self.FRACTION:
            return stored_fine & 0xF
        return 0


class FreqCounter:
    """rtl/freq_counter.sv: step() is a rising edge of ref, div_edge() one of div."""

    SHORT_PERIODS = BAND_WINDOW
    LONG_PERIODS = DCO_WINDOW
    HOP_PERIODS = HOP_WINDOW
    READ_LIMIT = 64

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = "IDLE"
        self.window = 0
        self.periods = 0
        self.waited = 0
        self.cleared = 0
        self.ready_sync = [0, 0]
        self.done = 0
        self.count = 0
        self.window_sync = [0, 0]
        self.counting = 0
        self.edges = 0
        self.held = 0
        self.held_ready = 0

    def step(self, start, long_window, hop_window=0):
        ready = self.ready_sync[1]
        self.ready_sync = [self.held_ready, self.ready_sync[0]]
        self.done = 0
        if self.state == "IDLE":
            if start:
                self.state = "OPEN"
                self.window = 1
                periods = self.LONG_PERIODS if long_window else self.HOP_PERIODS if hop_window else self.SHORT_PERIODS
                self.periods = periods - 1
                self.cleared = 0
        elif self.state == "OPEN":
            if not ready:
                self.cleared = 1
            if self.periods == 0:
                self.state, self.window, self.waited = "READ", 0, 0
            else:
                self.periods -= 1
        elif ready and self.cleared:
            self.state, self.done, self.count = "IDLE", 1, self.held
        elif self.waited == self.READ_LIMIT:
            self.state, self.done, self.count = "IDLE", 1, 0
        else:
            self.waited += 1

    def div_edge(self):
        window, counting = self.window_sync[1], self.counting
        self.window_sync = [self.window, self.window_sync[0]]
        self.counting = window
        if window:
            self.held_ready = 0
            if not counting:
                self.edges = 1
            elif self.edges != 0x1FFF:
                self.edges += 1
        elif counting:
            self.held = self.edges
            self.held_ready = 1


class BandSearch:
    """rtl/band_search.sv: band and fine search, short lock and the code table.

    fine, best_fine and the table's fine codes are 8.4.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = "IDLE"
        self.band_bit = 0
        self.fine_bit = 0
        self.best_band = 0
        self.best_fine = 0
        self.settle = 0
        self.timer = 0
        self.lock_wait = 0
        self.low_side = 0
        self.band = 0
        self.fine = BAND_FINE << 4
        self.align = 0
        self.close = 0
        self.boost = 0
        self.count_start = 0
        self.done = 0
        self.fail = 0
        self.lock_timeout = 0
        self.band_table = [0] * 9
        self.fine_table = [0] * 9

    def read(self, n):
        return self.band_table[slot(n)], self.fine_table[slot(n)]

    def step(self, start, search, short_lock, n, count_done, count, lock, level,
             write=0, write_n=16, write_band=0, write_fine=0):
        state = self.state
        self.count_start = 0
        self.done = 0
        if write and state == "IDLE":
            self.band_table[slot(write_n)] = write_band
            self.fine_table[slot(write_n)] = write_fine
        if state == "IDLE":
            if start:
                self.fail = 0
                self.lock_timeout = 0
                if search:
                    self.state, self.band_bit, self.best_band = "BAND_TRY", 8, 0
                else:
                    self.state = "ALIGN" if short_lock else "FINISH"
                    self.best_band, self.best_fine = self.read(n)
                    self.band, self.fine = self.read(n)
                    self.timer = 0
        elif state == "BAND_TRY":
            self.state = "BAND_WAIT"
            self.band = self.best_band | self.band_bit
            self.fine = BAND_FINE << 4
            self.settle = 0
        elif state in ("BAND_WAIT", "CHECK_SETTLE", "FINE_WAIT"):
            limit = SETTLE_BAND if state == "BAND_WAIT" else SETTLE_FINE
            if self.settle == limit:
                self.state = {"BAND_WAIT": "BAND_COUNT", "CHECK_SETTLE": "CHECK_COUNT",
                              "FINE_WAIT": "FINE_COUNT"}[state]
                self.count_start = 1
            else:
                self.settle += 1
        elif state == "BAND_COUNT":
            if count_done:
                if count <= COUNT_TARGET:
                    self.best_band = self.band
                self.band_bit >>= 1
                self.state = "LOW_CHECK" if self.band_bit == 0 else "BAND_TRY"
        elif state == "LOW_CHECK":
            self.low_side, self.band, self.fine, self.settle = 1, 0, 0, 0
            self.state = "CHECK_SETTLE" if self.best_band == 0 else "HIGH_CHECK"
        elif state == "HIGH_CHECK":
            self.low_side, self.band, self.fine, self.settle = 0, 15, 255 << 4, 0
            self.state = "CHECK_SETTLE" if self.best_band == 15 else "FINE_TRY"
            self.fine_bit, self.best_fine = 0x80, 0
        elif state == "CHECK_COUNT":
            if count_done:
                if (count > COUNT_TARGET) if self.low_side else (count < COUNT_TARGET):
                    self.fail, self.state = 1, "FINISH"
                else:
                    self.state = "HIGH_CHECK" if self.low_side else "FINE_TRY"
                self.fine_bit, self.best_fine = 0x80, 0
        elif state == "FINE_TRY":
            self.state = "FINE_WAIT"
            self.band = self.best_band
            self.fine = ((self.best_fine >> 4) | self.fine_bit) << 4
            self.settle = 0
        elif state == "FINE_COUNT":
            if count_done:
                if count <= COUNT_TARGET:
                    self.best_fine = self.fine
                last = self.fine_bit == 1
                self.fine_bit >>= 1
                if last:
                    self.state = "ALIGN" if short_lock else "FINISH"
                    self.timer = 0
                else:
                    self.state = "FINE_TRY"
        elif state == "ALIGN":
            self.band, self.fine, self.align = self.best_band, self.best_fine, 1
            timer = self.timer
            self.timer = (timer + 1) & 0xFF
            if timer == ALIGN_CYCLES - 1:
                self.state, self.align, self.close, self.boost = "RELOCK", 0, 1, 1
                self.timer, self.lock_wait = 0, 0
        elif state == "RELOCK":
            boost, lock_wait = self.boost, self.lock_wait
            if self.timer == BOOST_CYCLES:
                self.boost = 0
            else:
                self.timer += 1
            self.lock_wait = (lock_wait + 1) & 0x1FFF
            if (lock and not boost) or lock_wait == SEARCH_LOCK_LIMIT:
                self.state, self.lock_timeout, self.boost, self.lock_wait = "RECORD", int(not lock), 0, 0
        elif state == "RECORD":
            if self.lock_wait & 0x3FF == RECORD_CYCLES:
                self.best_fine = level
                self.state = "FINISH"
            else:
                self.lock_wait = (self.lock_wait + 1) & 0x1FFF
        elif state == "FINISH":
            self.state, self.close, self.boost, self.align, self.done = "IDLE", 0, 0, 0, 1
            if not self.fail:
                self.band_table[slot(n)] = self.best_band
                self.fine_table[slot(n)] = self.best_fine


class Sequencer:
    """rtl/sequencer.sv: bias wait, calibration order, hand-over and the second search."""

    BIAS, IDLE, SEARCH, TDC, DCO, RUN, FAILED, SEARCH_AGAIN = range(8)

    def __init__(self):
        self.reset()

    def reset(self):
        self.phase = self.BIAS
        self.bias_wait = 0
        self.search_start = 0
        self.search = 0
        self.short_lock = 0
        self.search_n = 16
        self.tdc_start = 0
        self.dco_start = 0
        self.hop_start = 0
        self.running_n = 16
        self.searched_again = 0
        self.cal_done = 0
        self.cal_fail = 0

    def step(self, enable, reuse, target_n, search_done=0, search_fail=0, tdc_done=0, tdc_fail=0,
             dco_done=0, dco_fail=0, hop_busy=0, hop_timeout=0):
        phase, hop_start = self.phase, self.hop_start
        self.search_start = self.tdc_start = self.dco_start = self.hop_start = 0
        if phase == self.BIAS:
            if self.bias_wait == BIAS_WAIT_CYCLES - 1:
                self.phase = self.IDLE
            else:
                self.bias_wait += 1
        elif phase == self.IDLE:
            if enable and reuse and self.cal_done:
                self.phase, self.hop_start, self.running_n = self.RUN, 1, target_n
            elif enable:
                self.phase, self.search_start, self.search, self.short_lock = self.SEARCH, 1, 1, 0
                self.search_n, self.cal_done, self.cal_fail = 16, 0, 0
        elif phase == self.SEARCH:
            if search_done:
                if search_fail:
                    self.phase, self.cal_fail = self.FAILED, 1
                elif self.search and self.search_n == 16:
                    self.phase, self.tdc_start = self.TDC, 1
                elif self.search:
                    self.phase, self.dco_start = self.DCO, 1
                elif self.search_n == 15:
                    self.phase, self.cal_done, self.hop_start, self.running_n = self.RUN, 1, 1, target_n
                else:
                    self.search_start, self.search, self.short_lock = 1, 1, 0
                    self.search_n = 8 if self.search_n == 16 else self.search_n + 1
        elif phase == self.TDC:
            if tdc_done:
                self.phase = self.FAILED if tdc_fail else self.DCO
                self.cal_fail, self.dco_start = tdc_fail, int(not tdc_fail)
        elif phase == self.DCO:
            if dco_done:
                self.phase = self.FAILED if dco_fail else self.SEARCH
                self.cal_fail, self.search_start = dco_fail, int(not dco_fail)
                self.search, self.short_lock = 0, 1
        elif phase == self.RUN:
            if not enable:
                self.phase = self.IDLE
            elif not hop_busy and not hop_start and target_n != self.running_n:
                self.hop_start, self.running_n, self.searched_again = 1, target_n, 0
            elif not hop_busy and not hop_start and hop_timeout and not self.searched_again:
                self.phase, self.search_start, self.search, self.short_lock = self.SEARCH_AGAIN, 1, 1, 1
                self.search_n, self.searched_again = self.running_n, 1
        elif phase == self.SEARCH_AGAIN:
            if search_done:
                self.phase = self.FAILED if search_fail else self.RUN
                self.cal_fail, self.hop_start = search_fail, int(not search_fail)
        elif phase == self.FAILED:
            if not enable:
                self.phase = self.IDLE


class HopSequencer:
    """rtl/hop_sequencer.sv with the frequency acquisition.

    step() is a rising edge of ref and div_edge() one of div. The div side
    loads N, band and fine on one div edge (a falling N one div period
    later). The acquisition counts div edges over HOP_WINDOW reference
    periods on the stored code, moves the code once by the count's error,
    and only then realigns the divider and closes the phase loop.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = "IDLE"
        self.timer = 0
        self.lock_wait = 0
        self.acquire_error = 0
        self.acquire_whole = 0
        self.opening = 0
        self.closing = 0
        self.count_start = 0
        self.load_request = 0
        self.release_request = 0
        self.pending_n, self.pending_band, self.pending_fine, self.pending_code = 16, 0, 0, 0
        self.load_ack_sync = [0, 0]
        self.release_ack_sync = [0, 0]
        self.n_now, self.band_now, self.preset = 16, 0, 0
        self.close = self.boost = self.acquire = self.hold = self.align = 0
        self.tile_sel = self.busy = self.lock_timeout = 0
        # div side
        self.load_sync = [0, 0]
        self.release_sync = [0, 0]
        self.load_ack = self.release_ack = 0
        self.staged = 0
        self.bank_active = 0
        self.bank_n, self.bank_band, self.bank_fine = 16, 0, 0

    @staticmethod
    def edge_quarters(phase_error):
        """Part of a div period since the last div edge at a ref edge, in quarters, from the TDC."""
        if phase_error >= TDC_SPAN:
            return 3
        if phase_error > 0:
            return 4
        if phase_error == 0:
            return 2
        if phase_error > -TDC_SPAN:
            return 0
        return 1

    @staticmethod
    def count_error(count, opening=0, closing=0):
        """Quarter div edges short of HOP_WINDOW, limited to ACQUIRE_LIMIT edges; positive when
        the DCO is slow. opening and closing are edge_quarters() at the window's two ref edges."""
        shortfall = 4 * (HOP_WINDOW - count) + opening - closing
        return max(-4 * ACQUIRE_LIMIT, min(4 * ACQUIRE_LIMIT, shortfall))

    def codes(self, loop_n, loop_band, loop_fine):
        """n, band and fine to the divider and the DACs."""
        if self.bank_active:
            return self.bank_n, self.bank_band, self.bank_fine
        return loop_n, loop_band, loop_fine

    def step(self, start, follow, follow_close, target_n, table_band, table_fine, lock,
             loop_n, loop_band, loop_fine, count_done=0, count=0, phase_error=0):
        state = self.state
        load_acked, release_acked = self.load_ack_sync[1], self.release_ack_sync[1]
        self.load_ack_sync = [self.load_ack, self.load_ack_sync[0]]
        self.release_ack_sync = [self.release_ack, self.release_ack_sync[0]]
        self.count_start = 0
        if state == "IDLE":
            if follow:
                self.n_now, self.band_now, self.close = loop_n, loop_band, follow_close
                self.preset = loop_fine << 4
            elif start:
                self.state, self.busy, self.tile_sel, self.timer, self.lock_timeout = "SELECT_REF", 1, 0, 0, 0
        elif state == "SELECT_REF":
            if self.timer == HOP_SWITCH_CYCLES:
                self.state = "FREEZE"
            else:
                self.timer += 1
        elif state == "FREEZE":
            self.state, self.close, self.boost, self.preset = "LOAD", 0, 0, loop_fine << 4
        elif state == "LOAD":
            self.state = "ADOPT"
            self.pending_n, self.pending_band, self.pending_fine = target_n, table_band, table_fine
            self.pending_code = nearest_fine(table_fine)
            self.load_request ^= 1
        elif state == "ADOPT":
            if load_acked == self.load_request:
                self.state = "RELEASE"
                self.n_now, self.band_now, self.preset = self.pending_n, self.pending_band, self.pending_fine
                self.release_request ^= 1
        elif state == "RELEASE":
            if release_acked == self.release_request:
                self.state, self.close, self.acquire, self.hold, self.count_start = "COUNT", 1, 1, 1, 1
                self.timer = 0
        elif state == "COUNT":
            timer = self.timer
            if timer != 0xFF:
                self.timer = timer + 1
            if timer == WINDOW_OPEN_CYCLE:
                self.opening = self.edge_quarters(phase_error)
            if timer == WINDOW_CLOSE_CYCLE:
                self.closing = self.edge_quarters(phase_error)
            if count_done:
                self.state, self.hold, self.timer = "CORRECT", 0, 0
                shortfall = self.count_error(count, self.opening, self.closing)
                self.acquire_whole = shortfall >> 2
                self.acquire_error = (shortfall >> 2) + (shortfall & 3)
        elif state == "CORRECT":
            timer = self.timer
            self.timer = (timer + 1) & 0xFF
            if timer == ACQUIRE_REST_CYCLES - 1:
                self.acquire_error = self.acquire_whole
            if timer == ACQUIRE_CYCLES - 1:
                self.state, self.hold, self.acquire, self.align, self.timer = "ALIGN", 1, 0, 1, 0
        elif state == "ALIGN":
            timer = self.timer
            self.timer = (timer + 1) & 0xFF
            if timer == ALIGN_CYCLES - 1:
                self.state, self.align, self.close, self.boost = "RELOCK", 0, 1, 1
                self.timer, self.lock_wait = 0, 0
        elif state == "RELOCK":
            boost, lock_wait = self.boost, self.lock_wait
            self.hold = 0
            if self.timer == HOP_BOOST_CYCLES:
                self.boost = 0
            else:
                self.timer += 1
            self.lock_wait = (lock_wait + 1) & 0x1FFF
            if (lock and not boost) or lock_wait == HOP_LOCK_LIMIT:
                self.state, self.lock_timeout, self.boost = "SELECT_DCO", int(not lock), 0
        elif state == "SELECT_DCO":
            self.state, self.tile_sel, self.busy = "IDLE", int(not self.lock_timeout), 0

    def div_edge(self, n):
        """One div rising edge; n is the code the divider sees before it."""
        load, release = self.load_sync[1], self.release_sync[1]
        self.load_sync = [self.load_request, self.load_sync[0]]
        self.release_sync = [self.release_request, self.release_sync[0]]
        if self.staged:
            self.staged, self.bank_n, self.load_ack = 0, self.pending_n, load
        elif load != self.load_ack:
            self.bank_active, self.bank_band, self.bank_fine = 1, self.pending_band, self.pending_code
            if self.pending_n < n:
                self.staged, self.bank_n = 1, n
            else:
                self.bank_n, self.load_ack = self.pending_n, load
        elif release != self.release_ack:
            self.release_ack, self.bank_active = release, 0


class CalibratingLogic:
    """rtl/skytileclock_logic.sv at the reference cycle.

    rising_edge() applies a rising edge of ref with the register write of
    the cycle, div_edge() one div edge after it, and falling_edge() the
    capture of the TDC word. The TDC and DCO normalisations are mirrored by
    their results only, so a run that reaches them raises; `calibrated`
    starts from a completed calibration with the given norms, as the
    replay bench forces it. dco_norm is one factor for every N or a
    mapping from N to its own.
    """

    def __init__(self, calibrated=False, tdc_norm=DEFAULT_TDC_NORM, dco_norm=DEFAULT_DCO_NORM):
        self.calibrated = calibrated
        self.norms = (tdc_norm, dco_norm)
        self.registers = Registers()
        self.sequencer = Sequencer()
        self.counter = FreqCounter()
        self.searcher = BandSearch()
        self.hopper = HopSequencer()
        self.decode = TdcDecode()
        self.filter = LoopFilter()
        self.modulator = SigmaDelta()
        self.detector = LockDetect()
        self.watchdog = Watchdog()
        self.reset()

    def reset(self):
        for part in (self.registers, self.sequencer, self.counter, self.searcher, self.hopper,
                     self.decode, self.filter, self.modulator, self.detector, self.watchdog):
            part.reset()
        self.lost_sync = [0, 0]
        self.falls = 0
        self.tdc_norm = self.norms[0] if self.calibrated else DEFAULT_TDC_NORM
        self.dco_norms = [DEFAULT_DCO_NORM] * 9
        if self.calibrated:
            given = self.norms[1]
            for n in range(8, 17):
                self.dco_norms[slot(n)] = given[n] if isinstance(given, dict) else given
        self.sequencer.cal_done = int(self.calibrated)

    def dco_norm(self, n):
        return self.dco_norms[slot(n)]

    # COMBINATIONAL
    def controls(self):
        """Loop controls of the top's mux, from the state before an edge."""
        hopper, searcher = self.hopper, self.searcher
        if self.sequencer.phase == RUN_PHASE:
            return {"run": hopper.close, "boost": hopper.boost, "acquire": hopper.acquire,
                    "hold": hopper.hold, "preset": hopper.preset, "n": hopper.n_now,
                    "band": hopper.band_now, "align": hopper.align}
        if self.sequencer.phase == DCO_PHASE:
            raise NotImplementedError("the DCO normalisation is mirrored by its result only")
        return {"run": searcher.close, "boost": searcher.boost, "acquire": 0, "hold": 0,
                "preset": searcher.fine, "n": self.sequencer.search_n, "band": searcher.band,
                "align": searcher.align}

    def gains(self, controls):
        registers = self.registers
        if controls["acquire"]:
            return (ACQUIRE_GAINS["kp_mant"], registers.kp_shift,
                    ACQUIRE_GAINS["ki_mant"], ACQUIRE_GAINS["ki_shift"])
        kp_shift, ki_shift = registers.kp_shift, registers.ki_shift
        if controls["boost"]:
            kp_shift, ki_shift = raised_shifts(kp_shift, ki_shift)
        return registers.kp_mant, kp_shift, registers.ki_mant, ki_shift

    def loop_error(self, controls):
        if controls["hold"]:
            return 0
        return self.hopper.acquire_error if controls["acquire"] else self.decode.phase_error

    def read_n(self):
        return self.registers.target_n if self.sequencer.phase == RUN_PHASE else self.registers.table_n

    def status(self):
        hopper = self.hopper
        return ((self.searcher.lock_timeout | hopper.lock_timeout) << 5 | hopper.busy << 4
                | self.lost_sync[1] << 3 | self.detector.lock << 2
                | self.sequencer.cal_fail << 1 | self.sequencer.cal_done)

    def outputs(self, address=0):
        controls = self.controls()
        loop_fine = self.modulator.fine(controls["run"], controls["preset"])
        n, band, fine = self.hopper.codes(controls["n"], controls["band"], loop_fine)
        stored_band, stored_fine = self.searcher.read(self.read_n())
        return {"band": band, "fine": fine, "n": n, "align": controls["align"],
                "tile_sel": self.hopper.tile_sel, "ref_lost": self.watchdog.ref_lost,
                "lock": self.detector.lock, "tdc_count": self.decode.count,
                "read_data": self.registers.read(address, self.status(), stored_band, stored_fine,
                                                 self.tdc_norm, self.dco_norm(self.read_n()), 0, 0)}

    # EDGES
    def rising_edge(self, write=0, address=0, data=0):
        registers, sequencer, searcher, hopper = self.registers, self.sequencer, self.searcher, self.hopper
        controls = self.controls()
        kp_mant, kp_shift, ki_mant, ki_shift = self.gains(controls)
        error = self.loop_error(controls)
        run, preset = controls["run"], controls["preset"]
        code = self.filter.code(run, error, preset)
        level = self.filter.level
        loop_fine = self.modulator.fine(run, preset)
        stored_band, stored_fine = searcher.read(self.read_n())
        lock = self.detector.lock
        phase = sequencer.phase
        counter = self.counter
        search = (searcher.done, searcher.fail)
        hop_state = (hopper.busy, hopper.lock_timeout)
        enable, reuse, target_n = registers.enable, registers.reuse, registers.target_n
        table_write = (registers.table_write, registers.table_n, registers.table_band, registers.table_fine)
        search_close = searcher.close
        sequencer_outputs = (sequencer.search_start, sequencer.search, sequencer.short_lock,
                             sequencer.search_n, sequencer.hop_start)
        count_start = searcher.count_start | hopper.count_start
        count_done, count = counter.done, counter.count

        registers.step(write, address, data)
        sequencer.step(enable, reuse, target_n, search[0], search[1], 0, 0, 0, 0, *hop_state)
        if sequencer.phase in (Sequencer.TDC, Sequencer.DCO):
            raise NotImplementedError("the TDC and DCO normalisations are mirrored by their results only")
        counter.step(count_start, phase == DCO_PHASE, phase == RUN_PHASE)
        search_start, search_flag, short_lock, search_n, hop_start = sequencer_outputs
        searcher.step(search_start, search_flag, short_lock, search_n, count_done, count, lock, level,
                      *table_write)
        hopper.step(hop_start, int(phase != RUN_PHASE), search_close,
                    target_n, stored_band, stored_fine, lock,
                    controls["n"], controls["band"], loop_fine, count_done, count, self.decode.phase_error)
        tdc_norm = DEFAULT_TDC_NORM if controls["acquire"] else self.tdc_norm
        self.filter.step(run, error, controls["n"], kp_mant, kp_shift, ki_mant, ki_shift,
                         tdc_norm, self.dco_norm(controls["n"]), preset)
        self.modulator.step(run, code, preset)
        self.detector.step(int(run and not controls["acquire"] and not controls["hold"]), error)
        self.lost_sync = [self.watchdog.ref_lost, self.lost_sync[0]]

    def div_edge(self):
        controls = self.controls()
        loop_fine = self.modulator.fine(controls["run"], controls["preset"])
        n, _, _ = self.hopper.codes(controls["n"], controls["band"], loop_fine)
        armed = int(self.sequencer.phase == RUN_PHASE)
        self.hopper.div_edge(n)
        self.counter.div_edge()
        self.watchdog.step(self.falls, armed)
        self.falls = 0

    def falling_edge(self, q):
        self.decode.capture(q)
        self.falls += 1

    def step(self, q, div_edges, write=0, address=0, data=0):
        """One reference cycle: rising edge, div_edges div edges, falling edge."""
        self.rising_edge(write, address, data)
        for _ in range(div_edges):
            self.div_edge()
        result = self.outputs(address)
        self.falling_edge(q)
        return result


TOP_STIMULUS_FIELDS = 5
TOP_RESPONSE_NAMES = ("band", "fine", "n", "align", "tile_sel", "ref_lost", "lock", "tdc_count", "read_data")


DCO_NORM_CODES = (64, 192)


def dco_norm_counted(plant, n):
    """dco_norm that calibration forms from its two DCO_WINDOW counts on the band it finds for n."""
    band, _ = nearest_code(plant, n)
    counts = [math.floor(DCO_WINDOW * plant.frequency(band, code) / (n * 50e6)) for code in DCO_NORM_CODES]
    normaliser = DcoNorm()
    norm = normaliser.step(*counts, n=n)
    if normaliser.fail:
        raise ValueError(f"DCO normalisation counts {counts} at N = {n} do not rise")
    return norm


def plant_norms(plant):
    """tdc_norm of the plant's exact TDC step, and the dco_norm that calibration counts for each N."""
    return (min(255, round(128 * plant.tap_s / 34e-12)),
            {n: dco_norm_counted(plant, n) for n in range(8, 17)})


class DividedPlant:
    """DCO, divider and TDC of the plant around the calibrating top, one ref cycle at a time.

    Div edges follow N DCO cycles from the last one, a div edge while align
    is high parks the divider, and the fall of align restarts it on the ref
    edge. The TDC word compares the last div edge with the ref edge.
    """

    PERIOD = 20e-9

    def __init__(self, params):
        from model.plant import Dco, Plant

        self.plant = Plant(params)
        self.dco = Dco(self.plant, 0, BAND_FINE)
        self.now = 0.0
        self.next_div = self.time_for_cycles(16)
        self.last_div = -1.0
        self.parked = False
        self.frequencies = []

    def cycles_in(self, seconds):
        dco = self.dco
        saved = dict(dco.__dict__, pending=list(dco.pending))
        counted = dco.advance(seconds)
        dco.__dict__.update(saved)
        dco.pending = list(saved["pending"])
        return counted

    def time_for_cycles(self, cycles):
        """Time to the end of `cycles` more DCO cycles, by a bracketed secant on a copy of the DCO."""
        low, high = 0.0, cycles / max(self.dco.frequency, 1e6)
        counted_low, counted_high = 0.0, self.cycles_in(high)
        while counted_high < cycles:
            low, counted_low = high, counted_high
            high *= 2.0
            counted_high = self.cycles_in(high)
        guess = high
        for _ in range(30):
            guess = low + (high - low) * (cycles - counted_low) / (counted_high - counted_low)
            counted = self.cycles_in(guess)
            if abs(counted - cycles) < 1e-4:
                break
            if counted < cycles:
                low, counted_low = guess, counted
            else:
                high, counted_high = guess, counted
        return guess

    def advance_to(self, when):
        cycles = self.dco.advance(max(when - self.now, 0.0))
        self.now = max(when, self.now)
        return cycles

    def cycle(self, logic, write=0, address=0, data=0):
        """One ref cycle of logic around the plant; returns the stimulus and response rows."""
        start = self.now
        logic.rising_edge(write, address, data)
        out = logic.outputs(address)
        self.dco.set_code(out["band"], out["fine"])
        if self.parked and not out["align"]:
            self.parked = False
            self.next_div = start + self.time_for_cycles(out["n"])
        edges = 0
        cycles = 0.0
        seen = self.last_div
        while not self.parked and self.next_div < start + self.PERIOD:
            when = self.next_div
            cycles += self.advance_to(when)
            logic.div_edge()
            edges += 1
            self.last_div = when
            if when <= start + self.PERIOD / 2:
                seen = when
            out = logic.outputs(address)
            self.dco.set_code(out["band"], out["fine"])
            if out["align"]:
                self.parked = True
            else:
                self.next_div = when + self.time_for_cycles(out["n"])
        cycles += self.advance_to(start + self.PERIOD)
        self.frequencies.append(cycles / self.PERIOD)
        phase = seen - start
        if seen < start - self.PERIOD / 2:
            phase = 1.0
        q = self.plant.tdc_word(phase)
        response = [out[name] for name in TOP_RESPONSE_NAMES]
        logic.falling_edge(q)
        return [q, edges, write, address, data], response


def top_vectors(params, offset=87, cycles_per_hop=700):
    """Per-cycle inputs and outputs of skytileclock_logic from a completed calibration.

    The table holds the plant's tuned codes for N = 8 and 16 with their
    fractions, the N = 16 entry off by offset, and the top runs a hop to 16,
    to 8 and back to 16.
    """
    model = DividedPlant(params)
    tdc_norm, dco_norm = plant_norms(model.plant)
    logic = CalibratingLogic(calibrated=True, tdc_norm=tdc_norm, dco_norm=dco_norm)
    writes = []
    for n, moved in ((8, 0), (16, offset)):
        band, _ = nearest_code(model.plant, n)
        fine = preset_word(min(max(tuned_code(model.plant, band, n) + moved, 0), 255))
        writes += [(Registers.TABLE_SELECT, n), (Registers.FRACTION, fine & 0xF),
                   (Registers.TABLE, band << 8 | fine >> 4)]
    writes.append((Registers.CONTROL, 16 << 8 | 3))
    schedule = {BIAS_WAIT_CYCLES + 8 + 2 * k: write for k, write in enumerate(writes)}
    hop8 = BIAS_WAIT_CYCLES + 20 + cycles_per_hop
    schedule[hop8] = (Registers.CONTROL, 8 << 8 | 3)
    schedule[hop8 + cycles_per_hop] = (Registers.CONTROL, 16 << 8 | 3)
    rows = []
    for cycle in range(hop8 + 2 * cycles_per_hop):
        address, data = schedule.get(cycle, (Registers.STATUS, 0))
        write = int(cycle in schedule)
        rows.append(model.cycle(logic, write=write, address=address, data=data))
    return rows, model.frequencies, (tdc_norm, dco_norm)


def write_top_vectors(path, rows):
    with open(path, "w") as handle:
        for stimulus, response in rows:
            handle.write(" ".join(f"{value:x}" for value in stimulus) + " | "
                         + " ".join(str(value) for value in response) + "\n")
