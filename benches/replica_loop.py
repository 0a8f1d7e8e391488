#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import control_dc  # noqa: E402
import cores  # noqa: E402
import crossing_header  # noqa: E402

# CORNERS
# name: (fet, res, cap, temperature, supply), as the specification's CI corners
CORNERS = {
    "tt_27C_1v80": ("tt", "nom", "nom", 27.0, 1.8),
    "ss_125C_1v71": ("ss", "high", "high", 125.0, 1.71),
    "ff_n40C_1v89": ("ff", "low", "low", -40.0, 1.89),
}

# Tail current of one ring cell at 400 and 800 MHz: the osc bench's codes for
# them at 0922008, through the control path into one cell's tail.
TAILS = {
    "tt_27C_1v80": (220e-6, 500e-6),
    "ss_125C_1v71": (305e-6, 735e-6),
    "ff_n40C_1v89": (170e-6, 365e-6),
}
TOP_BAND_TAIL = 1155e-6           # just above the ss top code (1150 uA), where pgate sits lowest
VTOI_GAIN = 2                     # ring tail current over iin
PGATE_FLOOR = 0.2
RAISE_STOP, RAISE_STEP = 0.2, 0.002
LOADS = (1, 2)                    # copies of the ring and replica on pgate; 2 stands for cells twice as wide
MARGIN_LIMIT = 60.0
REGULATION = 0.01                 # error growth, as a share of the set swing, that still counts as held

LEAVES = ("bias_ref", "vtoi", "tail_unit", "delay_cell", "ring", "replica_cell", "replica_amp")
AC_START, AC_STOP, AC_POINTS = 1e3, 1e10, 40

# NOISE
NOISE_CORNER = "tt_27C_1v80"
NOISE_SPOTS = (1e5, 1e6, 3e6)
SWEEP_DECADES, SWEEP_POINTS = (4, 8), 5       # spectrum for the jitter estimate, per decade
TOP_DEVICES = 8
SWING_GUIDE = 2.3e-8              # fractional swing noise per root Hz that gives about 3 ps
GUIDE_JITTER = 3e-12
NOISE_GROUPS = (
    ("vref filter", ("xbias.xrv", "xbias.xcv")),
    ("vref source", ("xbias.xrsw", "xbias.xmv")),
    ("bias core", ("xbias.",)),
    ("amplifier", ("xamp.",)),
    ("replica tail", ("xrep1.xt", "xrep2.xt")),
    ("replica cell", ("xrep1.", "xrep2.")),
    ("control path", ("xvtoi.",)),
    ("ring cells", ("xring",)),
)
OUTSIDE_LINE = ("control path", "ring cells")   # counted in their own jitter lines

SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                       "set ngbehavior=hsa"]) + "\n"


class LoopError(Exception):
    pass


def note(text):
    print(text.replace("=", " "), file=sys.stderr, flush=True)


# LOOP GAIN FROM DOUBLE INJECTION

def loop_gain(vx, vy, ibreak):
    """Loop gain of a loop broken by a 0 V source from node x (the replica's
    vrep) to node y (the amplifier's input). vx and vy come from the run with
    the source's AC voltage, ibreak (the current from y to x through the source)
    from the run with a unit AC current into y. Middlebrook's two injections
    combine so that the loading at the break drops out."""
    vx, vy, ibreak = (np.asarray(value, dtype=complex) for value in (vx, vy, ibreak))
    if not (vx.shape == vy.shape == ibreak.shape) or vx.ndim != 1 or len(vx) < 2:
        raise LoopError("the injection runs give vectors of different lengths")
    if not (np.all(np.isfinite(vx)) and np.all(np.isfinite(vy)) and np.all(np.isfinite(ibreak))):
        raise LoopError("an injection run gave a value that is not finite")
    if np.any(vy == 0) or np.any(ibreak == 1):
        raise LoopError("an injection run gave no signal at the break")
    voltage = -vx / vy
    current = ibreak / (1 - ibreak)
    return (voltage * current - 1) / (voltage + current + 2)


def margin(frequencies, gain):
    """Unity-gain frequency and phase margin of a negative loop gain T (the
    loop returns -T). The first falling crossing of |T| = 1 counts."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.shape != gain.shape or len(frequencies) < 2:
        raise LoopError("frequencies and loop gain differ in length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise LoopError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError("the loop gain is below one at the lowest frequency")
    if gain[0].real <= 0:
        raise LoopError("the loop is positive at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise LoopError("the loop gain never falls to one")
    index = below[0]
    low, high = np.log(frequencies[index - 1]), np.log(frequencies[index])
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossover = float(np.exp(low + share * (high - low)))
    phase = np.unwrap(np.angle(gain[: index + 1]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossover, float(180.0 + math.degrees(phase_at))


# DECKS

def netlist_text(root=ROOT):
    parts = []
    for leaf in LEAVES:
        path = Path(root) / "analog" / f"{leaf}.sp"
        if not path.is_file():
            raise LoopError(f"missing leaf {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def circuit(header, netlist, vdd, tail, copies, broken):
    """The swing loop: bias, V-to-I fed by a bench current, every ring and
    replica copy on pgate, and the amplifier, which reads vrep through the
    break source when broken."""
    if copies < 1:
        raise LoopError("at least one ring and replica on pgate")
    amp_input = "ampin" if broken else "vrep"
    lines = [f".include {header}", f".include {netlist}", f"vsupply vdd 0 dc {vdd:g} ac 0",
             "xbias nbias vref vdd 0 bias_ref",
             f"iset iin 0 dc {tail / VTOI_GAIN:.6g}",
             "xvtoi iin ntail vdd 0 vtoi"]
    for copy in range(1, copies + 1):
        lines += [f"xring{copy} outp{copy} outn{copy} pgate ntail vdd 0 ring",
                  f"xrep{copy} vrep pgate ntail vdd 0 replica_cell"]
    lines += [f"xamp {amp_input} vref pgate nbias vdd 0 replica_amp",
              "cwnbias nbias 0 5f", "cwvref vref 0 2f", "cwvrep vrep 0 2f", "cwiin iin 0 3f"]
    if broken:
        lines += ["vbreak ampin vrep dc 0 ac 1", "iinject 0 ampin dc 0 ac 0"]
    return lines


def loop_gain_deck(header, netlist, vdd, tail, copies, output):
    lines = ["* replica loop gain, double injection at the amplifier input"]
    lines += circuit(header, netlist, vdd, tail, copies, broken=True)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "let vrep_dc = v(vrep)", "let vref_dc = v(vref)", "let pgate_dc = v(pgate)",
              "let supply_current = -i(vsupply)",
              "echo oprow $&vrep_dc $&vref_dc $&pgate_dc $&supply_current",
              f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
              "let vx_re = real(v(vrep))", "let vx_im = imag(v(vrep))",
              "let vy_re = real(v(ampin))", "let vy_im = imag(v(ampin))",
              "let gp_re = real(v(pgate))", "let gp_im = imag(v(pgate))",
              f"wrdata {output}_voltage.txt vx_re vx_im vy_re vy_im gp_re gp_im",
              "alter vbreak acmag = 0", "alter iinject acmag = 1",
              f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
              "let ib_re = real(i(vbreak))", "let ib_im = imag(i(vbreak))",
              f"wrdata {output}_current.txt ib_re ib_im",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def range_deck(header, netlist, vdd, tail, output):
    """The closed loop at the ss top band with its set point raised step by
    step above vref, which narrows the swing and drives pgate down until the
    amplifier runs out of output range."""
    lines = ["* replica loop range"]
    lines += [line.replace("xamp vrep vref ", "xamp vrep vrefin ")
              for line in circuit(header, netlist, vdd, tail, 1, broken=False)]
    lines += ["vraise vrefin vref dc 0",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vraise 0 {RAISE_STOP:g} {RAISE_STEP:g}",
              "let vrep_dc = v(vrep)", "let vref_dc = v(vrefin)", "let pgate_dc = v(pgate)",
              f"wrdata {output} vrep_dc vref_dc pgate_dc", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_spots():
    """The table's spots and a log grid from 10 kHz to 100 MHz for the jitter estimate."""
    low, high = SWEEP_DECADES
    grid = np.logspace(low, high, (high - low) * SWEEP_POINTS + 1)
    return sorted(set(NOISE_SPOTS) | {float(f"{value:.4g}") for value in grid})


def noise_file(folder, spot):
    return Path(folder) / f"noise_{spot:.4e}.txt"


def noise_deck(header, netlist, vdd, tail, folder):
    """Per-device noise at pgate, one summary for each spot."""
    lines = ["* swing loop noise at pgate"]
    lines += circuit(header, netlist, vdd, tail, 1, broken=False)
    lines = [line.replace(f"vsupply vdd 0 dc {vdd:g} ac 0", f"vsupply vdd 0 dc {vdd:g} ac 1") for line in lines]
    lines += [".control", "set num_threads=1", "op",
              "let vrep_dc = v(vrep)", "let vref_dc = v(vref)", "let pgate_dc = v(pgate)",
              "echo oprow $&vrep_dc $&vref_dc $&pgate_dc"]
    for spot in noise_spots():
        lines += [f"noise v(pgate) vsupply dec 1 {spot:g} {spot:g} 1", "setplot noise1",
                  f"print all > {noise_file(folder, spot)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with cores.core():
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    failed = [line for line in result.stdout.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "no such vector" in line.lower()
              or "unable to open" in line.lower()
              or "singular matrix" in line.lower()
              or "no convergence" in line.lower()]
    if result.returncode != 0 or failed:
        raise LoopError(f"ngspice failed on {name}: " + (failed[0].strip() if failed else f"exit {result.returncode}"))
    return result.stdout


def rows(text, tag, width):
    try:
        table = control_dc.parse_rows(text, tag, width)
    except ValueError as error:
        raise LoopError(str(error)) from None
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{tag} rows hold a value that is not finite")
    return table


def read_columns(path, names):
    """wrdata with one scale column and named vectors."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"missing {path.name}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:] != list(names):
        raise LoopError(f"{path.name} holds {header[1:]}, expected {list(names)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise LoopError(f"{path.name} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 2:
        raise LoopError(f"{path.name} is garbled")
    return data


# MEASUREMENTS

def measure_loop(header, netlist, folder, vdd, tail, copies):
    name = f"loop_{tail * 1e6:.0f}u_x{copies}"
    text = run(folder, name, loop_gain_deck(header, netlist, vdd, tail, copies, name))
    vrep, vref, pgate, supply = rows(text, "oprow", 4)[0]
    voltage = read_columns(Path(folder) / f"{name}_voltage.txt",
                           ["vx_re", "vx_im", "vy_re", "vy_im", "gp_re", "gp_im"])
    current = read_columns(Path(folder) / f"{name}_current.txt", ["ib_re", "ib_im"])
    if len(voltage) != len(current) or not np.allclose(voltage[:, 0], current[:, 0]):
        raise LoopError(f"{name}: the two injection runs have different frequencies")
    frequencies = voltage[:, 0]
    vx = voltage[:, 1] + 1j * voltage[:, 2]
    vy = voltage[:, 3] + 1j * voltage[:, 4]
    gate = voltage[:, 5] + 1j * voltage[:, 6]
    gain = loop_gain(vx, vy, current[:, 1] + 1j * current[:, 2])
    crossover, phase_margin = margin(frequencies, gain)
    return {"tail": tail, "copies": copies, "vrep": vrep, "vref": vref, "pgate": pgate, "supply": supply,
            "dc_gain_db": float(20 * math.log10(abs(gain[0]))), "crossover": crossover,
            "phase_margin": phase_margin, "replica_gain": float(abs(vx[0] / gate[0]))}


def lowest_held_pgate(table, vdd, tolerance=REGULATION):
    """Rows of a swept value, vrep, vref, pgate, the first row at the design
    point: the lowest pgate at which the error vrep - vref has moved by no
    more than a share of the set swing from its value at the design point,
    and the swept value there."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 2:
        raise LoopError("range rows must hold the swept value, vrep, vref and pgate")
    error = table[:, 1] - table[:, 2]
    held = np.abs(error - error[0]) <= tolerance * (vdd - table[:, 2])
    if not held[0]:
        raise LoopError("the range sweep does not start at the design point")
    last = int(np.argmin(held)) - 1 if not held.all() else len(table) - 1
    index = int(np.argmin(table[: last + 1, 3]))
    return float(table[index, 3]), float(table[index, 0])


def noise_group(device):
    """Group of a device in an ngspice noise summary name."""
    name = device.split(".", 1)[1] if "." in device else device
    for group, prefixes in NOISE_GROUPS:
        if name.startswith(prefixes):
            return group
    return "other"


def fractional_noise(devices, replica_gain, swing):
    """Per-group fractional swing noise (per root Hz) from per-device noise at
    pgate (V per root Hz). The replica's gain from pgate to vrep and the swing
    turn a pgate movement into the swing that the ring cells would take."""
    if not devices:
        raise LoopError("no device noise")
    if not (replica_gain > 0 and swing > 0):
        raise LoopError("replica gain and swing must be positive")
    powers = {}
    for device, density in devices.items():
        if not (math.isfinite(density) and density >= 0):
            raise LoopError(f"noise of {device} is not a density")
        group = noise_group(device)
        powers[group] = powers.get(group, 0.0) + density ** 2
    scale = replica_gain / swing
    return {group: math.sqrt(power) * scale for group, power in powers.items()}


def line_total(groups):
    """Root-sum-square of the groups that belong to the swing loop's line."""
    return math.sqrt(sum(value ** 2 for group, value in groups.items() if group not in OUTSIDE_LINE))


def jitter_estimate(frequencies, fractional, f0=800e6, bandwidth=1.9e6, low=1e4, high=25e6):
    """rms jitter (s) of a fractional frequency noise (per root Hz) seen
    through a second-order type-2 loop's error function, 10 kHz to 25 MHz."""
    frequencies = np.asarray(frequencies, dtype=float)
    fractional = np.asarray(fractional, dtype=float)
    if frequencies.shape != fractional.shape or len(frequencies) < 2:
        raise LoopError("noise sweep is garbled")
    if frequencies[0] > low or frequencies[-1] < high:
        raise LoopError("the noise sweep does not span 10 kHz to 25 MHz")
    if np.any(fractional < 0) or not np.all(np.isfinite(fractional)):
        raise LoopError("noise densities must be finite and not negative")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    density = np.sqrt(np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(fractional ** 2 + 1e-300))))
    ratio = grid / bandwidth
    damping = 0.707
    error = ratio ** 4 / ((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)
    phase = (f0 / grid) ** 2 * density ** 2 * error
    variance = float(np.sum(0.5 * (phase[1:] + phase[:-1]) * np.diff(grid)))
    return math.sqrt(variance) / (2 * math.pi * f0)


def measure_noise(header, netlist, folder, vdd, tail, replica_gain):
    for spot in noise_spots():
        noise_file(folder, spot).unlink(missing_ok=True)
    text = run(folder, "noise", noise_deck(header, netlist, vdd, tail, folder))
    vrep, vref, pgate = rows(text, "oprow", 3)[0]
    swing = vdd - vrep
    spectra = {}
    for spot in noise_spots():
        try:
            _, devices = control_dc.noise_contributions(noise_file(folder, spot))
        except (ValueError, OSError) as error:
            raise LoopError(f"noise summary at {spot:g} Hz unreadable: {error}") from None
        spectra[spot] = devices
    table = {}
    for spot in NOISE_SPOTS:
        devices = spectra[spot]
        groups = fractional_noise(devices, replica_gain, swing)
        inside = {device: value for device, value in devices.items() if noise_group(device) not in OUTSIDE_LINE}
        top = sorted(inside.items(), key=lambda item: -item[1])[:TOP_DEVICES]
        table[spot] = {"groups": groups, "line": line_total(groups),
                       "top": [(device, density * replica_gain / swing) for device, density in top]}
    frequencies = np.array(list(spectra))
    by_group = [fractional_noise(spectra[spot], replica_gain, swing) for spot in frequencies]
    names = [name for name, _ in NOISE_GROUPS if any(name in groups for groups in by_group)]
    jitter = {name: jitter_estimate(frequencies, np.array([groups.get(name, 0.0) for groups in by_group]))
              for name in names}
    jitter["swing loop line"] = jitter_estimate(frequencies, np.array([line_total(groups) for groups in by_group]))
    return {"swing": swing, "vref": vref, "pgate": pgate, "table": table, "jitter": jitter}


def noise_note(result, replica_gain, corner, tail, commit):
    """Markdown table of the swing loop's noise, by group and by device."""
    spots = list(result["table"])
    groups = [name for name, _ in NOISE_GROUPS if any(name in result["table"][s]["groups"] for s in spots)]
    lines = [f"Written by benches/replica_loop.py at {commit}, {corner}, {tail * 1e6:.0f} uA a cell"
             f" (800 MHz bias), one ring and replica on pgate. Schematic. Swing {result['swing']:.4f} V,"
             f" replica gain from pgate to vrep {replica_gain:.3f}.", "",
             "Fractional swing noise per root Hz:", "",
             "| Group | " + " | ".join(f"{spot / 1e6:g} MHz" for spot in spots) + " | Jitter estimate (ps) |",
             "|---|" + "---|" * (len(spots) + 1)]
    for group in groups:
        values = [result["table"][spot]["groups"].get(group, 0.0) for spot in spots]
        mark = " (own line)" if group in OUTSIDE_LINE else ""
        lines.append(f"| {group}{mark} | " + " | ".join(f"{value:.3g}" for value in values)
                     + f" | {result['jitter'][group] * 1e12:.2f} |")
    lines.append("| swing loop line | " + " | ".join(f"{result['table'][spot]['line']:.3g}" for spot in spots)
                 + f" | {result['jitter']['swing loop line'] * 1e12:.2f} |")
    lines += ["", "The jitter column integrates each group from 10 kHz to 25 MHz through the error function of a"
              " second-order 1.9 MHz loop at 800 MHz (estimate).", "",
              "Largest devices of the swing loop's line (fractional swing noise per root Hz):", "",
              "| Frequency | Device | Noise |", "|---|---|---|"]
    for spot in spots:
        for device, value in result["table"][spot]["top"]:
            lines.append(f"| {spot / 1e6:g} MHz | {device} | {value:.3g} |")
    return "\n".join(lines) + "\n"


# BENCH

def header_for(corner, folder):
    fet, res, cap, temp, vdd = CORNERS[corner]
    path = Path(folder) / f"header_{corner}.spice"
    try:
        path.write_text(crossing_header.header_text(fet, res, cap, temp, vdd))
    except crossing_header.HeaderError as error:
        raise LoopError(str(error)) from None
    return path, vdd


def commit_name():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "analog", "benches"], cwd=ROOT, capture_output=True,
                           text=True)
    name = result.stdout.strip() or "unknown"
    return name + (" with uncommitted changes to the netlists or benches" if state.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replica loop gain, range and noise")
    parser.add_argument("--work", type=Path, default=ROOT / "build/dev/replica_loop")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--loads", default=",".join(str(load) for load in LOADS))
    parser.add_argument("--noise-note", type=Path, help="write the noise table here")
    parser.add_argument("--skip-noise", action="store_true")
    args = parser.parse_args(argv)
    began = time.monotonic()
    folder = args.work.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "leaves.sp"
    failed = False
    try:
        netlist.write_text(netlist_text())
        corners = [corner for corner in args.corners.split(",") if corner]
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise LoopError(f"unknown corners {unknown}")
        loads = [int(load) for load in args.loads.split(",")]
        noise_gain = None
        print("| Corner | Tail (uA) | Load | pgate (V) | vrep - vref (mV) | DC gain (dB) | Crossover (MHz) |"
              " Phase margin (deg) | Replica gain | Supply (uA) |")
        print("|---|---|---|---|---|---|---|---|---|---|")
        for corner in corners:
            header, vdd = header_for(corner, folder)
            work = folder / corner
            work.mkdir(exist_ok=True)
            for tail in TAILS[corner]:
                for copies in loads:
                    result = measure_loop(header, netlist, work, vdd, tail, copies)
                    low = result["phase_margin"] < MARGIN_LIMIT
                    failed |= low
                    print(f"| {corner} | {tail * 1e6:.0f} | x{copies} | {result['pgate']:.3f} |"
                          f" {(result['vrep'] - result['vref']) * 1e3:+.2f} | {result['dc_gain_db']:.1f} |"
                          f" {result['crossover'] / 1e6:.1f} | {result['phase_margin']:.1f}{' low' if low else ''} |"
                          f" {result['replica_gain']:.2f} | {result['supply'] * 1e6:.0f} |", flush=True)
                    if corner == NOISE_CORNER and tail == TAILS[corner][1] and copies == 1:
                        noise_gain = result["replica_gain"]
            if corner == "ss_125C_1v71":
                output = work / "range.txt"
                run(work, "range", range_deck(header, netlist, vdd, TOP_BAND_TAIL, output))
                table = read_columns(output, ["vrep_dc", "vref_dc", "pgate_dc"])
                pgate, raised = lowest_held_pgate(table, vdd)
                short = pgate > PGATE_FLOOR
                failed |= short
                print(f"ss range at {TOP_BAND_TAIL * 1e6:.0f} uA: pgate {table[0, 3]:.3f} V, vrep - vref"
                      f" {(table[0, 1] - table[0, 2]) * 1e3:+.2f} mV; with the set point raised, the error grows by"
                      f" under {REGULATION:.0%} of the swing"
                      f" down to pgate {pgate:.3f} V ({raised * 1e3:.0f} mV raised){' (short of 0.2 V)' if short else ''}")
        if not args.skip_noise:
            if noise_gain is None:
                raise LoopError("the noise needs the tt 800 MHz loop run with one load")
            header, vdd = header_for(NOISE_CORNER, folder)
            work = folder / NOISE_CORNER
            tail = TAILS[NOISE_CORNER][1]
            result = measure_noise(header, netlist, work, vdd, tail, noise_gain)
            jitter = result["jitter"]["swing loop line"]
            for spot, row in result["table"].items():
                print(f"swing noise at {spot / 1e6:g} MHz: {row['line']:.3g} per root Hz in the line"
                      f" (guide {SWING_GUIDE:.2g})")
            print(f"swing loop jitter estimate {jitter * 1e12:.2f} ps (line {GUIDE_JITTER * 1e12:.0f} ps)")
            text = noise_note(result, noise_gain, NOISE_CORNER, tail, commit_name())
            print(text)
            if args.noise_note:
                args.noise_note.write_text(text)
    except (LoopError, OSError, ValueError) as error:
        note(f"replica loop bench failed: {error}")
        return 1
    note(f"replica loop bench wall time {time.monotonic() - began:.0f} s, one ngspice process at a time")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
