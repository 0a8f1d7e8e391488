#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("tail_unit", "bias_ref", "band_dac", "band_cell", "fine_dac", "vtoi")
TARGET_TAIL_UA = 500.0    # 800 MHz at tt, osc bench code (band 5, fine 178) at 0922008
FINE_BAND = 5             # band holding the target code
CELL_UNITS = 10           # tail units in one ring cell
OTHER_UNITS = 34          # three more ring cells and the replica
BAND_STEPS = ((8, 7), (7, 8), (4, 3), (12, 11), (0, 15), (15, 0))   # decoder hazards and full swings
BAND_STEP_FINE = 128
STEP_EDGE = 20e-9
STEP_TIME = 300e-9
STEP_SETTLED = 0.1         # last share of a band step run taken as settled
PASS_DEVICE = "@m.xvtoi.xmpa.msky130_fd_pr__pfet_01v8_lvt"   # one of the V-to-I's two pass devices


def fail(message):
    print(f"control_dc: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------ DECK
def deck_head(header, netlist):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = ["* control path testbench", f".include {header}", f".include {cells}"]
    if netlist:
        lines.append(f".include {netlist}")
    else:
        lines += [f".include {ROOT}/analog/{name}.sp" for name in LEAVES]
    return lines


def deck_circuit(band, fine):
    lines = ["", "* SUPPLIES",
             "vdd_bias vddb 0 {vdd}", "vdd_ctrl vddc 0 {vdd}", "vdd_logic vddl 0 {vdd}"]
    lines += ["", "* CODE INPUTS THROUGH LOGIC BUFFERS"]
    bits = [f"b{k}" for k in range(3, -1, -1)] + [f"f{k}" for k in range(7, -1, -1)]
    for name in bits:
        level = code_bit(name, band, fine)
        lines.append(f"v{name} p{name} 0 {{{level}*vdd}}")
        lines.append(f"xbuf{name} p{name} 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2")
    lines += ["", "* DEVICE UNDER TEST",
              "xbias nbias vref vddb 0 bias_ref",
              "xband b3 b2 b1 b0 nbias idac vddc 0 band_dac",
              "xfine f7 f6 f5 f4 f3 f2 f1 f0 nbias idac vddc 0 fine_dac",
              "vdac iin idac 0",
              "xvtoi iin ntail vddc 0 vtoi"]
    lines += ["", "* RING TAIL LOAD",
              "* One measured ring cell's tail, drain held at 0.9 V; the other three cells",
              "* and the replica load ntail with the rest of the units.",
              "vtail dtail 0 0.9", "vrest drest 0 0.9"]
    lines += [f"xtail{i} dtail ntail 0 tail_unit" for i in range(CELL_UNITS)]
    lines += [f"xrest{i} drest ntail 0 tail_unit" for i in range(OTHER_UNITS)]
    lines.append("cwire_ntail ntail 0 30f")
    lines.append("* replica amplifier mirror on nbias")
    lines.append("xrepl drepl nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58")
    lines.append("vrepl drepl 0 0.9")
    return lines


def code_bit(name, band, fine):
    index = int(name[1:])
    value = band if name[0] == "b" else fine
    return (value >> index) & 1


def alter_lines(band, fine):
    lines = []
    for k in range(4):
        lines.append(f"alter vb{k} dc = {code_bit(f'b{k}', band, fine)}*vdd_value")
    for k in range(8):
        lines.append(f"alter vf{k} dc = {code_bit(f'f{k}', band, fine)}*vdd_value")
    return lines


def sweep_codes():
    codes = [(band, 0) for band in range(16)] + [(band, 255) for band in range(16)]
    codes += [(FINE_BAND, fine) for fine in range(256)]
    return codes


def dc_deck(header, netlist):
    lines = deck_head(header, netlist) + deck_circuit(0, 0)
    lines += ["", ".control", "set num_threads=1", "let vdd_value = @vdd_ctrl[dc]"]
    for band, fine in sweep_codes():
        lines += alter_lines(band, fine)
        lines += ["op",
                  "let itail = -i(vtail)",
                  "let pctrl = -i(vdd_ctrl)*vdd_value",
                  "let pbias = -i(vdd_bias)*vdd_value",
                  "let idac = i(vdac)",
                  f"echo row {band} {fine} $&itail $&pctrl $&pbias $&v(vref) $&v(nbias) $&vdd_value $&idac"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(header, netlist, band, fine):
    lines = deck_head(header, netlist) + deck_circuit(band, fine)
    lines += ["", "* SMALL-SIGNAL INJECTION AT IIN", "iac 0 iin dc 0 ac 1e-6"]
    lines += ["", ".control", "set num_threads=1", "op",
              f"let vdsat = abs({PASS_DEVICE}[vdsat])",
              "echo oprow $&v(xvtoi.vs) $&v(ntail) $&vdsat",
              "ac dec 40 1e4 1e10",
              "let gain = mag(i(vtail))/1e-6",
              "let g0 = gain[0]",
              "meas ac fpole when gain = {0.7071*g0} fall=1",
              "let gpeak = vecmax(gain)/g0",
              "echo acrow $&g0 $&fpole $&gpeak",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, band, fine, spot):
    lines = deck_head(header, netlist) + deck_circuit(band, fine)
    lines = [line.replace("vdd_ctrl vddc 0 {vdd}", "vdd_ctrl vddc 0 dc {vdd} ac 1") for line in lines]
    lines += ["", "* TAIL CURRENT AS A VOLTAGE FOR .NOISE",
              "htail nsense 0 vtail 1", "rsense nsense 0 1g"]
    lines += ["", ".control", "set num_threads=1", "op",
              "let itail = -i(vtail)", "echo oprow $&itail",
              f"noise v(nsense) vdd_ctrl dec 1 {spot:g} {spot:g} 1",
              "setplot noise1",
              "print all > {out}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_step_deck(header, netlist, before, after, vdd, fine=BAND_STEP_FINE):
    """Path transient with the band code stepping from before to after at STEP_EDGE."""
    lines = deck_head(header, netlist) + deck_circuit(before, fine)
    for k in range(4):
        old, new = ((before >> k) & 1) * vdd, ((after >> k) & 1) * vdd
        source = f"vb{k} pb{k} 0 "
        lines = [f"{source}pwl(0 {old:g} {STEP_EDGE - 50e-12:.6g} {old:g} {STEP_EDGE + 50e-12:.6g} {new:g})"
                 if line.startswith(source) else line for line in lines]
    lines += ["", ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 0.01n {STEP_TIME:.6g} 0 0.05n", "let itail = -i(vtail)",
              f"wrdata band_{before}_{after}.txt itail", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_contributions(path):
    """Per-device output noise from an ngspice noise summary, in A per root Hz."""
    devices = {}
    total = None
    for line in Path(path).read_text().splitlines():
        parts = line.split(" = ")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), float(parts[1])
        if name == "onoise_spectrum":
            total = value
        elif name.startswith("onoise.m.") and name.rsplit(".", 1)[1].startswith("msky130"):
            devices[name[len("onoise."):]] = value
        elif name.startswith("onoise_r.") and name.rsplit(".", 1)[1] in ("rbody", "rhead"):
            devices[name[len("onoise_"):]] = value
    if total is None or not devices:
        raise ValueError(f"no noise summary in {path}")
    return total, devices


def run(deck_text, work, name):
    path = Path(work) / f"{name}.sp"
    path.write_text(deck_text)
    with cores.core():
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                cwd=work)
    (Path(work) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


# ------------------------------------------------------------------ ANALYSIS
def parse_rows(text, tag, width):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != width + 1:
                raise ValueError(f"garbled {tag} line: {line}")
            rows.append([float(p) for p in parts[1:]])
    if not rows:
        raise ValueError(f"no {tag} lines")
    return np.array(rows)


def band_step_excess(t, current, edge=STEP_EDGE, settled=STEP_SETTLED):
    """How far a band step's tail current leaves the span between its two
    settled levels, in steps: (above the higher level, below the lower)."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 20:
        raise ValueError("a band step trace needs twenty points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) < 0):
        raise ValueError("band step times or currents are not finite and rising")
    before = t < edge
    late = t >= t[-1] - settled * (t[-1] - edge)
    if not np.any(before) or t[-1] <= edge or late.sum() < 5:
        raise ValueError("the band step trace does not span its edge")
    start, end = current[before][-1], float(np.mean(current[late]))
    step = abs(end - start)
    if step == 0:
        raise ValueError("the band step moves no current")
    if np.ptp(current[late]) > 0.05 * step:
        raise ValueError("the band step has not settled by the end of its run")
    after = current[t >= edge]
    high, low = max(start, end), min(start, end)
    return (max(float(after.max()) - high, 0.0) / step, max(low - float(after.min()), 0.0) / step)


def analyse_sweep(rows):
    """rows: band, fine, itail, pctrl, pbias, ... for the codes of sweep_codes()."""
    table = {(int(r[0]), int(r[1])): r for r in rows}
    expected = sweep_codes()
    missing = [code for code in expected if code not in table]
    if missing:
        raise ValueError(f"missing codes {missing[:4]}")
    low = np.array([table[(b, 0)][2] for b in range(16)])
    high = np.array([table[(b, 255)][2] for b in range(16)])
    fine = np.array([table[(FINE_BAND, f)][2] for f in range(256)])
    band_step = np.diff(low)
    fine_step = np.diff(fine)
    full_scale = high[15]
    # intercept: straight line through the band sweep at fine 0, taken back to zero DAC current
    # Zero-code intercept: the V-to-I line through bands 0 to 7 at fine 0, taken back to zero
    # DAC current. The upper bands are left out because headroom bends them at hot corners;
    # that bend shows in the band steps and the full-range fit.
    dac_low = np.array([table[(b, 0)][8] for b in range(8)])
    slope, intercept = np.polyfit(dac_low, low[:8], 1)
    slope_all, intercept_all = np.polyfit(rows[:, 8], rows[:, 2], 1)
    result = {
        "itail_min_ua": low[0] * 1e6,
        "itail_max_ua": full_scale * 1e6,
        "band_step_ua": float(np.mean(band_step)) * 1e6,
        "band_step_min_ua": float(np.min(band_step)) * 1e6,
        "band_step_max_ua": float(np.max(band_step)) * 1e6,
        "fine_lsb_ua": (fine[255] - fine[0]) / 255 * 1e6,
        "fine_step_min_ua": float(np.min(fine_step)) * 1e6,
        "fine_step_max_ua": float(np.max(fine_step)) * 1e6,
        "fine_span_band_steps": (fine[255] - fine[0]) / float(np.mean(band_step)),
        "overlap_min_pct": float(np.min((high[:-1] - low[1:]) / (high[1:] - low[1:]))) * 100,
        "band_monotonic": float(np.all(band_step > 0) and np.all(np.diff(high) > 0)),
        "fine_monotonic": float(np.all(fine_step > 0)),
        "vtoi_gain": slope,
        "intercept_pct": intercept / full_scale * 100,
        "vtoi_gain_full_range": slope_all,
        "intercept_full_range_pct": intercept_all / full_scale * 100,
    }
    return result, low, high, fine, table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--skip-noise", action="store_true")
    parser.add_argument("--band-steps", action="store_true", help="band code steps through the decoder")
    parser.add_argument("--code-steps", default="", help="band:fine pairs, each stepped by one fine LSB")
    args = parser.parse_args()
    if not args.header:
        fail("no corner header given")
    work = str(Path(args.work or tempfile.mkdtemp(prefix="control_dc_")).resolve())
    Path(work).mkdir(parents=True, exist_ok=True)

    try:
        text = run(dc_deck(args.header, args.netlist), work, "dc")
        rows = parse_rows(text, "row", 9)
        result, low, high, fine, table = analyse_sweep(rows)
    except ValueError as error:
        fail(f"sweep unreadable ({error}), see dc.log")
    np.savetxt(Path(work) / "sweep.txt", rows, header="band fine itail pctrl pbias vref nbias vdd idac")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    print(f"vref_swing_v = {rows[0][7] - rows[0][5]:.6g}")
    print(f"nbias_v = {rows[0][6]:.6g}")
    print(f"pbias_mw = {rows[0][4] * 1e3:.6g}")

    # code nearest the 800 MHz tail current
    target = TARGET_TAIL_UA * 1e-6
    best = min(table.values(), key=lambda r: abs(r[2] - target) if r[0] == FINE_BAND else 1.0)
    band, code = int(best[0]), int(best[1])
    print(f"target_band = {band}")
    print(f"target_fine = {code}")
    print(f"target_itail_ua = {best[2] * 1e6:.6g}")
    print(f"pctrl_target_mw = {best[3] * 1e3:.6g}")

    for label, (b, f) in (("low", (0, 0)), ("target", (band, code)), ("high", (15, 255))):
        try:
            text = run(ac_deck(args.header, args.netlist, b, f), work, f"ac_{label}")
            ac = parse_rows(text, "acrow", 3)
            vs, ntail, vdsat = parse_rows(text, "oprow", 3)[0]
        except ValueError as error:
            fail(f"ac run {label} unreadable ({error})")
        print(f"vs_{label}_v = {vs:.6g}")
        print(f"pass_vsd_{label}_v = {vs - ntail:.6g}")
        print(f"pass_vdsat_{label}_v = {vdsat:.6g}")
        print(f"ac_gain_{label} = {ac[0][0]:.6g}")
        print(f"ntail_pole_{label}_mhz = {ac[0][1] / 1e6:.6g}")
        print(f"ac_peaking_{label}_db = {20 * np.log10(ac[0][2]):.6g}")

    if not args.skip_noise:
        for spot in (1e4, 1e5, 1e6, 1e7):
            label = f"{int(spot / 1e3)}k"
            out = Path(work) / f"noise_{label}.txt"
            deck = noise_deck(args.header, args.netlist, band, code, spot).replace("{out}", str(out))
            try:
                op = parse_rows(run(deck, work, f"noise_{label}"), "oprow", 1)
                total, devices = noise_contributions(out)
            except (ValueError, OSError) as error:
                fail(f"noise run at {label} unreadable ({error})")
            ring = sum(v * v for k, v in devices.items() if k.split(".", 1)[1].startswith("xtail"))
            mirror = sum(v * v for k, v in devices.items() if k.split(".", 1)[1].startswith("xvtoi.xmt"))
            control = max(total ** 2 - ring, 0.0) ** 0.5
            print(f"noise_frac_{label} = {total / op[0][0]:.6g}")
            print(f"noise_frac_control_{label} = {control / op[0][0]:.6g}")
            print(f"noise_frac_mirror_{label} = {mirror ** 0.5 / op[0][0]:.6g}")
            ranked = sorted(devices.items(), key=lambda item: -item[1])
            with open(Path(work) / f"noise_rank_{label}.txt", "w") as handle:
                for name, value in ranked:
                    handle.write(f"{value / op[0][0]:.4e} {name}\n")

    if args.band_steps:
        vdd = header_vdd(args.header)
        for before, after in BAND_STEPS:
            run(band_step_deck(args.header, args.netlist, before, after, vdd), work, f"band_{before}_{after}")
            try:
                data = np.loadtxt(Path(work) / f"band_{before}_{after}.txt", ndmin=2)
                above, below = band_step_excess(data[:, 0], data[:, 1])
            except (ValueError, OSError, IndexError) as error:
                fail(f"band step {before} to {after} unreadable ({error})")
            print(f"band_step_{before}_{after}_above = {above:.6g}")
            print(f"band_step_{before}_{after}_below = {below:.6g}")

    if args.code_steps:
        code_steps(args.header, args.netlist, work, args.code_steps)


def header_vdd(header):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.I | re.M)
    if not found:
        fail(f"no .param vdd in {header}")
    return float(found[-1])


def parse_code_steps(text):
    """'11:166,7:175' as [(11, 166), (7, 175)]."""
    pairs = []
    for item in text.split(","):
        try:
            band, fine = (int(part) for part in item.split(":"))
        except ValueError:
            raise ValueError(f"code step {item!r} is not band:fine") from None
        if not (0 <= band < 16 and 0 <= fine < 255):
            raise ValueError(f"code step {item!r} is out of range")
        pairs.append((band, fine))
    return pairs


def code_steps(header, netlist, work, text):
    """Delay and lag of the tail current for 1-LSB fine steps, with the model bench's decks and fit."""
    import blocks  # imports this module, so it is loaded only here
    try:
        pairs = parse_code_steps(text)
    except ValueError as error:
        fail(str(error))
    vdd = header_vdd(header)
    folder = Path(work)
    for band in sorted({band for band, _ in pairs}):
        codes = sorted({fine for b, fine in pairs if b == band})
        swept = sorted(set(codes) | {fine + 1 for fine in codes})
        try:
            currents = dict(zip(swept, blocks.tail_currents(header, netlist, folder, band, swept)))
            fits = blocks.current_steps(header, netlist, folder, vdd, band,
                                        [(fine, fine + 1, (currents[fine], currents[fine + 1])) for fine in codes])
        except (blocks.BlockError, blocks.MeasureError) as error:
            fail(f"code steps in band {band} failed ({error})")
        for fine in codes:
            fit = fits[fine]
            name = f"code_step_{band}_{fine}"
            print(f"{name}_delay_ns = {fit['delay_s'] * 1e9:.6g}")
            print(f"{name}_lag_ns = {fit['lag_s'] * 1e9:.6g}")
            print(f"{name}_ns = {(fit['delay_s'] + fit['lag_s']) * 1e9:.6g}")


if __name__ == "__main__":
    main()
