#!/usr/bin/env python3
import argparse
import copy
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE)]
import model.ring_noise as ring_noise  # noqa: E402
import blocks  # noqa: E402
import control_dc  # noqa: E402
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

SPOTS = (1e5, 1e6, 3e6)
PATH_SPOTS = tuple(sorted(set(SPOTS) | set(blocks.NOISE_SPOTS)))   # the model's spots too, for jitter
SORT_SPOT = 1e6
PATH_LIMITS = {1e5: 1e-7, 1e6: 3e-8}      # fractional per root Hz, whole path with the diode
RING_GROUPS = ("pair", "loads", "load resistors", "tails", "degeneration")
CONTROL_ORDER = ("mirror", "bias", "vtoi", "dacs", "other")
RING_CELLS = 4
SHOWN_ROWS = 20                           # the full table goes to control_table.md


def note(text):
    print(text, file=sys.stderr, flush=True)


# CONTROL PATH

def ring_tail(device):
    """The measured ring tail of the control testbench belongs to the ring, not the path."""
    return device.split(".", 1)[1].startswith("xtail")


def control_rank(densities, current, sort_spot=SORT_SPOT):
    """Per-device fractional densities of the path, largest at sort_spot first.

    densities maps each spot to {device: A per root Hz}. Returns the rows
    (device, group, fractions) and the root-sum of each group and of the path."""
    if not (current > 0 and math.isfinite(current)):
        raise MeasureError("the tail current is not positive")
    spots = sorted(densities)
    if sort_spot not in spots:
        raise MeasureError(f"the table has no spot at {sort_spot:g} Hz")
    names = set().union(*(densities[spot] for spot in spots))
    rows = []
    for name in names:
        if ring_tail(name):
            continue
        values = []
        for spot in spots:
            if name not in densities[spot]:
                raise MeasureError(f"{name} is missing at {spot:g} Hz")
            value = densities[spot][name]
            if not (value >= 0 and math.isfinite(value)):
                raise MeasureError(f"{name} has no valid density at {spot:g} Hz")
            values.append(value / current)
        rows.append((name, blocks.control_group(name) or "other", values))
    if not rows:
        raise MeasureError("the path has no devices")
    column = spots.index(sort_spot)
    rows.sort(key=lambda row: -row[2][column])
    groups = {}
    for _, group, values in rows:
        groups.setdefault(group, np.zeros(len(spots)))
        groups[group] += np.square(values)
    sums = {group: np.sqrt(power).tolist() for group, power in groups.items()}
    sums["path"] = np.sqrt(sum(groups.values())).tolist()
    return spots, rows, sums


def control_table(header, netlist, folder, band, fine, spots=PATH_SPOTS):
    folder = Path(folder)
    circuit = control_dc.noise_deck(header, netlist, band, fine, spots[0]).split(".control\n")[0]
    lines = [circuit + ".control", "set num_threads=1", "op", "let itail = -i(vtail)", "echo oprow $&itail"]
    files = {}
    for spot in spots:
        files[spot] = folder / f"path_noise_{spot:.0e}.txt".replace("+", "")
        files[spot].unlink(missing_ok=True)
        lines += [f"noise v(nsense) vdd_ctrl dec 1 {spot:g} {spot:g} 1", "setplot noise1",
                  f"print all > {files[spot]}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    current = float(blocks.rows(blocks.run_deck(folder, "path_noise", "\n".join(lines) + "\n"), "oprow", 1)[0][0])
    densities = {}
    for spot, path in files.items():
        try:
            densities[spot] = control_dc.noise_contributions(path)[1]
        except (ValueError, OSError) as error:
            raise MeasureError(f"path noise at {spot:g} Hz unreadable: {error}") from None
    spots, rows, sums = control_rank(densities, current)
    return {"current_a": current, "spots": spots, "rows": rows, "groups": sums}


# RING

def ring_group(device):
    """Device group of a delay-cell device in a noise summary name (m.xcell.xm1a.msky130_...)."""
    parts = device.split(".")
    if len(parts) < 3 or parts[1] != "xcell":
        raise MeasureError(f"{device} is not a device of the delay cell")
    head, rest = parts[2], parts[3:]
    if head.startswith(("xm1", "xm2")):
        return "pair"
    if head.startswith(("xm3", "xm4")):
        return "loads"
    if head.startswith("xr"):
        return "load resistors"
    if head.startswith("xt"):
        return "degeneration" if rest and rest[0].startswith("xr") else "tails"
    raise MeasureError(f"{device} belongs to no device group of the ring")


def cell_noise_by_group(header, netlist, folder, vdd, bias, spots=blocks.CELL_SPOTS):
    """Noise current density into outp (A^2/Hz) of one delay cell held at each
    bias point, by device group, at the two spots: {group: (low, high)}."""
    folder = Path(folder)
    count = len(bias["outp"])
    lines = blocks.held_cell_lines("* delay cell noise by device along the cycle", header, netlist, vdd, bias)
    files = {}
    for j in range(count):
        lines += [f"alter v{key} dc = {bias[key][j]:.6f}" for key in blocks.CELL_KEYS]
        for spot in spots:
            files[j, spot] = folder / f"cell_noise_{j:02d}_{spot:.0e}.txt".replace("+", "")
            files[j, spot].unlink(missing_ok=True)
            lines += [f"noise v(sense) vinp dec 1 {spot:g} {spot:g} 1", "setplot noise1",
                      f"print all > {files[j, spot]}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    blocks.run_deck(folder, "cell_noise_groups", "\n".join(lines) + "\n")
    result = {group: (np.zeros(count), np.zeros(count)) for group in RING_GROUPS}
    for (j, spot), path in files.items():
        try:
            _, devices = control_dc.noise_contributions(path)
        except (ValueError, OSError) as error:
            raise MeasureError(f"cell noise at point {j}, {spot:g} Hz unreadable: {error}") from None
        side = spots.index(spot)
        for device, density in devices.items():
            result[ring_group(device)][side][j] += density ** 2
    return result


def ring_split(isf, cell_phases, groups, spots=blocks.CELL_SPOTS, offsets=SPOTS):
    """Phase noise of the ring from each device group alone and from all of them,
    by the impulse sensitivity function (an estimate)."""
    low_spot, high_spot = spots
    result = {}
    parts = dict(groups)
    parts["all"] = (sum(groups[group][0] for group in groups), sum(groups[group][1] for group in groups))
    for name, (low, high) in parts.items():
        low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
        if not np.any(high > 0):
            result[name] = None
            continue
        white, flicker = ring_noise.split_density(np.maximum(low, 1e-60), np.maximum(high, 1e-60),
                                                  low_spot, high_spot)
        if not np.any(white > 0):
            white = np.maximum(white, 1e-60)
        level = ring_noise.ring_phase_noise(isf["phases"], isf["sensitivity"], cell_phases, white, flicker)
        spectrum = ring_noise.phase_noise(np.array(offsets), level["white_dbc_hz_at_1mhz"],
                                          level["flicker_corner_hz"])
        result[name] = dict(level, dbc_hz=(10 * np.log10(spectrum)).tolist())
    return result


def figure_of_merit(level_dbc_hz, frequency_hz, power_w):
    """Phase-noise figure of merit at 1 MHz offset, dB."""
    if not (frequency_hz > 0 and power_w > 0):
        raise MeasureError("the figure of merit needs a frequency and a power")
    return level_dbc_hz - 20 * math.log10(frequency_hz / 1e6) + 10 * math.log10(power_w / 1e-3)


# JITTER THROUGH THE LOOP

def jitter_by_source(params, ring, control):
    """Integrated jitter (ps, model estimate) of each ring group and each control
    group alone, through the loop of the model bench's parameters."""
    import model.analysis as analysis

    result = {}
    for name, level in ring.items():
        if level is None:
            continue
        trial = copy.deepcopy(params)
        trial["noise"]["ring"] = {key: level[key] for key in ("white_dbc_hz_at_1mhz", "flicker_corner_hz")}
        trial["noise"].pop("control", None)
        f, parts = analysis.linear_noise(trial)
        result[f"ring {name}"] = analysis.integrate_band(f, parts["ring"]) * 1e12
    for name, table in control.items():
        trial = copy.deepcopy(params)
        trial["noise"].pop("ring", None)
        trial["noise"]["control"] = {name: table}
        f, parts = analysis.linear_noise(trial)
        result[f"control {name}"] = analysis.integrate_band(f, parts["control"]) * 1e12
    return result


# REPORT

def format_control(table, shown=SPOTS, count=None):
    columns = [table["spots"].index(spot) for spot in shown]
    heads = " | ".join(f"{spot / 1e6:g} MHz" for spot in shown)
    lines = [f"Tail current {table['current_a'] * 1e6:.1f} uA", "",
             f"| Device | Group | {heads} |", "|---|---|" + "---|" * len(shown)]
    for name, group, values in table["rows"][:count]:
        lines.append(f"| {name} | {group} | " + " | ".join(f"{values[k]:.2e}" for k in columns) + " |")
    lines += ["", f"| Group | {heads} |", "|---|" + "---|" * len(shown)]
    for group in CONTROL_ORDER + ("path",):
        if group in table["groups"]:
            values = table["groups"][group]
            lines.append(f"| {group} | " + " | ".join(f"{values[k]:.2e}" for k in columns) + " |")
    return "\n".join(lines)


def format_ring(split, offsets=SPOTS):
    heads = " | ".join(f"L at {offset / 1e6:g} MHz" for offset in offsets)
    lines = [f"| Group | White at 1 MHz (dBc/Hz) | Flicker corner (kHz) | {heads} |",
             "|---|---|---|" + "---|" * len(offsets)]
    for name in RING_GROUPS + ("all",):
        level = split.get(name)
        if level is None:
            lines.append(f"| {name} | none |" + " |" * (len(offsets) + 1))
            continue
        lines.append(f"| {name} | {level['white_dbc_hz_at_1mhz']:.1f} | {level['flicker_corner_hz'] / 1e3:.0f} | "
                     + " | ".join(f"{value:.1f}" for value in level["dbc_hz"]) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True, help="leaf subcircuits in one file")
    parser.add_argument("--work", required=True)
    parser.add_argument("--params", help="model_params.json of a model bench run at the same corner")
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    began = time.monotonic()
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    params = json.loads(Path(args.params).read_text()) if args.params else None
    band, fine = args.band, args.fine
    if params is not None and band is None:
        band, fine = params["lock"]["band"], params["lock"]["fine"]
    if band is None or fine is None:
        parser.error("give --band and --fine, or --params")

    try:
        control = control_table(header, netlist, folder, band, fine)
        isf = blocks.ring_isf(header, netlist, folder, args.vdd, band, fine)
        groups = cell_noise_by_group(header, netlist, folder, args.vdd, isf["cell_bias"])
        split = ring_split(isf, isf["cell_phases"], groups)
    except (blocks.BlockError, loop.BenchError, MeasureError, OSError, ValueError) as error:
        note(f"noise tables failed: {error}")
        return 1
    frequency = 1 / isf["period"]
    power = RING_CELLS * control["current_a"] * args.vdd
    merit = figure_of_merit(split["all"]["dbc_hz"][SPOTS.index(1e6)], frequency, power)

    title = f"Control path at band {band} fine {fine} (fractional tail-current noise per root Hz)\n"
    (folder / "control_table.md").write_text(title + "\n" + format_control(control) + "\n")
    print(title)
    print(format_control(control, count=SHOWN_ROWS))
    print(f"\n{SHOWN_ROWS} of {len(control['rows'])} devices shown, every one in {folder / 'control_table.md'}")
    print(f"\nRing at {frequency / 1e6:.2f} MHz by device group (ISF estimate, one delay cell's devices,"
          f" {RING_CELLS} cells)\n")
    print(format_ring(split))
    print(f"\nRing power {power * 1e3:.2f} mW ({RING_CELLS} tails at VDD), figure of merit {merit:.1f} dB")
    for spot, limit in PATH_LIMITS.items():
        value = control["groups"]["path"][control["spots"].index(spot)]
        print(f"path at {spot / 1e6:g} MHz: {value:.2e} against {limit:.0e}")
    record = {"band": band, "fine": fine, "control": {key: control[key] for key in ("current_a", "spots", "groups")},
              "control_rows": control["rows"], "ring": split, "ring_frequency_hz": frequency,
              "ring_power_w": power, "figure_of_merit_db": merit}
    if params is not None and params.get("noise"):
        control_psd = {group: [[spot, value ** 2] for spot, value in zip(control["spots"], values)]
                       for group, values in control["groups"].items() if group not in ("path", "other")}
        jitter = jitter_by_source(params, split, control_psd)
        record["jitter_ps"] = jitter
        print("\nJitter of each source alone through the loop of the given parameters (ps rms, model estimate)\n")
        for name, value in jitter.items():
            print(f"{name}: {value:.2f}")
    (folder / "noise_tables.json").write_text(json.dumps(record, indent=1) + "\n")
    note(f"noise tables wall time {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
