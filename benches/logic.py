#!/usr/bin/env python3
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
SUITES = ("bench", "reset", "cocotb", "replay")
FAILED_CASE = re.compile(r"^FAIL ([^\s:]+)")
MISSES = ROOT / "tests" / "cases" / "logic_listed_misses.txt"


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


def listed_misses(path=MISSES):
    """Case names that are known to fail, each with its reason, one per line."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise LogicBenchError(f"{path}:{number}: a listed miss needs a case name and a reason")
        misses[parts[0]] = parts[1]
    return misses


def failed_cases(text):
    return [match.group(1) for match in map(FAILED_CASE.match, text.splitlines()) if match]


def judge(outputs, misses):
    """Failures outside the listed misses, the listed misses that failed, and
    the cases run. A listed miss that passes counts as a failure, so the list
    cannot go stale."""
    failures = cases = 0
    missed = []
    for passed, failed, text in outputs:
        names = failed_cases(text)
        listed = [name for name in names if name in misses]
        cases += passed + failed
        failures += failed - len(listed)
        missed += listed
    for name in sorted(set(misses) - set(missed)):
        print(f"listed miss {name} did not fail; take it off the list", file=sys.stderr)
        failures += 1
    return failures, missed, cases


def run_suite(target):
    start = time.time()
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "tests" / "rtl"), target],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stderr.write(result.stdout.replace("=", " "))
    passed, failed = summary(result.stdout)
    if result.returncode != 0 and failed == 0:
        raise LogicBenchError(f"make {target} exited with {result.returncode} and no failed case")
    print(f"suite {target}: {passed} passed, {failed} failed, {time.time() - start:.0f} s", file=sys.stderr)
    return passed, failed, result.stdout


def main():
    try:
        misses = listed_misses()
        failures, missed, cases = judge([run_suite(target) for target in SUITES], misses)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in missed:
        print(f"listed miss {name}: {misses[name]}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"listed_misses = {len(missed)}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
