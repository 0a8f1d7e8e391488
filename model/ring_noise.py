import math

import numpy as np

NODES = 8                      # two outputs in each of four stages
OFFSET = 1e6                   # offset of the quoted white level


def _cycle(phases, name):
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 4:
        raise ValueError(f"{name} need four phases or more")
    if not np.all(np.isfinite(phases)) or np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError(f"{name} must lie in [0, 1)")
    return phases


def periodic_interp(phases, values, at):
    """Values of a function sampled over one cycle, at other phases of the cycle."""
    phases = _cycle(phases, "ISF phases")
    values = np.asarray(values, dtype=float)
    if values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise ValueError("ISF values must match their phases and be finite")
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    y = np.tile(values[order], 3)
    return np.interp(np.asarray(at, dtype=float), x, y)


def split_density(low, high, f_low, f_high):
    """White level W and flicker coefficient K from S = W + K/f at two frequencies."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or not (0 < f_low < f_high):
        raise ValueError("densities must match and the frequencies rise")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0) or np.any(high <= 0):
        raise ValueError("noise densities must be positive")
    white = (high * f_high - low * f_low) / (f_high - f_low)
    flicker = (low - white) * f_low
    return np.clip(white, 0.0, None), np.clip(flicker, 0.0, None)


def ring_phase_noise(isf_phases, isf, noise_phases, white, flicker, nodes=NODES):
    """White level at 1 MHz (dBc/Hz) and flicker corner (Hz) of the ring.

    This is an estimate from simulated sensitivities and device noise, by the
    method of "A General Theory of Phase Noise in Electrical Oscillators"
    (Hajimiri and Lee), sections on the impulse sensitivity function, on
    cyclostationary noise sources and on the upconversion of flicker noise.

    With h(x) the phase shift per unit charge injected into a ring node at
    phase x of the cycle (rad/C), and the node's noise current along the cycle
    S(x, f) = W(x) + K(x)/f (A^2/Hz, one-sided):

        L_white(f)   = M <h^2 W> / (2 (2 pi f)^2)
        L_flicker(f) = M <h sqrt(K)>^2 / (2 (2 pi f)^2 f)
        f_corner     = <h sqrt(K)>^2 / <h^2 W>

    <> is the mean over one cycle, M the count of equal nodes, whose sources
    are taken as independent, and L(f) = S_phi(f) / 2 is single-sideband. The
    flicker term treats the modulation along the cycle as one flicker process
    scaled by sqrt(K(x)), so only the cycle mean of h sqrt(K), the effective dc
    value of the ISF, upconverts.
    """
    noise_phases = _cycle(noise_phases, "noise phases")
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != noise_phases.shape or flicker.shape != noise_phases.shape:
        raise ValueError("noise densities must match their phases")
    if np.any(white < 0) or np.any(flicker < 0) or not np.any(white > 0):
        raise ValueError("noise densities must not be negative, and some white noise is needed")
    if nodes < 1:
        raise ValueError("the ring needs a node")
    h = periodic_interp(isf_phases, isf, noise_phases)
    white_power = float(np.mean(h ** 2 * white))
    flicker_amplitude = float(np.mean(h * np.sqrt(flicker)))
    omega = 2 * math.pi * OFFSET
    level = nodes * white_power / (2 * omega ** 2)
    return {
        "white_dbc_hz_at_1mhz": 10 * math.log10(level),
        "flicker_corner_hz": flicker_amplitude ** 2 / white_power,
    }


def phase_noise(f, white_dbc_hz_at_1mhz, flicker_corner_hz):
    """L(f) = white (1 MHz / f)^2 (1 + f_corner / f), single-sideband, per Hz."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ValueError("offsets must be positive")
    white = 10 ** (white_dbc_hz_at_1mhz / 10)
    return white * (OFFSET / f) ** 2 * (1 + flicker_corner_hz / f)


def time_error_diffusion(frequency_psd, frequency_hz):
    """Growth of the time error's variance (s^2 per s) from white frequency noise.

    A one-sided frequency-noise density S_f (Hz^2/Hz) gives a fractional
    density S_f / f0^2, and the time error, its integral, then spreads as
    var(x(t + tau) - x(t)) = S_f tau / (2 f0^2).
    """
    frequency_psd = float(frequency_psd)
    if not (math.isfinite(frequency_psd) and frequency_psd > 0 and frequency_hz > 0):
        raise ValueError("the frequency noise and the frequency must be positive")
    return frequency_psd / (2 * frequency_hz ** 2)


def isf_summary(phases, isf):
    """Mean and rms of the sampled ISF, and the ratio that sets the corner for a stationary source."""
    phases = _cycle(phases, "ISF phases")
    isf = np.asarray(isf, dtype=float)
    grid = np.linspace(0, 1, 512, endpoint=False)
    values = periodic_interp(phases, isf, grid)
    mean, rms = float(np.mean(values)), float(np.sqrt(np.mean(values ** 2)))
    if rms == 0:
        raise ValueError("the ISF is zero everywhere")
    return {"dc": mean, "rms": rms, "dc_over_rms": mean / rms}
