import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from model import logic  # noqa: E402

LOOP_RTL = [ROOT / "rtl" / name for name in
            ("tdc_decode.sv", "loop_filter.sv", "sigma_delta.sv", "lock_detect.sv", "pll_logic.sv")]
TOP_RTL = [ROOT / "rtl" / f"{name}.sv" for name in
           ("tdc_decode", "loop_filter", "sigma_delta", "lock_detect", "freq_counter", "watchdog",
            "norm_divide", "tdc_norm", "dco_norm", "band_search", "hop_sequencer", "regs", "sequencer",
            "skytileclock_logic")]


def replay(vectors, build):
    """Replay a model vector file into pll_logic; returns (cycles, mismatches)."""
    rows = logic.read_vectors(vectors)
    stimulus = build / "replay_stimulus.txt"
    response = build / "replay_response.txt"
    stimulus.write_text("".join(" ".join(f"{value:x}" for value in row) + "\n" for row, _ in rows))
    binary = build / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, LOOP_RTL),
                    str(HERE / "loop_vectors_tb.sv")], check=True)
    subprocess.run(["vvp", "-N", str(binary), f"+stimulus={stimulus}", f"+response={response}"],
                   check=True, stdout=subprocess.DEVNULL)
    got = [[int(value) for value in line.split()] for line in response.read_text().splitlines()]
    if len(got) != len(rows):
        raise RuntimeError(f"the RTL gave {len(got)} cycles for {len(rows)} vectors")
    mismatches = [cycle for cycle, ((_, want), have) in enumerate(zip(rows, got)) if want != have]
    return len(rows), mismatches


def replay_top(rows, norms, build):
    """Replay calibrating-top vectors into skytileclock_logic; returns (cycles, mismatches)."""
    stimulus = build / "top_stimulus.txt"
    response = build / "top_response.txt"
    stimulus.write_text("".join(" ".join(f"{value:x}" for value in row) + "\n" for row, _ in rows))
    binary = build / "top_replay.vvp"
    packed = sum(norms[1][n] << 8 * (n - 8) for n in range(8, 17))
    subprocess.run(["iverilog", "-g2012", f"-Ptop_vectors_tb.TDC_NORM={norms[0]}",
                    f"-Ptop_vectors_tb.DCO_NORMS=72'h{packed:018x}", "-o", str(binary), *map(str, TOP_RTL),
                    str(HERE / "top_vectors_tb.sv")], check=True)
    subprocess.run(["vvp", "-N", str(binary), f"+stimulus={stimulus}", f"+response={response}"],
                   check=True, stdout=subprocess.DEVNULL)
    got = [[int(value) for value in line.split()] for line in response.read_text().splitlines()]
    if len(got) != len(rows):
        raise RuntimeError(f"the RTL gave {len(got)} cycles for {len(rows)} vectors")
    mismatches = [cycle for cycle, ((_, want), have) in enumerate(zip(rows, got)) if want != have]
    return len(rows), mismatches


def main():
    build = Path(os.environ.get("LOGIC_BUILD", ROOT / "build" / "rtl" / "replay"))
    build.mkdir(parents=True, exist_ok=True)
    passed = failed = 0
    for corner in ("tt", "ss", "ff"):
        params = logic_params(corner)
        vectors = build / f"vectors_{corner}.txt"
        rows, _ = logic.loop_vectors(params)
        logic.write_vectors(vectors, rows)
        locked = [response[4] for _, response in rows]
        cycles, mismatches = replay(vectors, build)
        ok = not mismatches and locked[199] and locked[-1]
        detail = (f"{cycles} cycles, {len(mismatches)} mismatches from cycle "
                  f"{mismatches[0] if mismatches else 'none'}, lock before and after the hop "
                  f"{locked[199]} {locked[-1]}")
        print(f"{'PASS' if ok else 'FAIL'} replay_{corner}_lock_and_hop: {detail}")
        passed, failed = passed + ok, failed + (not ok)

        rows, _, norms = logic.top_vectors(params)
        cycles, mismatches = replay_top(rows, norms, build)
        tile = [response[4] for _, response in rows]
        ok = not mismatches and tile[-1] == 1 and rows[-1][1][2] == 16
        first = mismatches[0] if mismatches else None
        detail = (f"{cycles} cycles, {len(mismatches)} mismatches from cycle {first if mismatches else 'none'}"
                  + (f" (model {rows[first][1]})" if mismatches else "")
                  + f", tile on the DCO at N = {rows[-1][1][2]} at the end {tile[-1]}")
        print(f"{'PASS' if ok else 'FAIL'} replay_{corner}_calibrating_top_hops: {detail}")
        passed, failed = passed + ok, failed + (not ok)

        for name, offset in logic.PRESET_CASE_OFFSETS.items():
            ok = preset_case(params, corner, name, offset, build)
            passed, failed = passed + ok, failed + (not ok)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


def preset_case(params, corner, name, offset, build):
    """Lock at N = 16 from the 12-step start with the preset offset LSB off the tuned code,
    judged by the loop's lock criterion on the model's run, which the RTL must replay exactly."""
    rows, frequencies, preset, tuned = logic.preset_case(params, offset)
    vectors = build / f"preset_{corner}_{name}.txt"
    logic.write_vectors(vectors, rows)
    cycles, mismatches = replay(vectors, build)
    locked, first, worst, error = logic.lock_verdict(rows, frequencies)
    ok = locked and not mismatches

    # Phase after the step has decayed, where a static offset shows.
    errors = [response[logic.RESPONSE_NAMES.index("phase_error")] for _, response in rows[16:100]]
    edge = sum(abs(value) >= logic.LOCK_TAPS for value in errors)
    print(f"{'PASS' if ok else 'FAIL'} preset_{corner}_{name}: preset {preset / 16:.4f} against the tuned"
          f" code {tuned:.4f}, lock asserted after {first} cycles, last {logic.LOCK_JUDGED_CYCLES} cycles within"
          f" {worst} taps of centre and {100 * error:+.4f}% of 800 MHz, phase {min(errors)} to {max(errors)} taps"
          f" over cycles 16 to 99 with {edge} of them at {logic.LOCK_TAPS} taps or more, {cycles} cycles,"
          f" {len(mismatches)} mismatches from cycle {mismatches[0] if mismatches else 'none'}")
    return ok


def logic_params(corner):
    import json
    return json.loads((ROOT / "tests" / "cases" / f"model_params_{corner}.json").read_text())


if __name__ == "__main__":
    sys.exit(main())
