#!/usr/bin/env python3
"""IIP3 on the extracted transistors at one corner, from a model bench run, into doc/tones.csv."""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from simtools import read_values_csv, write_tones_csv

from kitwell import model
from kitwell.errors import ReductionError
from kitwell.modelbench import TONE_LEVELS_DBM, TONE_WINDOW_S, TONES_HZ, run_level

RUN = "make tones"
NETLISTS = {"configured": "extracted", "schematic": "schematic"}


def tones_at(source, work, level):
    folder = work / f"{-level:g}dbm"
    folder.mkdir(parents=True, exist_ok=True)
    for name in (".spiceinit", "amplifier.spice"):
        shutil.copyfile(source / name, folder / name)
    data = run_level(folder, "transistor_tones", "tones", f"tone_volts={model.tone_volts(level):.9g}",
                     f"{-level:g}dbm", 2, TONE_WINDOW_S)
    return model.iip3_from_tones(level, data[:, 0], data[:, 1], *TONES_HZ)


def run_netlist(values, corner):
    """The netlist that signoff ran the model bench on at the corner, from its values.csv."""
    if not values.is_file():
        raise ReductionError(f"{values}: not found, the model bench left no values")
    try:
        records = read_values_csv(values)
    except ValueError as error:
        raise ReductionError(str(error)) from None
    netlists = {netlist for _, where, _, _, netlist in records if where == corner}
    if len(netlists) != 1 or not netlists <= NETLISTS.keys():
        raise ReductionError(f"{values}: the model bench at {corner} names the netlists "
                             f"{sorted(netlists)}, not one of {sorted(NETLISTS)}")
    return NETLISTS[netlists.pop()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim for the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "tones")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "tones.csv")
    arguments = parser.parse_args()

    run = arguments.out / "spec" / "model" / arguments.corner
    try:
        for name in (".spiceinit", "amplifier.spice"):
            if not (run / name).is_file():
                raise ReductionError(f"{run / name}: not found, run the model bench first")
        netlist = run_netlist(arguments.out / "spec" / "values.csv", arguments.corner)
        with ThreadPoolExecutor(max_workers=len(TONE_LEVELS_DBM)) as pool:
            results = list(pool.map(lambda level: tones_at(run.resolve(), arguments.work.resolve(),
                                                            level),
                                    TONE_LEVELS_DBM))
        slope = model.check_third_order_slope(TONE_LEVELS_DBM, [ratio for _, ratio in results])
    except ReductionError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1

    write_tones_csv(arguments.record, RUN, arguments.corner, netlist,
                    [(level, ratio_db, iip3_dbm)
                     for level, (iip3_dbm, ratio_db) in zip(TONE_LEVELS_DBM, results)])
    for level, (iip3_dbm, ratio_db) in zip(TONE_LEVELS_DBM, results):
        print(f"tones of {level:g} dBm: products {ratio_db:.2f} dB down, IIP3 {iip3_dbm:.2f} dBm")
    print(f"third-order slope {slope:.2f}, written to {arguments.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
