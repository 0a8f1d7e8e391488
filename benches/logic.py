#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
SUITES = ("bench", "reset")


class LogicBenchError(Exception):
    pass


def summary(text):
    """Passed and failed counts from the one closing line of a suite's output."""
    lines = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in lines if match]
    if len(found) != 1:
        raise LogicBenchError(f"expected one closing line 'N passed, M failed', found {len(found)}")
    passed, failed = (int(value) for value in found[0].groups())
    if passed + failed == 0:
        raise LogicBenchError("the suite ran no case")
    return passed, failed


def run_suite(target):
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "tests" / "rtl"), target],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stderr.write(result.stdout.replace("=", " "))
    passed, failed = summary(result.stdout)
    if result.returncode != 0 and failed == 0:
        raise LogicBenchError(f"make {target} exited with {result.returncode} and no failed case")
    return passed, failed


def main():
    try:
        counts = [run_suite(target) for target in SUITES]
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {sum(failed for _, failed in counts)}")
    print(f"cases = {sum(passed + failed for passed, failed in counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
