import math

import numpy as np

from model import logic
from model.plant import Dco, Plant

REF_HZ = 50e6
REF_PERIOD_S = 1.0 / REF_HZ

# The reference's rms edge jitter is the jitter budget's reference line of the
# architecture, because no bench measures the reference source. A parameter
# file may give its own as noise.reference_jitter_s.
REFERENCE_JITTER_S = 1e-12


# NORMALISATION
DCO_NORM_CODES = (64, 192)


def tdc_norm_from_codes(cal_codes):
    """tdc_norm of the logic for settled calibration codes, the same on every sample."""
    normaliser = logic.TdcNorm()
    norm = normaliser.step([cal_codes[0]] * logic.CAL_SAMPLES, [cal_codes[1]] * logic.CAL_SAMPLES)
    if normaliser.fail:
        raise ValueError(f"calibration codes {cal_codes} give no half period")
    return norm


def dco_norm_from_counts(count_low, count_high):
    normaliser = logic.DcoNorm()
    norm = normaliser.step(count_low, count_high)
    if normaliser.fail:
        raise ValueError(f"DCO normalisation counts {count_low}, {count_high} do not rise")
    return norm


def div_count(frequency_hz, n, window=logic.DCO_WINDOW):
    return math.floor(window * frequency_hz / (n * REF_HZ))


def normalisation(plant):
    """(tdc_norm, dco_norm) as the logic forms them from the plant's calibration."""
    band = plant.lock_band
    counts = [div_count(plant.frequency(band, code), 16) for code in DCO_NORM_CODES]
    return tdc_norm_from_codes(plant.cal_codes), dco_norm_from_counts(*counts)


# NOISE SEQUENCES
def interpolate_psd(table, frequencies):
    """Log-log interpolation of [[f, psd], ...], held flat in slope beyond the ends."""
    if not table:
        return np.zeros_like(frequencies)
    points = np.array(sorted(table), dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or np.any(points <= 0) or not np.all(np.isfinite(points)):
        raise ValueError("noise table needs positive finite [f, psd] pairs")
    log_f, log_s = np.log(points[:, 0]), np.log(points[:, 1])
    x = np.log(frequencies)
    if len(points) == 1:
        return np.full_like(frequencies, points[0, 1])
    inside = np.interp(x, log_f, log_s)
    low_slope = (log_s[1] - log_s[0]) / (log_f[1] - log_f[0])
    high_slope = (log_s[-1] - log_s[-2]) / (log_f[-1] - log_f[-2])
    inside = np.where(x < log_f[0], log_s[0] + low_slope * (x - log_f[0]), inside)
    inside = np.where(x > log_f[-1], log_s[-1] + high_slope * (x - log_f[-1]), inside)
    return np.exp(inside)


def ring_frequency_psd(ring, centre_hz, frequencies):
    """One-sided frequency-noise PSD (Hz^2/Hz) of the free ring from L(f)."""
    white = 10 ** (ring["white_dbc_hz_at_1mhz"] / 10)
    corner = ring.get("flicker_corner_hz", 0.0) or 0.0
    phase_ssb = white * (1e6 / frequencies) ** 2 * (1 + corner / frequencies)
    scale = centre_hz / 800e6                   # the table is at the 800 MHz code
    return 2 * phase_ssb * frequencies ** 2 * scale ** 2


def control_frequency_psd(noise, centre_hz, frequencies):
    """Frequency-noise PSD from the fractional tail-current noise of the control path."""
    control = noise["control"]
    current = sum(interpolate_psd(control.get(name, []), frequencies)
                  for name in ("bias", "dacs", "vtoi", "mirror"))
    gain = noise["frequency_per_current"] * centre_hz
    return gain ** 2 * current


def swing_frequency_psd(noise, centre_hz, frequencies):
    """Frequency-noise PSD from the fractional noise of the set swing and the
    measured d ln f / d ln V (about -0.57 at tt, not the -1 of f = I/(C V)).

    The measured swing already carries the replica loop's roll-off, because
    its noise was taken at pgate through the loop.
    """
    swing = noise["swing"]
    sensitivity = swing["frequency_per_swing"]
    if not (math.isfinite(sensitivity) and sensitivity != 0):
        raise ValueError("the frequency's sensitivity to the swing must be finite and not zero")
    fractional = sum(interpolate_psd(table, frequencies) for table in swing["groups"].values())
    return (sensitivity * centre_hz) ** 2 * fractional


def shaped_sequence(psd, count, rate, rng):
    """Real sequence whose one-sided PSD is psd(f), sampled at rate."""
    frequencies = np.fft.rfftfreq(count, 1.0 / rate)
    density = np.zeros_like(frequencies)
    density[1:] = psd(frequencies[1:])
    amplitude = np.sqrt(density * count * rate / 4)
    spectrum = amplitude * (rng.standard_normal(len(frequencies)) + 1j * rng.standard_normal(len(frequencies)))
    spectrum[0] = 0
    if count % 2 == 0:
        spectrum[-1] = amplitude[-1] * math.sqrt(2) * rng.standard_normal()
    return np.fft.irfft(spectrum, n=count)


def reference_jitter(noise):
    return noise.get("reference_jitter_s", REFERENCE_JITTER_S)


SOURCES = ("ring", "control", "swing", "reference")


def noise_sequences(noise, centre_hz, count, seed, sources=SOURCES):
    """Per-period frequency offsets (Hz) of the DCO and reference edge offsets (s)."""
    rng = np.random.default_rng(seed)
    frequency = np.zeros(count)
    reference = np.zeros(count)
    if noise is None:
        return frequency, reference
    if "ring" in sources and noise.get("ring"):
        frequency += shaped_sequence(lambda f: ring_frequency_psd(noise["ring"], centre_hz, f),
                                     count, REF_HZ, rng)
    if "control" in sources and noise.get("control"):
        frequency += shaped_sequence(lambda f: control_frequency_psd(noise, centre_hz, f),
                                     count, REF_HZ, rng)
    if "reference" in sources:
        reference = reference_jitter(noise) * rng.standard_normal(count)
    # Drawn last, so a file without the swing loop keeps its earlier sequences.
    if "swing" in sources and noise.get("swing"):
        frequency += shaped_sequence(lambda f: swing_frequency_psd(noise, centre_hz, f),
                                     count, REF_HZ, rng)
    return frequency, reference


# CLOSED LOOP
class Loop:
    """The loop at the reference rate: TDC, logic, DCO and divider."""

    def __init__(self, params, n=16, band=None, preset=None, registers=None,
                 phase_s=0.0, enable=True):
        self.params = params
        self.plant = Plant(params)
        self.n = n
        band = self.plant.lock_band if band is None else band
        preset = self.plant.lock_fine if preset is None else preset
        tdc_norm, dco_norm = normalisation(self.plant)
        fine_preset = logic.preset_word(preset)
        preset = logic.nearest_fine(fine_preset)
        settings = {"band_set": band, "fine_preset": fine_preset, "n_set": n,
                    "tdc_norm": tdc_norm, "dco_norm": dco_norm, **logic.DEFAULT_GAINS}
        settings.update(registers or {})
        self.logic = logic.LoopLogic(**settings)
        self.dco = Dco(self.plant, band, preset)
        self.enable = int(enable)
        self.cycle = 0
        self.total_cycles = 0.0
        self.reference_offset_s = 0.0
        self.frequency_noise = None
        self.reference_noise = None

        # Divider edge phase_s late against the first reference edge, with
        # the divider delay included in phase_s.
        self.cycles_to_edge = (phase_s - self.plant.divider_delay_s) * self.dco.frequency

    def preset_locked(self):
        """Logic state of a loop already closed at its preset, gain pipeline filled."""
        preset = self.logic.registers["fine_preset"]
        for _ in range(3):
            self.logic.rising_edge(1)
            self.logic.decode.capture(self.plant.tdc_word(0.0))
        self.logic.filter.integral = preset << (logic.FRAC - 4)
        self.logic.modulator.residue = logic.SigmaDelta.HALF
        self.logic.modulator.fine_reg = logic.nearest_fine(preset)
        self.logic.decode.count = logic.CENTRE
        self.dco.reset(self.logic.registers["band_set"], logic.nearest_fine(preset))

    def inject(self, frequency_hz, reference_s):
        self.frequency_noise = np.asarray(frequency_hz, dtype=float)
        self.reference_noise = np.asarray(reference_s, dtype=float)

    def divider_phase(self):
        """Time by which the divider edge follows the reference edge now."""
        half = self.n / 2
        while self.cycles_to_edge < -half:
            self.cycles_to_edge += self.n
        while self.cycles_to_edge >= half:
            self.cycles_to_edge -= self.n
        return self.cycles_to_edge / self.dco.frequency + self.plant.divider_delay_s

    def step(self, **registers):
        """One reference edge: TDC, logic, then the DCO over the next period."""
        phase = self.divider_phase()
        word = self.plant.tdc_word(phase)
        outputs = self.logic.step(self.enable, word, **registers)
        self.n = outputs["n"]
        self.dco.set_code(outputs["band"], outputs["fine"])

        # next period, with the reference edge moved by its own jitter
        k = self.cycle
        if self.frequency_noise is not None and k < len(self.frequency_noise):
            self.dco.offset_hz = self.frequency_noise[k]
        next_offset = 0.0
        if self.reference_noise is not None and k + 1 < len(self.reference_noise):
            next_offset = self.reference_noise[k + 1]
        elapsed = self.dco.advance(REF_PERIOD_S + next_offset - self.reference_offset_s)
        self.reference_offset_s = next_offset
        self.total_cycles += elapsed
        self.cycles_to_edge += self.n - elapsed
        self.cycle += 1
        return {"phase_s": phase, "count": self.plant.tdc_count(phase), **outputs}

    def output_phase(self, centre_hz):
        """Output time error against an ideal clock at centre_hz, s, positive when early."""
        ideal = centre_hz * (self.cycle * REF_PERIOD_S)
        return (self.total_cycles - self.dco.frequency * self.reference_offset_s - ideal) / centre_hz

    def run(self, cycles, **registers):
        return [self.step(**registers) for _ in range(cycles)]
