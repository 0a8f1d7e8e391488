import copy
import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor

import numpy as np
from scipy import signal

from model import logic
from model.loop import (REF_HZ, REF_PERIOD_S, SOURCES, Loop, control_frequency_psd, noise_sequences,
                        normalisation, reference_jitter, ring_frequency_psd, swing_frequency_psd)
from model.plant import Plant

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 25e6
JITTER_CYCLES = 1 << 17
JITTER_SEGMENT = 1 << 14            # 3.05 kHz bins, below the 10 kHz band edge
JITTER_SETTLE = 2000
HOP_ERRORS_LSB = (-87, -21, -3, 3, 21, 87)
HOP_PHASES = 16
HOP_DIRECTIONS = ((8, 16), (16, 8))   # start N and N of the up and down hops
HOP_CYCLES = 1000
HOP_LOCK_CYCLES = 200               # locked at the starting N before the hop
HOP_START_LIMIT = 20000
SETTLE_TOLERANCE = 1e-3
HOLDOVER_S = 100e-6
HOP_END_PHASES = 4                  # restart phases of the hops that lose the reference as they end
HOP_END_LOCK_CYCLES = 2500          # locked at N = 8 before the hop, so the first hop's band tail is spent
HOP_END_AVERAGE = 10                # reference periods before the loss that give the held frequency's target


# CASES
def held_case(hold, function, *case):
    with hold():
        return function(*case)


def each_case(function, cases, workers=1, hold=None):
    """[function(*case) for case in cases], in worker processes when workers > 1,
    each case inside the context that hold() gives when hold is given (a core
    of the machine, in the model bench).

    Every case starts from the parameters alone and draws no random numbers,
    so the results are the same whatever the number of workers."""
    cases = list(cases)
    if hold is not None:
        function, cases = held_case, [(hold, function, *case) for case in cases]
    if workers <= 1 or len(cases) < 2:
        return [function(*case) for case in cases]
    with ProcessPoolExecutor(min(workers, len(cases)), mp_context=multiprocessing.get_context("fork")) as pool:
        return list(pool.map(function, *zip(*cases)))


# LINEAR LOOP
_RESPONSES = {}                     # fine-code response on the last grid, which every gain shares


def response_taps(response, period=REF_PERIOD_S, longest=6000):
    """Period-averaged frequency per unit code step held from time 0, as differences."""
    delay = response["delay_s"]
    parts = [(1.0 - response["slow_fraction"], response["lag_s"]),
             (response["slow_fraction"], response["slow_lag_s"])]
    span = max(tau for _, tau in parts)
    count = min(longest, int(math.ceil((delay + 12 * span) / period)) + 2)
    edges = np.arange(count + 1) * period
    averages = np.zeros(count)
    for share, tau in parts:
        start = np.maximum(edges[:-1], delay)
        stop = np.maximum(edges[1:], delay)
        if tau > 0:
            integral = (stop - start) - tau * (np.exp(-(start - delay) / tau) - np.exp(-(stop - delay) / tau))
        else:
            integral = stop - start
        averages += share * integral / period
    taps = np.diff(np.concatenate(([0.0], averages)))
    taps[-1] += 1.0 - averages[-1]
    return taps


def norms(plant):
    """tdc_norm from the calibration codes and the dco_norm that calibration counts for each N."""
    tdc_norm, _ = normalisation(plant)
    return tdc_norm, {n: logic.dco_norm_counted(plant, n) for n in range(8, 17)}


def gains(params, n, registers=None):
    """(Kp, Ki) in fine LSB per TDC step as the logic forms them for N at this corner."""
    plant = Plant(params)
    tdc_norm, dco_norms = norms(plant)
    settings = {**logic.DEFAULT_GAINS, "tdc_norm": tdc_norm, "dco_norm": dco_norms[n]}
    settings.update(registers or {})
    kp_word, ki_word = logic.gain_words(settings["kp_mant"], settings["kp_shift"],
                                        settings["ki_mant"], settings["ki_shift"], n,
                                        settings["tdc_norm"], settings["dco_norm"])
    return kp_word / (1 << logic.FRAC), ki_word / (1 << logic.FRAC)


class LinearLoop:
    """z-domain loop at the reference rate, error in TDC steps, code in fine LSB.

    L(z) = G P(z) C(z) z^-1 / (z - 1), with C(z) = Kp + Ki / (z - 1), G the
    phase moved by one LSB over one period in TDC steps, and P(z) the fine
    code's period-averaged response with its delay and lags. The step and
    the response are those measured on N's own band where the parameters
    hold them. The step is the one at the lock code where the parameters
    hold the codes about it, which must then lie on the band that the
    logic's search picks, the band its normalisation is counted on.
    """

    def __init__(self, params, n, registers=None, kp=None, ki=None):
        plant = Plant(params)
        tuning = plant.tuning(n)
        self.params = params
        self.n = n
        self.tap_s = plant.tap_s
        self.step_hz = plant.local_step(n)
        if self.step_hz is None:
            self.step_hz = tuning["fine_step_hz"]
        else:
            band, _ = band_search(plant, n)
            if band != tuning["band"]:
                raise ValueError(f"the logic's search picks band {band} for N = {n}, but the step was"
                                 f" measured on band {tuning['band']}")
        self.centre_hz = n * REF_HZ
        self.g = self.step_hz / (n * REF_HZ ** 2 * self.tap_s)
        if kp is None or ki is None:
            kp, ki = gains(params, n, registers)
        self.kp, self.ki = kp, ki
        self.response_params = dict(tuning["response"])
        self.taps = response_taps(tuning["response"])

    def z(self, frequencies):
        return np.exp(2j * np.pi * np.asarray(frequencies) / REF_HZ)

    def response(self, frequencies):
        frequencies = np.asarray(frequencies, dtype=float)
        key = (tuple(sorted(self.response_params.items())), frequencies.tobytes())
        if key not in _RESPONSES:
            w = 2 * np.pi * frequencies / REF_HZ
            index = np.arange(len(self.taps))
            _RESPONSES.clear()
            _RESPONSES[key] = np.exp(-1j * np.outer(w, index)) @ self.taps
        return _RESPONSES[key]

    def open_loop(self, frequencies):
        z = self.z(frequencies)
        filter_ = self.kp + self.ki / (z - 1)
        return self.g * self.response(frequencies) * filter_ / (z * (z - 1))

    def closed_loop(self, frequencies):
        loop = self.open_loop(frequencies)
        return loop / (1 + loop)

    def error_transfer(self, frequencies):
        return 1 / (1 + self.open_loop(frequencies))


def grid(points=3000):
    return np.logspace(3, math.log10(REF_HZ / 2 * 0.999), points)


def bandwidth_and_peaking(linear):
    """(-3 dB bandwidth in Hz, peaking in dB) of the closed loop."""
    frequencies = grid()
    gain_db = 20 * np.log10(np.abs(linear.closed_loop(frequencies)))
    peaking = max(0.0, float(gain_db.max()))
    after = np.nonzero(gain_db < -3.0103)[0]
    if len(after) == 0:
        raise ValueError("closed loop does not fall 3 dB below the Nyquist frequency")
    i = after[0]
    if i == 0:
        raise ValueError("closed loop is already 3 dB down at the lowest frequency")
    fraction = (-3.0103 - gain_db[i - 1]) / (gain_db[i] - gain_db[i - 1])
    bandwidth = math.exp(math.log(frequencies[i - 1]) + fraction * math.log(frequencies[i] / frequencies[i - 1]))
    return bandwidth, peaking


def stable(linear, cycles=8000):
    """Closed-loop impulse response decays, from the characteristic series in z^-1.

    The loop's denominator is (1 - w)^2 + g w^2 (Kp + (Ki - Kp) w) P(w) with
    w = z^-1, and its reciprocal series must die away.
    """
    characteristic = np.zeros(len(linear.taps) + 4)
    characteristic[:3] = [1.0, -2.0, 1.0]
    feedback = linear.g * np.convolve([linear.kp, linear.ki - linear.kp], linear.taps)
    characteristic[2:2 + len(feedback)] += feedback
    tail = characteristic[1:][::-1]
    series = np.zeros(cycles)
    series[0] = 1.0
    for k in range(1, cycles):
        history = series[max(0, k - len(tail)):k]
        series[k] = -np.dot(tail[len(tail) - len(history):], history)
        if abs(series[k]) > 1e6:
            return False
    last = np.abs(series[-cycles // 4:]).max()
    return bool(last < 1e-3 * np.abs(series).max())


# GAIN SEARCH
def centring_gains(params, target_hz=1.9e6, peaking_db=1.0, ratios=(32, 48, 64, 96, 128)):
    """Register gains nearest a bandwidth target at N = 8 and 16 within a peaking cap.

    params is one corner's parameters or a list of corners, which share the gains.

    Kp runs over every mantissa and shift, and Ki takes the mantissa at
    shift 15 nearest each Kp/Ki ratio.
    """
    corners = params if isinstance(params, (list, tuple)) else [params]
    best = None
    for kp_shift in range(6, 16):
        for kp_mant in range(32, 256):
            for ratio in ratios:
                ki_mant = round(kp_mant * 2 ** (15 - kp_shift) / ratio)
                if not 1 <= ki_mant <= 255:
                    continue
                registers = {"kp_mant": kp_mant, "kp_shift": kp_shift,
                             "ki_mant": ki_mant, "ki_shift": 15}
                deviation, peak = 0.0, 0.0
                for corner in corners:
                    for n in (8, 16):
                        try:
                            bandwidth, peaking = bandwidth_and_peaking(LinearLoop(corner, n, registers))
                        except ValueError:
                            deviation = math.inf
                            break
                        deviation = max(deviation, abs(bandwidth - target_hz))
                        peak = max(peak, peaking)
                if peak <= peaking_db and (best is None or deviation < best[0]):
                    best = (deviation, registers)
        if best is not None and best[0] < 0.01 * target_hz:
            break
    if best is None:
        raise ValueError("no register gains meet the peaking cap")
    return best[1]


# JITTER
def output_phase_psd(phases, segment=JITTER_SEGMENT):
    frequencies, density = signal.welch(phases, fs=REF_HZ, window="hann", nperseg=segment,
                                        detrend="linear", scaling="density")
    return frequencies, density


def integrate_band(frequencies, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    frequencies = np.asarray(frequencies)
    density = np.asarray(density)
    if not np.all(np.isfinite(density)):
        raise ValueError("phase noise density is not finite")
    inside = (frequencies >= low) & (frequencies <= high)
    if inside.sum() < 2:
        raise ValueError("integration band holds fewer than two points")
    return float(np.sqrt(np.trapezoid(density[inside], frequencies[inside])))


def simulate_output_phase(params, n=16, cycles=JITTER_CYCLES, seed=1,
                          sources=SOURCES):
    """Output time error per reference period of the bit-exact loop, in lock."""
    loop = Loop(params, n=n)
    loop.preset_locked()
    frequency, reference = noise_sequences(params.get("noise"), loop.n * REF_HZ,
                                           cycles + JITTER_SETTLE, seed, sources)
    loop.inject(frequency, reference)
    loop.run(JITTER_SETTLE)
    centre = n * REF_HZ
    phases = np.empty(cycles)
    for k in range(cycles):
        loop.step()
        phases[k] = loop.output_phase(centre)
    return phases


def jitter_time_domain(params, n=16, cycles=JITTER_CYCLES, seed=1,
                       sources=SOURCES):
    """Integrated rms jitter (s) of the bit-exact loop with the noise injected, an estimate."""
    phases = simulate_output_phase(params, n, cycles, seed, sources)
    frequencies, density = output_phase_psd(phases)
    return integrate_band(frequencies, density), (frequencies, density)


def linear_noise(params, n=16, frequencies=None):
    """Output time-error PSD (s^2/Hz) of each source through the linear loop, an estimate."""
    linear = LinearLoop(params, n)
    f = grid() if frequencies is None else np.asarray(frequencies)
    z = linear.z(f)
    centre = linear.centre_hz
    noise = params.get("noise") or {}
    integrate = (REF_PERIOD_S / centre) ** 2 / np.abs(z - 1) ** 2
    error = np.abs(linear.error_transfer(f)) ** 2
    closed = np.abs(linear.closed_loop(f)) ** 2
    white = 2 / REF_HZ                                  # one-sided density of unit variance
    parts = {}
    if noise.get("ring"):
        parts["ring"] = ring_frequency_psd(noise["ring"], centre, f) * integrate * error
    if noise.get("control"):
        parts["control"] = control_frequency_psd(noise, centre, f) * integrate * error
    if noise.get("swing"):
        parts["swing"] = swing_frequency_psd(noise, centre, f) * integrate * error
    if noise:
        parts["reference"] = reference_jitter(noise) ** 2 * white * closed
    parts["tdc"] = linear.tap_s ** 2 / 12 * white * closed

    # First-order shaping and the DCO's phase integration cancel, leaving a
    # white code error seen through the response and the error transfer.
    step_time = linear.step_hz * REF_PERIOD_S / centre
    parts["sigma_delta"] = (step_time ** 2 / 12 * white * np.abs(linear.response(f)) ** 2 * error)
    return f, parts


def jitter_linear(params, n=16):
    f, parts = linear_noise(params, n)
    each = {name: integrate_band(f, density) for name, density in parts.items()}
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    return total, each


# HOP
def band_search(plant, n):
    """Band and fine code that calibration stores for n, by the band-search rule on static tuning."""
    return logic.nearest_code(plant, n)


class PhasedPlant(logic.DividedPlant):
    """The logic's divided plant, whose divider restarts a set fraction of a DCO period late.

    The first DCO edge after a realigning ref edge comes anywhere within one
    DCO period, and the divider's delay follows it, so each restart adds
    phase_fraction of a cycle and the delay.
    """

    def __init__(self, params, phase_fraction):
        self.phase_fraction = phase_fraction
        self.restarting = False
        super().__init__(params)

    def time_for_cycles(self, cycles):
        if self.restarting:
            self.restarting = False
            return super().time_for_cycles(cycles + self.phase_fraction) + self.plant.divider_delay_s
        return super().time_for_cycles(cycles)

    def cycle(self, logic_top, **write):
        self.restarting = self.parked
        return super().cycle(logic_top, **write)


class HopStartError(ValueError):
    """The loop did not lock at the starting N, so the measured hop never began."""


def hop_run(params, fine_error, phase_fraction, cycles=HOP_CYCLES, start_n=8, n=16,
            lock_cycles=HOP_LOCK_CYCLES):
    """The logic's top from a completed calibration, hopping from start_n to n.

    The top comes out of reset at N = 16 and its first hop goes to start_n,
    where it stays locked for lock_cycles before the hop. The table holds
    the codes of the band-search rule, the entry of n off by fine_error.
    Returns the plant, the top, the cycle of the hop request and that of
    the first hop's request.
    """
    plant = PhasedPlant(params, phase_fraction)
    tdc_norm, dco_norms = norms(plant.plant)
    top = logic.CalibratingLogic(calibrated=True, tdc_norm=tdc_norm, dco_norm=dco_norms)
    start_band, start_fine = band_search(plant.plant, start_n)
    band, fine = band_search(plant.plant, n)
    writes = [(logic.Registers.TABLE_SELECT, start_n), (logic.Registers.TABLE, start_band << 8 | start_fine),
              (logic.Registers.TABLE_SELECT, n),
              (logic.Registers.TABLE, band << 8 | min(max(fine + fine_error, 0), 255)),
              (logic.Registers.CONTROL, start_n << 8 | 3)]
    first = logic.BIAS_WAIT_CYCLES + 8
    schedule = {first + 2 * k: write for k, write in enumerate(writes)}
    first_hop = max(schedule)

    # run at start_n until the first hop has locked and handed the tile back
    locked = 0
    k = 0
    while locked < lock_cycles:
        address, data = schedule.get(k, (logic.Registers.STATUS, 0))
        plant.cycle(top, write=int(k in schedule), address=address, data=data)
        k += 1
        # A first hop that timed out leaves the search of start_n running with
        # the loop locked, so the run waits for the hand-over back to RUN.
        settled = (k > max(schedule) and top.sequencer.phase == logic.RUN_PHASE
                   and not top.hopper.busy and top.hopper.tile_sel and top.detector.lock)
        locked = locked + 1 if settled else 0
        if k > first + HOP_START_LIMIT:
            raise HopStartError(f"the loop did not lock at N = {start_n} before the hop")

    hop = k
    plant.cycle(top, write=1, address=logic.Registers.CONTROL, data=n << 8 | 3)
    for _ in range(cycles - 1):
        plant.cycle(top, write=0, address=logic.Registers.STATUS, data=0)
    return plant, top, hop, first_hop


def hop_case(params, fine_error, phase_fraction, cycles=HOP_CYCLES, start_n=8, n=16):
    """Per-period output frequency from the request of a hop from start_n to n, and from
    the request of the first hop (from N = 16 to start_n) to the hop's request."""
    plant, _, hop, first = hop_run(params, fine_error, phase_fraction, cycles, start_n, n)
    return np.array(plant.frequencies[hop:]), np.array(plant.frequencies[first:hop])


def settle_time(frequencies, target_hz, tolerance=SETTLE_TOLERANCE):
    """Time from the hop edge until the per-period frequency stays within tolerance."""
    frequencies = np.asarray(frequencies)
    if len(frequencies) == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("no finite frequency record")
    outside = np.nonzero(np.abs(frequencies / target_hz - 1) > tolerance)[0]
    if len(outside) and outside[-1] == len(frequencies) - 1:
        return math.inf
    return 0.0 if len(outside) == 0 else (outside[-1] + 1) * REF_PERIOD_S


def hop_outcome(params, fine_error, phase_fraction, start_n, n):
    """hop_case, or None for a hop to the starting N that never locks."""
    try:
        return hop_case(params, fine_error, phase_fraction, start_n=start_n, n=n)
    except HopStartError:
        return None


def hop_settling(params, errors=HOP_ERRORS_LSB, phases=HOP_PHASES, workers=1, hold=None):
    """Worst settling time (s) of the 400 to 800 MHz hops, with every case.

    Over the stored-code errors and the restart phases, each run hops from
    N = 16 out of reset to 8 (the first hop, with its exact entry) and then
    to 16, or out of reset to 16 and then to 8. Cases are keyed ("up",
    error, phase), ("down", error, phase) and ("first", phase).
    """
    runs = [(error, i, name, start_n, n) for error in errors for i in range(phases)
            for name, (start_n, n) in zip(("up", "down"), HOP_DIRECTIONS)]
    outcomes = each_case(hop_outcome, [(params, error, (i + 0.5) / phases, start_n, n)
                                       for error, i, _, start_n, n in runs], workers, hold)
    cases = {}
    for (error, i, name, start_n, n), outcome in zip(runs, outcomes):
        # A hop to the starting N that never locks is a hop that never
        # settles, so the case reads as unsettled rather than stopping the row.
        if outcome is None:
            cases[(name, error, i)] = math.inf
            if start_n == 8:
                cases[("first", i)] = math.inf
            continue
        record, first = outcome
        cases[(name, error, i)] = settle_time(record, n * REF_HZ)
        if start_n == 8:
            first_time = settle_time(first, start_n * REF_HZ)
            cases[("first", i)] = max(first_time, cases.get(("first", i), 0.0))
    up = [value for key, value in cases.items() if key[0] == "up"]
    return max(up), cases


def worst_of(cases, name):
    values = [value for key, value in cases.items() if key[0] == name]
    if not values:
        raise ValueError(f"no {name} hop cases")
    return max(values)


# REFERENCE LOSS AND HOLDOVER
class WatchdogEdges:
    """logic.Watchdog fed edge by edge: falling edges of ref are counted up to the next div edge."""

    def __init__(self):
        self.watchdog = logic.Watchdog()
        self.falls = 0

    @property
    def ref_lost(self):
        return self.watchdog.ref_lost

    def ref_falling(self):
        self.falls += 1

    def div_edge(self, armed):
        self.watchdog.step(self.falls, armed)
        self.falls = 0


def watched_run(loop, watchdog, cycles, armed=1, **registers):
    """Run the loop with the watchdog seeing each div edge and then the falling edge of ref.

    The wrapped divider phase stays within half a reference period, so the
    div edge of a cycle always falls between two falling edges of ref.
    Returns the per-period DCO frequencies.
    """
    frequencies = np.empty(cycles)
    for k in range(cycles):
        if watchdog is not None:
            loop.divider_phase()
            watchdog.div_edge(armed)
        before = loop.total_cycles
        loop.step(**registers)
        if watchdog is not None:
            watchdog.ref_falling()
        frequencies[k] = (loop.total_cycles - before) / REF_PERIOD_S
    return frequencies


def hold(loop, watchdog, holdover_s=HOLDOVER_S):
    """Stop the reference at the loop's next rising edge and run the DCO on its held code.

    Returns the detection time in reference periods from the first missing
    edge and the frequency of every divider period in holdover.
    """
    dco = loop.dco
    time = loop.divider_phase()
    detected = None
    held = []
    while time < holdover_s:
        watchdog.div_edge(1)
        if watchdog.ref_lost and detected is None:
            detected = time / REF_PERIOD_S
        step = dco.time_for_cycles(loop.n)
        dco.advance(step)
        held.append(loop.n / step)
        time += step
    if detected is None:
        raise ValueError("reference loss was never detected")
    return detected, np.array(held)


def refloss_case(params, lost_cycle, n=16, settle=1500, holdover_s=HOLDOVER_S):
    """Detection time in reference periods and the holdover frequency error for one loss.

    The logic stops with the reference, so the fine code is held where the
    last rising edge left it.
    """
    loop = Loop(params, n=n)
    loop.preset_locked()
    watchdog = WatchdogEdges()
    frequencies = watched_run(loop, watchdog, settle + lost_cycle)
    mean = float(np.mean(frequencies[settle - 500:settle]))
    detected, held = hold(loop, watchdog, holdover_s)
    return detected, float(np.max(np.abs(held / mean - 1)))


def hold_top(plant, top, holdover_s=HOLDOVER_S):
    """The reference stops at the plant's next rising edge, and the top's div
    side (watchdog, code bank) runs on every div edge, with the DACs taking
    its codes. Returns the detection time in reference periods from the
    first missing edge and the frequency of every divider period held."""
    missing = plant.now
    dco = plant.dco
    edge = max(plant.next_div, missing)
    detected = None
    held = []
    while edge - missing < holdover_s:
        plant.advance_to(edge)
        top.div_edge()
        out = top.outputs()
        dco.set_code(out["band"], out["fine"])
        if out["ref_lost"] and detected is None:
            detected = (edge - missing) / REF_PERIOD_S
        step = plant.time_for_cycles(out["n"])
        held.append(out["n"] / step)
        edge += step
    if detected is None:
        raise ValueError("reference loss was never detected")
    return detected, np.array(held)


def held_after(plant, top, hop, holdover_s=HOLDOVER_S):
    """Detection time in reference periods and the held frequency's largest
    error against the mean of the last HOP_END_AVERAGE periods, for the
    reference stopped low after the plant's last period."""
    if len(plant.frequencies) - hop < HOP_END_AVERAGE:
        raise ValueError("the reference was lost before the hop's frequency could be averaged")
    before = float(np.mean(plant.frequencies[-HOP_END_AVERAGE:]))
    detected, held = hold_top(plant, top, holdover_s)
    return detected, float(np.max(np.abs(held / before - 1)))


def refloss_at_hop_end(params, phase_fraction, lock_cycles=HOP_END_LOCK_CYCLES, holdover_s=HOLDOVER_S,
                       start_n=8, n=16):
    """Reference lost in the period in which a 400 to 800 MHz hop of the logic's top ends.

    The hop ends on the first reference edge after the hop sequencer has
    started on which it is idle again and lock is asserted. Returns the
    detection time and the held error of held_after.
    """
    plant, top, hop, _ = hop_run(params, 0, phase_fraction, cycles=1, start_n=start_n, n=n,
                                 lock_cycles=lock_cycles)
    started = False
    for _ in range(HOP_CYCLES):
        started = started or bool(top.hopper.busy)
        if started and not top.hopper.busy and top.detector.lock:
            break
        plant.cycle(top, write=0, address=logic.Registers.STATUS, data=0)
    else:
        raise ValueError(f"the hop to N = {n} did not end within {HOP_CYCLES} reference periods")
    return held_after(plant, top, hop, holdover_s)


def refloss_at_hop_settle(params, phase_fraction, lock_cycles=HOP_END_LOCK_CYCLES, holdover_s=HOLDOVER_S,
                          start_n=8, n=16):
    """Reference lost in the period in which a 400 to 800 MHz hop settles, the
    first from which every period of the hop's record stays within 0.1% of
    n * 50 MHz, as the hop settling row counts it. Returns the detection
    time and the held error of held_after."""
    plant, _, hop, _ = hop_run(params, 0, phase_fraction, start_n=start_n, n=n, lock_cycles=lock_cycles)
    settle = settle_time(plant.frequencies[hop:], n * REF_HZ)
    if not math.isfinite(settle):
        raise ValueError(f"the hop to N = {n} did not settle within {HOP_CYCLES} reference periods")
    period = round(settle / REF_PERIOD_S)
    plant, top, hop, _ = hop_run(params, 0, phase_fraction, cycles=period + 1, start_n=start_n, n=n,
                                 lock_cycles=lock_cycles)
    return held_after(plant, top, hop, holdover_s)


def run_case(function, params, value):
    return function(params, value)


def refloss_and_holdover(params, cases=8, phases=HOP_END_PHASES, workers=1, hold=None):
    """Worst detection (reference periods) over losses in lock at N = 16, and
    worst holdover error (fraction) over those and the losses in the periods
    in which 400 to 800 MHz hops settle and end.

    The hop cases run on logic.DividedPlant, which takes every div edge of a
    reference period before the period's falling edge, as the logic's vector
    replay does. Where div leads ref, the watchdog then sees the last fall
    one div edge late and detection reads a period long, so their detection
    times are not taken."""
    fractions = [(i + 0.5) / phases for i in range(phases)]
    runs = ([("locked", refloss_case, lost) for lost in range(1, cases + 1)]
            + [("hop_settled", refloss_at_hop_settle, fraction) for fraction in fractions]
            + [("hop_end", refloss_at_hop_end, fraction) for fraction in fractions])
    outcomes = each_case(run_case, [(function, params, value) for _, function, value in runs], workers, hold)
    results = {"locked": [], "hop_settled": [], "hop_end": []}
    for (name, _, _), outcome in zip(runs, outcomes):
        results[name].append(outcome)
    every = [result for group in results.values() for result in group]
    return max(r[0] for r in results["locked"]), max(r[1] for r in every), results


def refloss_in_hop(params, fine_error, after_s=1e-6, phase_fraction=0.0625, holdover_s=HOLDOVER_S):
    """Reference lost after_s into a 400 to 800 MHz hop of the logic's top.

    Returns the detection time in reference periods from the first missing
    edge and the held frequency's largest error against 800 MHz.
    """
    plant, top, _, _ = hop_run(params, fine_error, phase_fraction, cycles=round(after_s / REF_PERIOD_S))
    detected, held = hold_top(plant, top, holdover_s)
    return detected, float(np.max(np.abs(held / (16 * REF_HZ) - 1)))


# JITTER SWEEP
def with_tap_and_fraction(params, tap_s, fraction, n=16):
    """Copy of params with another TDC tap and the lock band moved so 800 MHz lies at code + fraction.

    The calibration codes follow the tap, so the normalisation sees it.
    """
    changed = copy.deepcopy(params)
    changed["tdc"]["tap_s"] = tap_s
    low = changed["tdc"]["cal_codes"][0]
    changed["tdc"]["cal_codes"] = [low, low + round(625e-12 / tap_s)]
    plant = Plant(changed)
    band, fine = band_search(plant, n)
    target = n * REF_HZ
    code = fine if plant.frequency(band, fine) <= target else fine - 1
    low, high = plant.frequency(band, code), plant.frequency(band, code + 1)
    shift = target - (low + fraction * (high - low))
    changed["bands_hz"][band] = [value + shift for value in changed["bands_hz"][band]]
    return changed


def jitter_sweep(params, taps_s=(30e-12, 33e-12, 35e-12), fractions=(0.1, 0.3, 0.5),
                 cycles=JITTER_CYCLES // 2, sources=SOURCES):
    """Time-domain jitter (s) for each TDC tap and target-code fraction, an estimate."""
    results = {}
    for tap in taps_s:
        for fraction in fractions:
            changed = with_tap_and_fraction(params, tap, fraction)
            results[(tap, fraction)] = jitter_time_domain(changed, cycles=cycles, sources=sources)[0]
    return results
