#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_LEVELS = {"low": "low", "nom": "typical", "high": "high"}

# CROSSING CASES
# name: (fet, res, cap, temperature, supply)
CASES = {
    "ss_n40C_1v71": ("ss", "high", "high", -40.0, 1.71),
    "ff_125C_1v71": ("ff", "low", "low", 125.0, 1.71),
    "ss_125C_1v71_rclow": ("ss", "low", "low", 125.0, 1.71),
    "ff_n40C_1v89_rchigh": ("ff", "high", "high", -40.0, 1.89),
}


class HeaderError(Exception):
    pass


def kit_folder(kit="sky130A", pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / kit / "libs.tech/combined"
    if not folder.is_dir():
        raise HeaderError(f"no model folder for kit {kit} under {root}")
    return folder


def header_text(fet, res, cap, temp, vdd, kit="sky130A", pdk_root=None):
    if fet not in FET_CORNERS:
        raise HeaderError(f"unknown fet corner {fet!r}")
    for name, level in (("res", res), ("cap", cap)):
        if level not in PASSIVE_LEVELS:
            raise HeaderError(f"unknown {name} corner {level!r}")
    temp, vdd = float(temp), float(vdd)
    if not -55 <= temp <= 150:
        raise HeaderError(f"temperature {temp} C is outside the models' range")
    if not 1.0 <= vdd <= 2.0:
        raise HeaderError(f"supply {vdd} V is not a 1.8 V supply")

    folder = kit_folder(kit, pdk_root)
    rescap = f"res_{PASSIVE_LEVELS[res]}__cap_{PASSIVE_LEVELS[cap]}"
    files = [
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"corners/{fet}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise HeaderError(f"kit files missing under {folder}: {', '.join(missing)}")

    lines = [f"* {fet} devices, res {res}, cap {cap}, {temp:g} C, {vdd:g} V",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder / name}" for name in files]
    lines += [".option seed=1 method=trap", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def case_header(case, kit="sky130A", pdk_root=None):
    if case not in CASES:
        raise HeaderError(f"unknown crossing {case!r}, expected one of {', '.join(CASES)}")
    return header_text(*CASES[case], kit=kit, pdk_root=pdk_root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model header for one crossing case")
    parser.add_argument("case", help=", ".join(CASES))
    parser.add_argument("output", type=Path)
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)
    try:
        text = case_header(args.case, args.kit)
    except HeaderError as error:
        print(f"crossing header: {error}", file=sys.stderr)
        return 2
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{CASES[args.case][4]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
