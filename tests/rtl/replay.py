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
        rows = logic.loop_vectors(params)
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
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


def logic_params(corner):
    import json
    return json.loads((ROOT / "tests" / "cases" / f"model_params_{corner}.json").read_text())


if __name__ == "__main__":
    sys.exit(main())
