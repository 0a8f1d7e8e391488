import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import write_plant_files  # noqa: E402

CASES = ROOT / "tests" / "cases"


def bench_output(corner="ss"):
    params = json.loads((CASES / f"model_params_{corner}.json").read_text())
    params.pop("about")
    return params


def test_generated_file_names_its_generator_and_run():
    written = write_plant_files.plant_file(bench_output(), "ss", "run/ss/model_params.json", "commit abc1234")
    assert written["about"].startswith("Written by tests/cases/write_plant_files.py from run/ss/model_params.json")
    assert "commit abc1234" in written["about"] and "--corner ss_125C_1v71" in written["about"]
    assert written["n_bands"]["8"]["band"] == bench_output()["n_bands"]["8"]["band"]


def test_wrong_corner_or_old_bench_output_fails():
    with pytest.raises(ValueError):
        write_plant_files.plant_file(bench_output("tt"), "ss", "x", "run")
    old = bench_output()
    del old["n_bands"]
    with pytest.raises(ValueError):
        write_plant_files.plant_file(old, "ss", "x", "run")
    garbled = bench_output()
    del garbled["tdc"]
    with pytest.raises(KeyError):
        write_plant_files.plant_file(garbled, "ss", "x", "run")


def test_command_writes_three_files_and_stops_on_a_missing_run(tmp_path):
    sources = {}
    for corner in ("tt", "ss", "ff"):
        sources[corner] = tmp_path / f"{corner}.json"
        sources[corner].write_text(json.dumps(bench_output(corner)))
    out = tmp_path / "out"
    out.mkdir()
    arguments = ["--run", "test run", "--out", str(out)]
    for corner, path in sources.items():
        arguments += [f"--{corner}", str(path)]
    assert write_plant_files.main(arguments) == 0
    for corner in ("tt", "ss", "ff"):
        written = json.loads((out / f"model_params_{corner}.json").read_text())
        assert written["corner"] == bench_output(corner)["corner"] and "test run" in written["about"]
    sources["ff"].unlink()
    with pytest.raises(OSError):
        write_plant_files.main(arguments)


def test_committed_files_come_from_the_generator():
    for corner in ("tt", "ss", "ff"):
        about = json.loads((CASES / f"model_params_{corner}.json").read_text())["about"]
        assert about.startswith("Written by tests/cases/write_plant_files.py")
