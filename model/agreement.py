import numpy as np

from model.loop import Loop

COMPARED_CYCLES = 9


def corrections(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < COMPARED_CYCLES + 1:
        raise ValueError(f"need at least {COMPARED_CYCLES + 1} per-cycle errors, got {errors.shape}")
    if not np.all(np.isfinite(errors[:COMPARED_CYCLES + 1])):
        raise ValueError("per-cycle errors hold a value that is not finite")
    return np.diff(errors[:COMPARED_CYCLES + 1])


def model_error_pct(errors_transistor, errors_model):
    """100 rms(de_transistor - de_model) / rms(de_transistor) over cycles 1 to 9."""
    if len(errors_transistor) != len(errors_model):
        raise ValueError("transistor and model records differ in length")
    measured = corrections(errors_transistor)
    modelled = corrections(errors_model)
    scale = np.sqrt(np.mean(measured ** 2))
    if scale == 0:
        raise ValueError("the transistor run makes no correction")
    return float(100 * np.sqrt(np.mean((measured - modelled) ** 2)) / scale)


def phase_step_response(params, band, fine, step_s, cycles, registers=None, from_reset=False,
                        counts=None):
    """Per-cycle phase errors (s), TDC counts and fine codes after a divider-late step.

    The loop starts in lock at the preset code with the integrator at the
    preset, and step_s is the divider edge's lateness at the first reference
    edge, the same phase that the loop bench measures on its waveforms. With
    from_reset the logic leaves reset at the first reference edge instead, with
    its gain pipeline empty, as the transistor run's logic does. With counts,
    the TDC reads those counts at the edges instead of its own, so the logic
    takes the codes of another run.
    """
    if cycles < 1:
        raise ValueError("need at least one cycle")
    registers = dict(registers or {})
    n = registers.pop("n_set", 16)
    loop = Loop(params, n=n, band=band, preset=fine, registers=registers, phase_s=step_s)
    if not from_reset:
        loop.preset_locked()
    if counts is not None:
        if len(counts) < cycles:
            raise ValueError(f"{len(counts)} counts for {cycles} cycles")
        replayed = iter(counts)
        loop.plant.tdc_word = lambda phase: (1 << next(replayed)) - 1
    records = loop.run(cycles)
    return {"phase_s": [r["phase_s"] for r in records],
            "count": [r["count"] for r in records],
            "fine": [r["fine"] for r in records]}
