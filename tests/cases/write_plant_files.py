#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.plant import check_params  # noqa: E402

CORNERS = {"tt": "tt_27C_1v80", "ss": "ss_125C_1v71", "ff": "ff_n40C_1v89"}
DEFAULT_RUNS = ROOT / "build" / "signoff" / "skytileclock.sim.model" / "spec" / "model"
GENERATOR = "tests/cases/write_plant_files.py"


def plant_file(params, corner, source, run):
    """The bench's parameters with the generator's note in front, checked as the model reads them."""
    if params.get("corner") != CORNERS[corner]:
        raise ValueError(f"{source} holds corner {params.get('corner')}, not {CORNERS[corner]}")
    check_params(params)
    if "8" not in params.get("n_bands", {}):
        raise ValueError(f"{source} has no N = 8 band; it predates the bench's N = 8 measurement")
    about = (f"Written by {GENERATOR} from {source}, the parameters that the model bench wrote"
             f" at --corner {CORNERS[corner]} ({run}). "
             "Schematic block measurements. Rerun the bench and the generator rather than editing this file.")
    return {"about": about, **{key: value for key, value in params.items() if key != "about"}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plant files of the logic bench from the model bench's"
                                     " model_params.json at tt, ss and ff")
    parser.add_argument("--run", required=True,
                        help="the runs' commit and date, written into each file")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", type=Path, default=DEFAULT_RUNS / CORNERS[corner] / "model_params.json",
                            help=f"model_params.json of the {CORNERS[corner]} run")
    arguments = parser.parse_args(argv)
    files = {}
    for corner in CORNERS:
        source = getattr(arguments, corner)
        params = json.loads(source.read_text())
        try:
            shown = source.resolve().relative_to(ROOT)
        except ValueError:
            shown = source.resolve()
        files[corner] = plant_file(params, corner, str(shown), arguments.run)
    for corner, params in files.items():
        (arguments.out / f"model_params_{corner}.json").write_text(json.dumps(params, indent=1) + "\n")
        print(f"wrote model_params_{corner}.json from {getattr(arguments, corner)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
