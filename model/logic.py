# REGISTER DEFAULTS
DEFAULT_GAINS = {"kp_mant": 176, "kp_shift": 12, "ki_mant": 22, "ki_shift": 15}
DEFAULT_TDC_NORM = 128
DEFAULT_DCO_NORM = 128

FRAC = 12
TOP = (256 << FRAC) - 1
CENTRE = 16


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

    def code(self, run, phase_error, preset):
        """Filter output in 8.4 format, as seen between two rising edges."""
        if not run:
            return preset << 4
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
            integral = preset << FRAC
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


class SigmaDelta:
    """First-order sigma-delta from the 8.4 code to the 8-bit fine code."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.residue = 0
        self.fine_reg = 0

    def fine(self, run, preset):
        return self.fine_reg if run else preset

    def step(self, run, code, preset):
        if not run:
            self.residue = 0
            self.fine_reg = preset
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
        self.registers = {"band_set": 7, "fine_preset": 128, "n_set": 16,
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
BIAS_WAIT_CYCLES = 2048     # ref cycles from reset to the first count window
BAND_WINDOW = 128           # ref periods a count window lasts in band and fine search
DCO_WINDOW = 1024           # ref periods a count window lasts in the DCO normalisation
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
    """rtl/dco_norm.sv result from the counts at fine 64 and 192."""

    NUMERATOR = 12583       # 2 * 128 * 0.3 MHz * 1024 * 128 / (16 * 50 MHz)

    def __init__(self):
        self.reset()

    def reset(self):
        self.span = 0
        self.norm = DEFAULT_DCO_NORM
        self.fail = 0

    def step(self, count_low, count_high):
        span = (count_high - count_low) & 0x1FFF
        self.span = span
        if span == 0 or span >> 12:
            self.fail = 1
            return self.norm
        self.fail = 0
        quotient = (self.NUMERATOR + span) // (2 * span)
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


def loop_vectors(params, lock_cycles=200, hop_cycles=1000, step_taps=12, hop_n=8):
    """Per-cycle inputs and outputs of pll_logic closed around the plant.

    A lock at N = 16 from a divider-late phase step, then a hop: the loop is
    opened for three cycles with N, band and fine set to the hop's entry and
    closed again from a realigned divider.
    """
    from model.plant import Dco, Plant

    plant = Plant(params)
    band, fine = plant.lock_band, plant.lock_fine
    registers = {"band_set": band, "fine_preset": fine, "n_set": 16,
                 "tdc_norm": min(255, round(128 * plant.tap_s / 34e-12)),
                 "dco_norm": min(255, round(128 * 0.3e6 / plant.slope(band))), **DEFAULT_GAINS}
    hop_band, hop_fine = nearest_code(plant, hop_n)
    loop = LoopLogic(**registers)
    dco = Dco(plant, band, fine)
    phase = step_taps * plant.tap_s + plant.phase16_s
    rows = []
    for cycle in range(lock_cycles + hop_cycles):
        enable = 1
        if lock_cycles <= cycle < lock_cycles + 3:
            enable = 0
            registers.update(band_set=hop_band, fine_preset=hop_fine, n_set=hop_n)
        q = plant.tdc_word(phase)
        out = loop.step(enable, q, **registers)
        rows.append(([enable, q] + [registers[name] for name in STIMULUS_NAMES],
                     [out[name] for name in RESPONSE_NAMES]))
        dco.set_code(out["band"], out["fine"])
        cycles = dco.advance(20e-9)
        if out["align"]:
            phase = plant.phase16_s
        else:
            phase += (out["n"] - cycles) / dco.frequency
            phase -= 20e-9 * round(phase / 20e-9)
    return rows


def nearest_code(plant, n):
    """Band and fine code whose static frequency is nearest n * 50 MHz, by the search rule."""
    target = n * 50e6
    band = max([b for b in range(16) if plant.frequency(b, BAND_FINE) <= target] or [0])
    fine = min(range(256), key=lambda code: abs(plant.frequency(band, code) - target))
    return band, fine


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
