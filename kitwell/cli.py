"""Command line of the bench reductions."""

import argparse
import math
import os
import sys
from pathlib import Path

from .errors import ReductionError
from .modelbench import TOP, TOPS, run_model_bench
from .noise import reduce_noise_file
from .sp import reduce_sp_file
from .supply import reduce_supply_file
from .textfile import parse_float
from .wake import reduce_wake_files
from .wiring import run_wiring_bench


def window_ns(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not START:STOP in ns") from None
    return start * 1e-9, stop * 1e-9


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m kitwell",
        description="Reduce the files of one bench run to its figures.",
    )
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, help_text):
        sub = benches.add_parser(name, help=help_text, description=help_text)
        sub.add_argument("--dir", type=Path,
                         help="run folder (default: $SIGNOFF_DIR)")
        return sub

    sp = bench("sp", "S21, S11, S22, k and |delta| from sp.s2p")
    sp.add_argument("--wide-ghz", type=float, metavar="GHZ",
                    help="also S21 min and S11 max from 3.1 GHz up to this frequency")

    noise = bench("noise", "noise figure from noise.txt")
    noise.add_argument("--temp", type=float, metavar="C",
                       help="simulation temperature in C (default: $SIGNOFF_TEMP)")
    noise.add_argument("--rs", type=float, default=50.0, metavar="OHM",
                       help="source resistance (default: 50)")

    wake = bench("wake", "wake-up time from wake_on.txt, wake_ref.txt and wake_en.txt")
    wake.add_argument("--tone-ghz", type=float, default=6.0,
                      help="tone frequency in GHz (default: 6)")

    supply = bench("supply", "active power and power-down current from supply.txt")
    supply.add_argument("--active", type=window_ns, required=True, metavar="START:STOP",
                        help="active window in ns")
    supply.add_argument("--down", type=window_ns, metavar="START:STOP",
                        help="power-down window in ns (without it, the active power alone)")
    supply.add_argument("--vdd", type=float, metavar="V",
                        help="supply voltage (default: $SIGNOFF_VDD)")
    supply.add_argument("--negate", action="store_true",
                        help="the file holds the current into the supply source")
    model = bench("model", "block runs, model fit and model runs of one corner, in $SIGNOFF_DIR")
    model.add_argument("--top", choices=sorted(TOPS), default=TOP,
                       help=f"top level whose core $SIGNOFF_NETLIST holds (default: {TOP})")
    wiring = bench("wiring", "supply drops and current paths of the rc-extracted core, in $SIGNOFF_DIR")
    wiring.add_argument("--cell", default="lna_core",
                        help="drawn core whose extraction $SIGNOFF_NETLIST holds (default: lna_core)")
    return parser


def environment_float(name, given):
    if given is not None:
        return given
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise ReductionError(f"${name} is not set and no option gives it")
    return parse_float(text.strip(), f"${name}", 0)


def run_folder(given):
    if given is None:
        text = os.environ.get("SIGNOFF_DIR")
        if not text:
            raise ReductionError("$SIGNOFF_DIR is not set and --dir is not given")
        given = Path(text)
    if not given.is_dir():
        raise ReductionError(f"run folder {given} does not exist")
    return given


def reduce(arguments):
    folder = run_folder(arguments.dir)
    if arguments.bench == "model":
        return run_model_bench(folder.resolve(), environment_float("SIGNOFF_VDD", None),
                               environment_float("SIGNOFF_TEMP", None),
                               environment_float("SIGNOFF_IREF", None), TOPS[arguments.top])
    if arguments.bench == "wiring":
        return run_wiring_bench(folder.resolve(), arguments.cell)
    if arguments.bench == "sp":
        wide_top_hz = None if arguments.wide_ghz is None else arguments.wide_ghz * 1e9
        return reduce_sp_file(folder / "sp.s2p", wide_top_hz=wide_top_hz)
    if arguments.bench == "noise":
        temp_c = environment_float("SIGNOFF_TEMP", arguments.temp)
        return reduce_noise_file(folder / "noise.txt", temp_c, arguments.rs)
    if arguments.bench == "wake":
        return reduce_wake_files(folder / "wake_on.txt", folder / "wake_ref.txt",
                                 folder / "wake_en.txt", arguments.tone_ghz * 1e9)
    vdd = environment_float("SIGNOFF_VDD", arguments.vdd)
    return reduce_supply_file(folder / "supply.txt", arguments.active, arguments.down,
                              vdd, arguments.negate)


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.7g}"


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = reduce(arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ReductionError(f"{name} came out as {value}")
    except ReductionError as error:
        print(f"kitwell {arguments.bench}: error: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known, so a failure leaves none behind
    print("\n".join(format_figure(name, value) for name, value in figures.items()))
    return 0
