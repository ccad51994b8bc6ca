#!/usr/bin/env python3
"""IIP3 on the extracted transistors at one corner, from a model bench run folder."""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kitwell import model
from kitwell.errors import ReductionError
from kitwell.modelbench import TONE_WINDOW_S, TONES_HZ, run_level

LEVELS_DBM = (-25.0, -20.0)


def tones_at(source, work, level):
    folder = work / f"{-level:g}dbm"
    folder.mkdir(parents=True, exist_ok=True)
    for name in (".spiceinit", "amplifier.spice"):
        shutil.copyfile(source / name, folder / name)
    data = run_level(folder, "transistor_tones", "tones", f"tone_volts={model.tone_volts(level):.9g}",
                     f"{-level:g}dbm", 2, TONE_WINDOW_S)
    return model.iip3_from_tones(level, data[:, 0], data[:, 1], *TONES_HZ)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="model bench run folder of the corner")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "tones")
    arguments = parser.parse_args()

    try:
        for name in (".spiceinit", "amplifier.spice"):
            if not (arguments.run / name).is_file():
                raise ReductionError(f"{arguments.run / name}: not found, run the model bench first")
        with ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
            results = list(pool.map(lambda level: tones_at(arguments.run.resolve(),
                                                            arguments.work.resolve(), level),
                                    LEVELS_DBM))
        slope = model.check_third_order_slope(LEVELS_DBM, [ratio for _, ratio in results])
    except ReductionError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1
    for level, (iip3_dbm, ratio_db) in zip(LEVELS_DBM, results):
        print(f"tones of {level:g} dBm: products {ratio_db:.2f} dB down, IIP3 {iip3_dbm:.2f} dBm")
    print(f"third-order slope {slope:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
