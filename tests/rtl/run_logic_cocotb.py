import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = ["tdc_decode", "loop_filter", "sigma_delta", "lock_detect", "freq_counter", "watchdog",
           "norm_divide", "tdc_norm", "dco_norm", "band_search", "hop_sequencer", "regs",
           "sequencer", "skytileclock_logic"]
CHECK = re.compile(r"^(PASS|FAIL) (\S+)")


def crashed_tests(results):
    """Names of cocotb tests that ended in an exception rather than in their own checks."""
    tree = ElementTree.parse(results)
    names = []
    for case in tree.iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            names.append(case.get("name"))
    return names


def main():
    build = Path(os.environ.get("LOGIC_BUILD", ROOT / "build" / "rtl" / "cocotb"))
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in SOURCES],
                 hdl_toplevel="skytileclock_logic", build_dir=build, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=build / "build.log")
    log = build / "test.log"
    results = runner.test(hdl_toplevel="skytileclock_logic", test_module="logic_cocotb",
                          build_dir=build, test_dir=HERE, testcase=sys.argv[1:] or None, seed=1,
                          extra_env={"PYTHONPATH": str(HERE)}, log_file=log,
                          results_xml=str(build / "results.xml"))
    passed = failed = 0
    for line in log.read_text().splitlines():
        match = CHECK.match(line)
        if match:
            print(line)
            if match.group(1) == "PASS":
                passed += 1
            else:
                failed += 1
        elif line.startswith(("calibration at", "hop settling at", "timing")):
            print(line, file=sys.stderr)
    for name in crashed_tests(results):
        print(f"FAIL {name}: the test ended in an exception, see {log}")
        failed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
