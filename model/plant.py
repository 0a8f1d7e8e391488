import json
import math
from pathlib import Path

TDC_TAPS = 32
TDC_CENTRE = 16
FINE_CODES = 256
BANDS = 16


def load_params(path):
    params = json.loads(Path(path).read_text())
    check_params(params)
    return params


def check_params(params):
    for key in ("bands_hz", "lock", "fine_step_hz", "response", "tdc", "divider_delay_s"):
        if key not in params:
            raise KeyError(f"model parameters lack {key}")
    bands = params["bands_hz"]
    if len(bands) != BANDS or any(len(pair) != 2 for pair in bands):
        raise ValueError("bands_hz needs 16 pairs of fine 0 and fine 255 frequencies")
    for low, high in bands:
        if not (0 < low < high) or not math.isfinite(high):
            raise ValueError(f"band ends {low}, {high} are not rising positive frequencies")
    if not params["fine_step_hz"] > 0:
        raise ValueError("fine_step_hz must be positive")
    tdc = params["tdc"]
    if not tdc["tap_s"] > 0:
        raise ValueError("TDC tap must be positive")
    check_response(params["response"])
    if params.get("band_step") is not None:
        check_band_step(params["band_step"])
    for n, entry in params.get("n_bands", {}).items():
        if not 8 <= int(n) <= 16:
            raise ValueError(f"band entry for N = {n} is outside 8 to 16")
        for key in ("band", "fine", "fine_step_hz", "response"):
            if key not in entry:
                raise KeyError(f"band entry for N = {n} lacks {key}")
        if not 0 <= int(entry["band"]) < BANDS or not 0 <= int(entry["fine"]) < FINE_CODES:
            raise ValueError(f"band entry for N = {n} has its code out of range")
        if not entry["fine_step_hz"] > 0:
            raise ValueError(f"fine_step_hz of N = {n} must be positive")
        check_response(entry["response"])


def check_response(response):
    for key in ("delay_s", "lag_s", "slow_fraction", "slow_lag_s"):
        value = response[key]
        if value is None or not math.isfinite(value):
            raise ValueError(f"response {key} is missing or not finite")
    if response["delay_s"] < 0 or response["lag_s"] < 0 or response["slow_lag_s"] < 0:
        raise ValueError("response times must not be negative")


def check_band_step(step):
    for key in ("from", "to", "lags_s", "amplitudes"):
        if key not in step:
            raise KeyError(f"band step lacks {key}")
    for end in ("from", "to"):
        if not 0 <= int(step[end]["band"]) < BANDS or not 0 <= int(step[end]["fine"]) < FINE_CODES:
            raise ValueError(f"band step's {end} code is out of range")
    if int(step["from"]["band"]) == int(step["to"]["band"]):
        raise ValueError("the band step does not change the band")
    lags, amplitudes = step["lags_s"], step["amplitudes"]
    if len(lags) != len(amplitudes) or not lags:
        raise ValueError("the band step needs one amplitude for each lag")
    if not all(math.isfinite(lag) and lag > 0 for lag in lags):
        raise ValueError("band step lags must be positive")
    if not all(math.isfinite(amplitude) for amplitude in amplitudes):
        raise ValueError("band step amplitudes must be finite")


def band_tail(plant, step):
    """(share, lag) of each part of a band step's slow tail, shares of the step.

    The measured step leaves the frequency off its settled value f1 by
    sum a_k exp(-t/lag_k). Scaled by the band part of that step,
    f(b1, c0) - f(b0, c0), each share is s_k = -a_k f1 / (f(b1, c0) - f(b0, c0)),
    so a negative share is an overshoot."""
    if step is None:
        return ()
    (b0, c0), (b1, c1) = ((int(step[end]["band"]), int(step[end]["fine"])) for end in ("from", "to"))
    band_hz = plant.frequency(b1, c0) - plant.frequency(b0, c0)
    if band_hz == 0:
        raise ValueError("the band step's bands have the same frequency")
    settled = plant.frequency(b1, c1)
    return tuple((-amplitude * settled / band_hz, float(lag))
                 for amplitude, lag in zip(step["amplitudes"], step["lags_s"]))


def code_frequencies(table):
    """{code: Hz} of the codes measured about a lock code, rising with the code."""
    if not table:
        return {}
    codes = {int(code): float(value) for code, value in table.items()}
    ordered = sorted(codes)
    if ordered[0] < 0 or ordered[-1] >= FINE_CODES:
        raise ValueError("a measured fine code is out of range")
    values = [codes[code] for code in ordered]
    if not all(value > 0 and math.isfinite(value) for value in values):
        raise ValueError("code frequencies must be positive and finite")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise ValueError("code frequencies do not rise with the code")
    return codes


def carry_excess(carries, step_hz):
    """Carry step less the slope, in LSB of the slope, by the carry's lower code."""
    excess = {}
    for carry in carries:
        code = int(carry["code"])
        if not 0 <= code < FINE_CODES - 1:
            raise ValueError(f"carry code {code} out of range")
        excess[code] = float(carry["step_hz"]) / step_hz - 1.0
    return excess


class Plant:
    """Static tuning and TDC of one corner, from its block measurements."""

    def __init__(self, params):
        check_params(params)
        self.params = params
        self.bands = [(float(low), float(high)) for low, high in params["bands_hz"]]
        self.fine_step_hz = float(params["fine_step_hz"])
        self.lock_band = int(params["lock"]["band"])
        self.lock_fine = int(params["lock"]["fine"])
        self.response = dict(params["response"])
        self.tap_s = float(params["tdc"]["tap_s"])
        self.phase16_s = float(params["tdc"]["phase16_s"])
        self.cal_codes = tuple(int(code) for code in params["tdc"]["cal_codes"])
        self.divider_delay_s = float(params["divider_delay_s"])
        self.bias_settle_s = params.get("bias_settle_s")

        # TUNING OF EACH N
        # N = 16 is the lock band of the top-level keys. Another N with an
        # entry of its own keeps its band's step, carries and response, and
        # any other N falls back on the lock band's.
        self.tunings = {16: {"band": self.lock_band, "fine": self.lock_fine,
                             "fine_step_hz": self.fine_step_hz, "response": self.response,
                             "codes_hz": code_frequencies(params.get("codes_hz"))}}
        for n, entry in params.get("n_bands", {}).items():
            self.tunings[int(n)] = {"band": int(entry["band"]), "fine": int(entry["fine"]),
                                    "fine_step_hz": float(entry["fine_step_hz"]),
                                    "response": dict(entry["response"]),
                                    "codes_hz": code_frequencies(entry.get("codes_hz"))}

        # Carry excess of the lock band serves every band without carries of its own.
        self.carry_excess = carry_excess(params.get("carries", []), self.fine_step_hz)
        self.band_carries = {}
        self.band_responses = {self.lock_band: self.response}
        for entry in params.get("n_bands", {}).values():
            band = int(entry["band"])
            self.band_carries[band] = carry_excess(entry.get("carries", []), float(entry["fine_step_hz"]))
            self.band_responses.setdefault(band, dict(entry["response"]))

        # A band change takes the measured band step's slow tail, in
        # proportion to its size. Parameters without a band step give it none.
        self.band_tail = band_tail(self, params.get("band_step"))

    def tuning(self, n):
        """Band, lock code, fine step and code response measured for N, else the lock band's."""
        return self.tunings.get(n, self.tunings[16])

    def local_step(self, n):
        """Fine step that the loop dithers across at N's lock: between the two
        measured codes about n * 50 MHz on N's band. None where the parameters
        hold no code frequencies."""
        codes = self.tuning(n)["codes_hz"]
        if not codes:
            return None
        target = n * 50e6
        below = [code for code, frequency in codes.items() if frequency <= target and code + 1 in codes]
        if not below:
            raise ValueError(f"no measured pair of codes brackets {target / 1e6:.0f} MHz at N = {n}")
        code = max(below)
        if codes[code + 1] < target:
            raise ValueError(f"no measured pair of codes brackets {target / 1e6:.0f} MHz at N = {n}")
        return codes[code + 1] - codes[code]

    def response_of(self, band):
        return self.band_responses.get(band, self.response)

    def slope(self, band):
        low, high = self.bands[band]
        return (high - low) / (FINE_CODES - 1)

    def frequency(self, band, fine):
        if not 0 <= band < BANDS or not 0 <= fine < FINE_CODES:
            raise ValueError(f"code {band}, {fine} out of range")
        low, _ = self.bands[band]
        carries = self.band_carries.get(band, self.carry_excess)
        excess = sum(value for code, value in carries.items() if code < fine)
        return low + self.slope(band) * (fine + excess)

    # TDC
    def tdc_count(self, phase_s):
        """Count for a divider edge late by phase_s against the reference."""
        count = math.floor(TDC_CENTRE + (phase_s - self.phase16_s) / self.tap_s)
        return min(max(count, 0), TDC_TAPS)

    def tdc_word(self, phase_s):
        return (1 << self.tdc_count(phase_s)) - 1

    def calibration_words(self):
        return tuple((1 << code) - 1 for code in self.cal_codes)

    def half_period_taps(self):
        return self.cal_codes[1] - self.cal_codes[0]


class Dco:
    """DCO frequency following code changes through the measured delay and lags.

    A code change moves the static frequency after delay_s. Of a fine step
    the share 1 - slow_fraction arrives with lag_s and the rest with
    slow_lag_s, so a negative slow_fraction is an overshoot that decays over
    the slow lag. Of a band step each share s_k of the plant's band tail
    arrives with its own lag, and the rest with lag_s.
    """

    def __init__(self, plant, band, fine):
        self.plant = plant
        self.time = 0.0
        self.offset_hz = 0.0
        self.reset(band, fine)

    def reset(self, band, fine):
        self.band, self.fine = band, fine
        self.target_hz = self.plant.frequency(band, fine)
        self.fast_hz = 0.0                      # deviations from target
        self.slow_hz = 0.0
        self.tail_hz = (0.0,) * len(self.plant.band_tail)   # a tuple, so that copies of the state never share it
        self.pending = []                       # (time, step in Hz, slow share, band step)

    @property
    def frequency(self):
        return self.target_hz + self.fast_hz + self.slow_hz + sum(self.tail_hz) + self.offset_hz

    def set_code(self, band, fine):
        plant = self.plant
        band_step = plant.frequency(band, self.fine) - plant.frequency(self.band, self.fine)
        fine_step = plant.frequency(band, fine) - plant.frequency(band, self.fine)
        self.band, self.fine = band, fine
        response = plant.response_of(band)
        when = self.time + response["delay_s"]

        if band_step:
            self.pending.append((when, band_step, 0.0, True))
        if fine_step:
            self.pending.append((when, fine_step, response["slow_fraction"], False))

    def _apply(self, step, share, band):
        tail = self.plant.band_tail if band else ()
        self.target_hz += step
        self.fast_hz -= (1.0 - share - sum(part for part, _ in tail)) * step
        self.slow_hz -= share * step
        if tail:
            self.tail_hz = tuple(value - part * step for value, (part, _) in zip(self.tail_hz, tail))

    def _relax(self, seconds):
        cycles = (self.target_hz + self.offset_hz) * seconds
        response = self.plant.response_of(self.band)
        for name, tau in (("fast_hz", response["lag_s"]), ("slow_hz", response["slow_lag_s"])):
            deviation = getattr(self, name)
            if tau > 0:
                decay = math.exp(-seconds / tau)
                cycles += deviation * tau * (1.0 - decay)
                setattr(self, name, deviation * decay)
            else:
                setattr(self, name, 0.0)
        decays = [math.exp(-seconds / lag) for _, lag in self.plant.band_tail]
        for value, (_, lag), decay in zip(self.tail_hz, self.plant.band_tail, decays):
            cycles += value * lag * (1.0 - decay)
        self.tail_hz = tuple(value * decay for value, decay in zip(self.tail_hz, decays))
        self.time += seconds
        return cycles

    def advance(self, seconds):
        """DCO cycles elapsed over the next seconds."""
        if seconds < 0:
            raise ValueError("time runs forwards")
        end = self.time + seconds
        cycles = 0.0
        while self.pending and self.pending[0][0] <= end:
            when, step, share, band = self.pending.pop(0)
            cycles += self._relax(max(when - self.time, 0.0))
            self._apply(step, share, band)
        cycles += self._relax(end - self.time)
        self.time = end
        return cycles

    def time_for_cycles(self, cycles):
        """Time from now until `cycles` more DCO cycles, without advancing the state."""
        saved = dict(self.__dict__, pending=list(self.pending))
        seconds = cycles / self.frequency
        for _ in range(4):
            counted = self.advance(seconds)
            self.__dict__.update(saved)
            self.pending = list(saved["pending"])
            seconds += (cycles - counted) / self.frequency
        return seconds
