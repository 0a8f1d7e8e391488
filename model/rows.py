import math

from model import analysis

TYPICAL = "tt"


def _corners(params):
    if "bands_hz" in params:
        return {params.get("corner", "corner"): params}
    if not params:
        raise ValueError("no corner parameters")
    return dict(params)


def figures_of_corner(params, workers=1, hold=None):
    # Hops and holdover change the band, so they need its measured tail.
    if params.get("band_step") is None:
        raise ValueError("the corner's parameters hold no band step response")
    rows = {}
    for n in (8, 16):
        linear = analysis.LinearLoop(params, n)
        if not analysis.stable(linear):
            raise ValueError(f"linear loop at N = {n} is unstable")
        bandwidth, peaking = analysis.bandwidth_and_peaking(linear)
        rows[f"bw_n{n}_mhz"] = float(bandwidth / 1e6)
        rows[f"peaking_n{n}_db"] = float(peaking)

    rows["jitter_ps"] = None
    if str(params.get("corner", "")).startswith(TYPICAL):
        if not params.get("noise"):
            raise ValueError("typical corner has no noise parameters")
        jitter, _ = analysis.jitter_time_domain(params)
        rows["jitter_ps"] = float(jitter * 1e12)

    # A hop that never settles reads the length of its record, so the row
    # fails with a number instead of stopping the bench.
    # The row is the 400 to 800 MHz hop. The 800 to 400 MHz hops and the
    # first hop out of reset go beside it, read by no row.
    settle, cases = analysis.hop_settling(params, workers=workers, hold=hold)
    record_s = analysis.HOP_CYCLES * analysis.REF_PERIOD_S
    rows["hop_settle_us"] = float(min(settle, record_s) * 1e6)
    rows["hop_settle_down_us"] = float(min(analysis.worst_of(cases, "down"), record_s) * 1e6)
    rows["hop_settle_first_us"] = float(min(analysis.worst_of(cases, "first"), record_s) * 1e6)

    # The row takes losses in lock and at the end of 400 to 800 MHz hops.
    detect, holdover, cases = analysis.refloss_and_holdover(params, workers=workers, hold=hold)
    rows["refloss_detect_periods"] = float(detect)
    rows["holdover_error_pct"] = float(holdover * 100)
    for name, results in cases.items():
        rows[f"holdover_{name}_pct"] = float(max(result[1] for result in results) * 100)
    return rows


def worst(results):
    """Each row's worst over corners: the bandwidth furthest from 2 MHz, else the largest."""
    if not results:
        raise ValueError("no corner results")
    combined = {}
    for key in next(iter(results.values())):
        values = [result[key] for result in results.values() if result[key] is not None]
        if any(isinstance(value, float) and math.isnan(value) for value in values):
            raise ValueError(f"{key} is not a number at some corner")
        if not values:
            combined[key] = None
        elif key.startswith("bw_"):
            combined[key] = max(values, key=lambda value: abs(value - 2.0))
        else:
            combined[key] = max(values)
    return combined


def figures(params, workers=1, hold=None):
    """Row figures of one corner's parameters, or each row's worst over several
    corners. The hop and reference-loss cases run in workers processes, each
    inside hold() where hold is given."""
    corners = _corners(params)
    return worst({name: figures_of_corner(values, workers, hold) for name, values in corners.items()})
