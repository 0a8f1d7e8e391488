import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402
import levels as analog_levels  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_REF = 50e6
T_REF = 1 / F_REF
TDC_CENTRE = 16

# TIME STEPS
MAX_STEP = 25e-12                 # 50 steps a cycle at 800 MHz
TDC_STEP = 100e-12                # where only the TDC moves; a free step ran three times slower
WINDOW = 30e-9                    # frequency window at the end of a tuning run
SETTLED_DRIFT = 1e-4              # between the last two windows; their own scatter is up to 4e-5

# SOLVER
# KLU takes a quarter off the run on the loop's loads with the same frequency
# to 1e-12. With d_cosim and .ic together ngspice stops at once with "out of
# memory", so such a deck asks for the default solver.
SOLVER = "klu"

CODES = ([f"b{k}" for k in range(3, -1, -1)] + [f"f{k}" for k in range(7, -1, -1)]
         + [f"n{k}" for k in range(4, -1, -1)])
TDC_BITS = [f"q{k}" for k in range(31, -1, -1)]


class DeckError(Exception):
    pass


class RunStopped(DeckError):
    """A run that another run's failure stopped or kept from starting."""


def note(text):
    # One write a line, so that lines from concurrent runs never interleave.
    sys.stderr.write(text.replace("=", " ") + "\n")
    sys.stderr.flush()


def bits(value, width):
    """MSB first."""
    if not 0 <= value < 1 << width:
        raise DeckError(f"{value} does not fit in {width} bits")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


# NGSPICE PROCESSES

class Runs:
    """The ngspice processes of one bench: at most limit at once, and once
    stop is called every running one is killed and no new one starts."""

    def __init__(self, limit=1):
        if limit < 1:
            raise DeckError(f"{limit} ngspice runs at once")
        self.limit = limit
        self.slots = threading.BoundedSemaphore(limit)
        self.lock = threading.Lock()
        self.live = set()
        self.stopped = False

    def run(self, deck):
        """ngspice's output on deck and its exit code."""
        with self.slots:
            try:
                with cores.core(stopped=lambda: self.stopped):
                    return self.started(deck)
            except cores.CoreError as error:
                if self.stopped:
                    raise RunStopped(f"{deck.name} not run, because another run failed") from error
                raise DeckError(f"{deck.name} not run: {error}") from error

    def started(self, deck):
        with self.lock:
            if self.stopped:
                raise RunStopped(f"{deck.name} not run, because another run failed")
            process = subprocess.Popen(["ngspice", "-b", str(deck.name)], cwd=deck.parent,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True)
            self.live.add(process)
        try:
            output, _ = process.communicate()
        finally:
            with self.lock:
                self.live.discard(process)
        if self.stopped:
            raise RunStopped(f"ngspice on {deck.name} ended, because another run failed")
        return output, process.returncode

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.live:
                process.kill()


RUNS = Runs()


def allow_runs(limit):
    """A fresh set of ngspice processes, at most limit at once."""
    global RUNS
    RUNS = Runs(limit)
    return RUNS


def stop_runs():
    RUNS.stop()


def concurrently(*tasks):
    """The tasks' results in order, each task run in its own thread. The
    first failure kills every ngspice run of the bench and is raised, so a
    lane still running cannot hide it or outlive it. With one ngspice run
    allowed at a time the tasks run one after another, so that each step's
    wall time holds no wait for another lane's run."""
    if RUNS.limit == 1:
        return [task() for task in tasks]
    failures = []
    with ThreadPoolExecutor(len(tasks)) as pool:
        futures = [pool.submit(task) for task in tasks]
        try:
            for future in as_completed(futures):
                error = future.exception()
                if error is not None:
                    if not failures:
                        stop_runs()
                    failures.append(error)
        except BaseException:
            stop_runs()
            raise
    # A lane nested in another calls stop_runs before its failure reaches
    # this level, so a stopped run can end first and is not the cause.
    if failures:
        raise next((error for error in failures if not isinstance(error, RunStopped)), failures[0])
    return [future.result() for future in futures]


def run_ngspice(deck, log):
    output, returncode = RUNS.run(deck)
    log.write_text(output)
    # The Icarus shim reports a few picoseconds of time reversal as an error
    # after a rejected time step, and carries on correctly, so it is only counted.
    reversals = output.count("time reversal")
    if reversals:
        note(f"{deck.name}: {reversals} time reversals of the Icarus shim after rejected steps")
    # A transient ended by the deck's own stop condition says so first.
    stopped = "condition met: stop" in output
    failed = [line for line in output.splitlines()
              if (re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                  and "time reversal" not in line)
              or ("simulation interrupted" in line.lower() and not stopped)
              or "aborted" in line.lower()
              or "mismatched xspice/co-simulator" in line.lower()
              or "no such vector" in line.lower()
              or "unable to open" in line.lower()
              or "timestep too small" in line.lower()]
    if returncode != 0 or failed:
        raise DeckError(f"ngspice failed on {deck.name}: "
                        + (failed[0].strip() if failed else f"exit {returncode}"))
    return output


def run_deck(folder, name, text):
    """Write the deck text as name.sp in folder, run it there and give its output."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return run_ngspice(deck, Path(folder) / f"{name}.log")


def with_klu(deck):
    if deck.count(".options method=trap\n") != 1:
        raise MeasureError("a deck to be given KLU has no single '.options method=trap' line")
    return deck.replace(".options method=trap\n", ".options method=trap klu\n")


# CORNER FILES

def default_header(folder, corner="tt"):
    """Typical corner header built from the PDK, for runs outside signoff."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = ["* typical corner", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "corners/tt.spice",
                 "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"]:
        lines.append(f".include {root / name}")
    lines += [".temp 27", ".param vdd=1.8"]
    path = folder / "header_tt.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header_vdd(header):
    match = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DeckError(f"no .param vdd in {header}")
    return float(match[-1])


class Netlists:
    """What a deck includes: models, standard cells, leaves, levels and stand-ins."""

    def __init__(self, folder, header, leaves, standins=None):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.leaves = [Path(name).resolve() for name in leaves or []]
        self.standins = None
        if standins:
            self.standins = self.folder / "standins.sp"
            self.standins.write_text(standins)
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.cells = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        self.have = analog_levels.defined(self.leaves + ([self.standins] if self.standins else []))

    def text(self, levels):
        lines = [f".include {self.header}"]
        has_cells = any(".subckt sky130_fd_sc_hd__buf_2" in leaf.read_text().lower()
                        for leaf in self.leaves)
        if not has_cells:
            lines.append(f".include {self.cells}")

        if self.standins:
            lines.append(f".include {self.standins}")
        lines += [f".include {leaf}" for leaf in self.leaves]
        lines += [f".include {path}" for path in analog_levels.files(levels, self.have)]
        return "\n".join(lines)

    def ring_node(self, node, core="xdco.xcore."):
        return analog_levels.ring_node(node, self.have, core)


# DECK TEXT

def buffer_cell(name, source, output, supply="vddd"):
    return f"x{name} {source} 0 0 {supply} {supply} {output} sky130_fd_sc_hd__buf_2"


def static_drivers(values, supply="vddd"):
    """Static code bits through buf_2 cells from the rails."""
    lines = []
    for name, value in values.items():
        rail = supply if value else "0"
        lines.append(buffer_cell(f"drive_{name}", rail, name, supply))
    return lines


def deck_text(title, body, run_time, save, data_file, start=0.0, max_step=MAX_STEP,
              snapshot=None, stop=None, solver=SOLVER, trtol=None, gmin_first=False):
    """The deck with its transient, saved from start on. With snapshot, every
    node is also written to that binary raw file, for a later run to start from.
    With stop, a condition that ends the transient early. With trtol, a deck
    holding an XSPICE device keeps that truncation-error factor, which ngspice
    would otherwise cut to 1. With gmin_first, the operating point starts with
    gmin stepping."""
    step = f" {max_step:.6g}" if max_step else ""
    options = f".options method=trap {solver}".strip() + (" noopiter" if gmin_first else "")
    control = [options, ".control", "set num_threads=1",
               *([f"set xtrtol={trtol:g}"] if trtol else []), "set wr_singlescale",
               "set wr_vecnames", *([f"stop when {stop}"] if stop else []),
               f"tran 5p {run_time:.6g} {start:.6g}{step}",
               "rusage all", f"wrdata {data_file} " + " ".join(save)]
    if snapshot:
        control += ["set filetype=binary", f"write {snapshot}"]
    control.append(".endc")
    return f"{title}\n{body}\n" + "\n".join(control) + "\n.end\n"


# START STATE

# Where Newton, gmin stepping and source stepping all fail, ngspice finds the
# operating point by a transient, 10 us long by default. In a loop deck the ring
# runs through it, which took over 25 minutes at ff_n40C_1v89 on the extracted
# core. The callers replace the oscillator's nodes by a settled state, so the
# transient need only settle the divider, TDC and switch, within a few cycles.
OPTRAN_STEP = 100e-12
OPTRAN_TIME = 20e-9


def operating_point(folder, name, body):
    """{node: voltage} at the operating point of a deck with no state held,
    or where ngspice finds none, at the end of a short transient from it."""
    deck = folder / f"{name}.cir"
    deck.write_text(f"* operating point, {name}\n{body}\n" + "\n".join(
        [f".options method=trap {SOLVER}", ".control", "set num_threads=1",
         f"optran 1 1 1 {OPTRAN_STEP:.4g} {OPTRAN_TIME:.4g} 0", "op", "rusage all",
         "set filetype=binary", f"write {name}.raw", ".endc", ".end"]) + "\n")
    run_ngspice(deck, folder / f"{name}.log")
    return measure.last_point(folder / f"{name}.raw")


def full_state(operating, settled, required=""):
    """Every node of a deck: its operating point, with the nodes that a settled
    run also has taken from that run. Every settled node whose name starts with
    required must be a node of the deck, so a renamed hierarchy cannot slip by."""
    missing = sorted(node for node in settled
                     if node.startswith(required) and node not in operating)
    if missing:
        raise DeckError(f"{len(missing)} settled nodes are not in the deck, first {missing[0]}")
    taken = sum(node in operating for node in settled)
    if taken == 0:
        raise DeckError("no settled node is a node of the deck")
    return {node: settled.get(node, value) for node, value in operating.items()}


def initial_conditions(state, prefix=""):
    """.ic lines for node voltages, with a hierarchy prefix for a deeper deck."""
    terms = [f"v({prefix}{node})={value:.6g}" for node, value in sorted(state.items())]
    return [".ic " + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8)]


# DCO TUNING

def ring_start(prefix, vdd, have):
    """Node voltages that start the ring off its balanced DC point, named as
    the netlist whose subcircuits are have names them."""
    return {analog_levels.ring_node("s1p", have, f"{prefix}xcore."): vdd,
            analog_levels.ring_node("s1n", have, f"{prefix}xcore."): vdd - 0.4}


def dco_state(nodes):
    """The nodes of the oscillator and its buffers, as a loop deck's xpll holds them."""
    keep = ("xdco.", "xbufp.", "xbufn.")
    return {node: value for node, value in nodes.items()
            if node.startswith(keep) or node in ("outp", "outn", "ck_main", "ck_tile")}


def window_frequencies(t, v, run_time, window=WINDOW, ends=None):
    """Frequency over the windows that end at ends, by default the last
    window of a run and the window before it."""
    rises = measure.crossings(t, v, 0.0, "rise")
    result = []
    for end in (run_time - window, run_time) if ends is None else ends:
        inside = rises[(rises >= end - window) & (rises <= end)]
        if len(inside) < 2:
            raise MeasureError(f"{len(inside)} rising edges in the window ending at {end * 1e9:.0f} ns")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return result


def swing_middle(outp, outn):
    """Level halfway through the ring's output swing."""
    levels = [0.5 * (np.max(v) + np.min(v)) for v in (outp, outn)]
    if not np.all(np.isfinite(levels)):
        raise MeasureError("the ring's outputs are not finite")
    return float(np.mean(levels))


def tuning_run(netlists, folder, vdd, band, fine, run_time, snapshot=False, middle=None,
               ends=None, max_step=MAX_STEP):
    """DCO with both output buffers from its own operating point: its frequency
    over the last window, every node at the end when snapshot is set, and the
    level halfway through the outputs' swing.

    With middle, the outputs are held there for the operating point. The
    buffers' coupling capacitors then start near their charge in oscillation,
    where an output held at the rail took them 300 ns and more to recover
    (1.2 LSB short at ss_125C_1v71 after 300 ns). Such a run must agree with
    its window before within SETTLED_DRIFT.

    With ends, the first value is the list of frequencies over the windows
    that end there instead.

    A settled state is not reused for another code: a large fine-code step
    kicks the fine DAC's filtered mirror gate, which then takes microseconds
    to recover."""
    folder = Path(folder)
    codes = dict(zip(CODES[:12], bits(band, 4) + bits(fine, 8)))
    state = ring_start("xdco.", vdd, netlists.have)
    if middle is not None:
        state.update(outp=middle, outn=middle)
    body = "\n".join([
        netlists.text(["dco"]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        *static_drivers(codes),
        "xdco " + " ".join(CODES[:12]) + " outp outn vdda 0 dco",
        "xbufp outp ck_main vdda 0 out_buffer",
        "xbufn outn ck_tile vdda 0 out_buffer",
        "cwmain ck_main 0 5f",
        "cwtile ck_tile 0 5f",
        *initial_conditions(state),
    ])
    stem = f"tune_b{band}_f{fine}_{round(run_time * 1e9)}ns" + ("_mid" if middle is not None else "")
    windows = 1 if middle is None else 2
    first = run_time - windows * WINDOW if ends is None else min(ends) - WINDOW
    raw = f"{stem}.raw" if snapshot else None
    deck = folder / f"{stem}.cir"
    deck.write_text(deck_text(f"* DCO tuning, band {band} fine {fine}", body, run_time,
                              ["v(outp)", "v(outn)"], f"{stem}.txt",
                              start=first, max_step=max_step, snapshot=raw))
    run_ngspice(deck, folder / f"{stem}.log")
    data = measure.load_wrdata(folder / f"{stem}.txt", ["outp", "outn"])
    t, outp = data["outp"]
    outn = data["outn"][1]
    if ends is not None:
        frequency = window_frequencies(t, outp - outn, run_time, ends=ends)
    elif middle is None:
        frequency = measure.frequency(t, outp - outn, 0.0)
    else:
        earlier, frequency = window_frequencies(t, outp - outn, run_time)
        if abs(frequency / earlier - 1) > SETTLED_DRIFT:
            raise MeasureError(f"band {band} fine {fine} moved {(frequency - earlier) / 1e3:+.1f} kHz"
                               " between its last two windows, so it has not settled")
        note(f"band {band} fine {fine}: {frequency / 1e6:.4f} MHz,"
             f" {(frequency - earlier) / 1e3:+.1f} kHz from the window before")
    settled = dco_state(measure.last_point(folder / raw)) if snapshot else None
    return frequency, settled, swing_middle(outp, outn)


# TDC AND DIVIDER

def tdc_step(netlists, folder, vdd, trimmed=False):
    """TDC step from the slope of the count against stop minus start, the
    phase at which the count steps to 16, and the start clkbuf_4's delay.
    A trimmed run ends at the last reference falling edge, 1 ns after the
    last count is read."""
    offsets = np.arange(-6, 7) * 30e-12
    start = 5e-9
    edge = 100e-12
    ref = [(0.0, 0.0)]
    stop = [(0.0, 0.0)]
    for k, offset in enumerate(offsets):
        rise = start + k * T_REF
        ref += [(rise, 0.0), (rise + edge, vdd), (rise + T_REF / 2, vdd),
                (rise + T_REF / 2 + edge, 0.0)]
        stop += [(rise + offset, 0.0), (rise + offset + edge, vdd),
                 (rise + offset + T_REF / 4, vdd), (rise + offset + T_REF / 4 + edge, 0.0)]

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

    run_time = start + (len(offsets) - (0.5 if trimmed else 0)) * T_REF
    body = "\n".join([
        netlists.text(["tdc"]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        f"vstart start_source 0 {pwl(ref)}",
        f"vstop stop_source 0 {pwl(stop)}",
        "xstartbuf start_source 0 0 vddd vddd start sky130_fd_sc_hd__clkbuf_4",
        buffer_cell("stopbuf", "stop_source", "stop"),
        *static_drivers({"cal1": 0, "cal0": 0, "ckp": 0, "ckn": 0}),
        "xtdc start stop cal1 cal0 ckp ckn " + " ".join(TDC_BITS) + " vdda 0 tdc",
        *[f"cq{k} q{k} 0 2f" for k in range(32)],
    ])
    deck = folder / "tdc_step.cir"
    names = ["start", "stop"] + TDC_BITS
    deck.write_text(deck_text("* TDC step", body, run_time, [f"v({name})" for name in names],
                              "tdc_step.txt", max_step=TDC_STEP))
    run_ngspice(deck, folder / "tdc_step.log")
    data = measure.load_wrdata(folder / "tdc_step.txt", names)
    t = data["start"][0]
    starts = measure.crossings(*data["start"], vdd / 2, "rise")
    stops = measure.crossings(*data["stop"], vdd / 2, "rise")
    if len(starts) != len(offsets) or len(stops) != len(offsets):
        raise DeckError("TDC step deck lost start or stop edges")
    delays = stops - starts
    counts = []
    for rise in starts:
        sample = rise + T_REF / 2 - 1e-9
        counts.append(sum(int(np.interp(sample, t, data[name][1]) > vdd / 2)
                          for name in TDC_BITS))
    counts = np.array(counts)
    tap, phase16 = tdc_fit(delays, counts)
    sources = start + np.arange(len(offsets)) * T_REF + edge / 2
    buffer_delay = float(np.mean(starts - sources))
    note(f"TDC counts {counts.tolist()} for stop delays "
         f"{[round(d * 1e12) for d in delays]} ps, step {tap * 1e12:.2f} ps,"
         f" code 16 from {phase16 * 1e12:.1f} ps, clkbuf_4 delay {buffer_delay * 1e12:.1f} ps")
    return tap, phase16, buffer_delay


def tdc_fit(delays, counts):
    """Step and the delay at which the count steps from 15 to 16, from a line
    through the counts off the rails. A count is the floor of its delay in
    steps, so the line lies half a step below the steps and the count-16 step
    is where the line crosses 15.5."""
    delays = np.asarray(delays, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if delays.shape != counts.shape or delays.ndim != 1:
        raise MeasureError("delays and counts must be 1-D and of equal length")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(counts))):
        raise MeasureError("delays and counts must be finite")
    inside = (counts > 0) & (counts < 2 * TDC_CENTRE)
    if inside.sum() < 6:
        raise DeckError(f"TDC counts {counts.tolist()} leave too few points off the rails")
    slope, intercept = np.polyfit(delays[inside], counts[inside], 1)
    if slope <= 0:
        raise DeckError(f"TDC count falls with a later stop: counts {counts.tolist()}")
    return float(1 / slope), float((TDC_CENTRE - 0.5 - intercept) / slope)


def divider_delay(netlists, folder, vdd, ratio=16, run_time=70e-9):
    """Mean delay from a ck rise to the div rise it causes, dividing by ratio
    a clock at ratio times the reference."""
    period = T_REF / ratio
    edge = 30e-12
    body = "\n".join([
        netlists.text(["divider"]),
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        f"vck ck_source 0 pulse(0 {vdd} 1n {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
        "xckbuf ck_source 0 0 vddd vddd ck sky130_fd_sc_hd__clkbuf_4",
        "cwck ck 0 5f",
        *static_drivers(dict(zip(CODES[12:], bits(ratio, 5)), align=0)),
        "xdiv ck " + " ".join(CODES[12:]) + " align div vdda 0 divider",
        "cwdiv div 0 10f",             # TDC stop input and wire
    ])
    deck = folder / "divider_fit.cir"
    deck.write_text(deck_text("* divider delay", body, run_time, ["v(ck)", "v(div)"],
                              "divider_fit.txt"))
    run_ngspice(deck, folder / "divider_fit.log")
    data = measure.load_wrdata(folder / "divider_fit.txt", ["ck", "div"])
    clocks = measure.crossings(*data["ck"], vdd / 2, "rise")
    divs = measure.crossings(*data["div"], vdd / 2, "rise")
    divs = divs[divs > clocks[0]] if len(clocks) else divs
    if len(divs) < 3:
        raise DeckError(f"{len(divs)} divider edges in the divider deck")

    # The count starts from its operating point, so the first period is short.
    ratios = np.diff(divs)[1:] / period
    divs = divs[1:]
    if np.any(np.abs(ratios - ratio) > 0.5):
        raise DeckError(f"divider periods of {np.round(ratios, 2).tolist()} ck cycles")
    delays = [d - clocks[clocks < d][-1] for d in divs]
    delay = float(np.mean(delays))
    note(f"divider: ck to div {delay * 1e12:.1f} ps over {len(delays)} edges")
    return delay
