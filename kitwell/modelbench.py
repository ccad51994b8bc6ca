"""The model bench: block runs on the transistors, the fit, and the model's own runs."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model
from .band import grid_point
from .errors import ReductionError
from .textfile import read_columns

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "kitwell_lna.va"
CORE = "lna_core"
TOP = "kitwell_lna"
PROBED_NETS = ["bias_cs", "d1", "d2", "bias_sf", "xsf_gb", "xsf_sb", "xcs_g1"]
SPOT_HZ = 6.0e9
TONES_HZ = (6.00e9, 6.01e9)
# make tones runs the transistors at the same levels, because the model's error grows with level
TONE_LEVELS_DBM = (-25.0, -20.0)
TONE_WINDOW_S = (30e-9, 130e-9)
CG_LEVELS_V = (0.01, 0.06)
CG_WINDOW_S = (2e-9, 6e-9)
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
LOG_FAILURES = re.compile(
    r"^(error|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)", re.I | re.M)


@dataclass(frozen=True)
class Top:
    """A top level, its core, and the inner nets that the block decks bring out.

    Every shared deck instantiates kitwell_probe, whose extra ports are the probes in order.
    A top's own decks, found ahead of the shared ones, can also force the held nets
    through kitwell_probe_held.
    """
    name: str
    core: str
    probes: tuple
    held: tuple = ()
    decks: tuple = (DECKS,)
    tone_levels_dbm: tuple = TONE_LEVELS_DBM
    first_scale: str = "db"

    @property
    def path(self):
        return ROOT / "lna" / f"{self.name}.spice"


TOPS = {top.name: top for top in [
    Top(TOP, CORE, tuple(PROBED_NETS)),
    # The CG stage's input is out1, behind Cc1, and the transfer sweep holds Q1's collector c1.
    # The tones are 10 dB below the sg13_lv design's, because the variant has about 4 dB more gain
    # from the source to the CG stage, and at -25 and -20 dBm the model's products grew only
    # 2.55 dB per dB at ss_cold. Its input stage rises 14 dB from 3.1 to 8 GHz and then stays
    # flat, which a band-pass fitted in dB follows at the low edge at the cost of 0.4 to 1 dB
    # at 6 GHz, so its band-pass is fitted to the linear magnitude.
    Top("kitwell_lna_hbt", "lna_core_hbt",
        ("bias_cs", "out1", "d2", "bias_sf", "xsf_gb", "xsf_sb", "xce_b1"),
        held=("xce_c1",), decks=(DECKS / "hbt", DECKS), tone_levels_dbm=(-35.0, -30.0),
        first_scale="linear"),
]}


def environment(name):
    text = os.environ.get(name, "").strip()
    if not text:
        raise ReductionError(f"${name} is not set")
    return text


# netlists

def joined_lines(text):
    """Netlist lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Lines of one .subckt block, with continuation lines joined."""
    lines = joined_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ReductionError(f"no complete subcircuit {name}")


def expose(netlist_text, cell, nets, suffix="_probe"):
    """Copies of a subcircuit, and of the children it reaches into, with inner nets as ports.

    A net is the cell's own (d1), or an instance's inner net written as the flat
    extraction names it (xsf_sb for net sb of instance xsf), so one name serves both netlists.
    """
    block = subcircuit(netlist_text, cell)
    header = block[0].split()
    body = list(block[1:-1])
    known = {word for line in body if line.strip() and not line.lstrip().startswith("*")
             for word in line.split()[1:]}

    reached = {}
    for net in nets:
        if net in header[2:]:
            raise ReductionError(f"{net} is already a port of {cell}")
        if net in known:
            continue
        instance, _, inner = net.partition("_")
        if not inner:
            raise ReductionError(f"net {net} is not in {cell}")
        reached.setdefault(instance.lower(), []).append((net, inner))

    children = []
    for instance, pairs in reached.items():
        rows = [index for index, line in enumerate(body)
                if line.split() and line.split()[0].lower() == instance]
        if len(rows) != 1:
            raise ReductionError(f"net {pairs[0][0]} is not in {cell}")
        words = body[rows[0]].split()
        child = words[-1]
        children += expose(netlist_text, child, [inner for _, inner in pairs], suffix)
        body[rows[0]] = " ".join([*words[:-1], *[net for net, _ in pairs], child + suffix])

    return [" ".join([".subckt", cell + suffix, *header[2:], *nets]), *body, ".ends", *children]


def probe_subcircuits(netlist_text, top_text, nets=PROBED_NETS, core=CORE, top=TOP,
                      name="kitwell_probe", suffix="_probe"):
    """Copies of the core and the top level that bring the probed nets out."""
    core_lines = expose(netlist_text, core, nets, suffix)

    block = subcircuit(top_text, top)
    header = block[0].split()
    body = []
    instances = 0
    for line in block[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == core:
            line = " ".join([*words[:-1], *nets, core + suffix])
            instances += 1
        body.append(line)
    if instances != 1:
        raise ReductionError(f"{top} holds {instances} instances of {core}, expected one")
    top_lines = [" ".join([".subckt", name, *header[2:], *nets]), *body, ".ends"]
    return "\n".join(["* probe copies: the same devices, with inner nets as ports", *core_lines,
                      "", *top_lines, ""])


def top_probes(netlist_text, top_text, top):
    """The probe copies that a top's decks instantiate."""
    text = probe_subcircuits(netlist_text, top_text, list(top.probes), top.core, top.name)
    if top.held:
        text += probe_subcircuits(netlist_text, top_text, [*top.probes, *top.held], top.core,
                                  top.name, "kitwell_probe_held", "_held")
    return text


# runs

def find_deck(name, decks):
    """The first folder's copy of a deck, with decks one folder or several in order."""
    folders = [decks] if isinstance(decks, Path) else list(decks)
    for folder in folders:
        if (folder / f"{name}.sp").is_file():
            return folder / f"{name}.sp"
    raise ReductionError(f"no deck {name}.sp in {', '.join(str(folder) for folder in folders)}")


def run_deck(folder, name, decks=DECKS):
    deck = folder / f"{name}.sp"
    shutil.copyfile(find_deck(name, decks), deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    failure = LOG_FAILURES.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise ReductionError(f"ngspice {name}.sp failed: {reason} (see {log})")


def run_level(folder, deck, include, parameter, label, count, window_s, decks=DECKS):
    """One transient of a deck at the level that its include file sets, kept under its label."""
    (folder / f"{include}.spice").write_text(f".param {parameter}\n")
    run_deck(folder, deck, decks)
    trace = folder / f"{deck}_{label}.txt"
    (folder / f"{deck}.txt").replace(trace)
    data = columns(folder, trace.name, count)
    return data[(data[:, 0] >= window_s[0]) & (data[:, 0] < window_s[1])]


def columns(folder, file_name, count, min_rows=2):
    return read_columns(folder / file_name, count, min_rows)


def complex_pairs(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def write_amplifier(folder, osdi=(), top=TOPS[TOP]):
    """The run folder's .spiceinit and amplifier.spice: the corner's transistors and the top level."""
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    netlist = Path(environment("SIGNOFF_NETLIST"))
    header = Path(environment("SIGNOFF_HEADER"))
    (folder / "amplifier.spice").write_text("\n".join([
        "* transistors of the corner under test",
        f".include {header}",
        f".include {ROOT / 'lna' / 'coil.spice'}",
        f".include {top.path}",
        f".include {netlist}",
        "",
    ]))
    return netlist, top.path


def write_setup(folder, osdi, top=TOPS[TOP]):
    netlist, top_file = write_amplifier(folder, [osdi], top)
    probes = top_probes(netlist.read_text(errors="replace"), top_file.read_text(), top)
    (folder / "blocks.spice").write_text(".include amplifier.spice\n" + probes)


def compile_model(folder):
    target = folder / "kitwell_lna.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise ReductionError(f"openvaf failed on {SOURCE.name} (see {folder / 'openvaf.log'})")
    return target


# block runs and the fit

def fit_blocks(folder, vdd, temp_c, iref, decks=DECKS, first_scale="db"):
    parameters = {}

    # input stage
    run_deck(folder, "input", decks)
    operating = columns(folder, "op.txt", 6, min_rows=1)[0]
    v_iref, v_gate, v_drain, v_follower, v_source = operating[1:]
    data = columns(folder, "input.txt", 9)
    freq_hz = data[:, 0]
    v_in, i_in, v_first = complex_pairs(data, 1), complex_pairs(data, 3), complex_pairs(data, 5)
    v_g1 = complex_pairs(data, 7)
    r_in, l_in, c_in = model.fit_input_network(freq_hz, v_in / i_in)
    share = model.gate_share(freq_hz, r_in, l_in, c_in)
    parameters.update(r_in=r_in, l_in=l_in, c_in=c_in)

    (folder / "transfer_point.spice").write_text(
        f".param vgate={v_gate:.9g} vdrain={v_drain:.9g}\n")
    run_deck(folder, "transfer", decks)
    sweep = columns(folder, "transfer.txt", 2, min_rows=7)
    gm, cubic = model.cubic_term(sweep[:, 0], sweep[:, 1], "input stage transfer")

    # the cubic belongs to M1's gate voltage, the model applies it across c_in
    gate_ratio = abs(spot_value(freq_hz, v_g1 / v_in / share, "input.txt"))
    first = (v_first / v_in) / share
    gain_first, f_first, q_first = model.fit_resonance(freq_hz, first, "input stage gain",
                                                          first_scale)
    parameters.update(gm=gm, cubic=cubic * gate_ratio ** 2, r_first=gain_first / gm, f_first=f_first,
                      q_first=q_first)

    # common-gate stage and follower
    run_deck(folder, "cg", decks)
    data = columns(folder, "cg.txt", 5)
    check_grid(freq_hz, data[:, 0], "cg.txt")
    gain_second, f_second = model.fit_pole(
        freq_hz, complex_pairs(data, 3) / complex_pairs(data, 1), "common-gate gain")
    parameters.update(gain_second=gain_second, f_second=f_second)

    # common-gate compression from a 6 GHz test current at two levels
    per_amp = abs(spot_value(freq_hz, complex_pairs(data, 1), "cg.txt"))
    amplitudes, gains = [], []
    for level in CG_LEVELS_V:
        run = run_level(folder, "cg_large", "cg_level", f"test_amps={level / per_amp:.9g}",
                        f"{level * 1e3:g}mv", 3, CG_WINDOW_S, decks)
        first, second = (model.tone_amplitudes(run[:, 0], run[:, column], [SPOT_HZ])[SPOT_HZ]
                         for column in (1, 2))
        amplitudes.append(first)
        gains.append(second / first)
    parameters["cubic_second"] = model.cubic_from_compression(amplitudes, gains,
                                                              "common-gate compression")

    run_deck(folder, "buffer", decks)
    data = columns(folder, "buffer.txt", 7)
    check_grid(freq_hz, data[:, 0], "buffer.txt")
    follower = model.fit_flat(freq_hz, complex_pairs(data, 3) / complex_pairs(data, 1),
                              "follower gain")
    coupling = abs(spot_value(freq_hz, complex_pairs(data, 5) / complex_pairs(data, 1),
                              "buffer.txt"))

    (folder / "follower_point.spice").write_text(
        f".param vfollower={v_follower:.9g} vsource={v_source:.9g}\n")
    run_deck(folder, "follower", decks)
    sweep = columns(folder, "follower.txt", 2, min_rows=7)
    _, cubic_follower = model.cubic_term(sweep[:, 0], sweep[:, 1], "follower transfer")
    data = columns(folder, "output.txt", 3)
    check_grid(freq_hz, data[:, 0], "output.txt")
    r_out = model.output_resistance(complex_pairs(data, 1))
    parameters.update(r_out=r_out, gain_out=follower * (model.SOURCE_OHM + r_out) / model.SOURCE_OHM,
                      cubic_out=cubic_follower * coupling ** 2)

    # noise
    run_deck(folder, "noise", decks)
    data = columns(folder, "noise.txt", 2)
    parameters["noise_in"] = model.input_noise(spot_value(data[:, 0], data[:, 1], "noise.txt"),
                                               temp_c)

    # bias state and supply
    run_deck(folder, "bias", decks)
    data = columns(folder, "bias.txt", 5)
    time = data[:, 0]
    # supply currents from the transient, because a failed .op would not say so
    on_s, off_s, enabled = model.settle_times(time, data[:, 1], data[:, 2:5], vdd)
    i_active = float(enabled[0])
    down = time > time[-1] - 50e-9
    i_down = float(np.mean(data[down, 2]))
    if i_down <= 0 or i_active <= 0:
        raise ReductionError(f"supply current {i_active:.4g} A on, {i_down:.4g} A down")
    parameters.update(tau_on=model.time_constant(on_s), tau_off=model.time_constant(off_s),
                      i_active=i_active, i_down=i_down, r_iref=v_iref / iref)
    return freq_hz, parameters


def check_grid(expected, found, what):
    if expected.shape != found.shape or np.max(np.abs(expected - found)) > 1e-6 * expected[-1]:
        raise ReductionError(f"{what}: frequency grid differs from the input run's")


def write_card(folder, parameters, vdd, iref):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    (folder / "model_card.spice").write_text("\n".join([
        "* model card fitted from the block runs of this corner",
        f".param vdd={vdd:.9g} iref={iref:.9g}",
        f".model kitwell kitwell_lna {values}",
        "",
    ]))


def run_tones(folder, decks=DECKS, levels_dbm=TONE_LEVELS_DBM):
    """IIP3 at the lower tone level and the products' slope, once that slope is third-order."""
    results = []
    for level in levels_dbm:
        data = run_level(folder, "model_tones", "tones", f"tone_volts={model.tone_volts(level):.9g}",
                         f"{-level:g}dbm", 2, TONE_WINDOW_S, decks)
        results.append(model.iip3_from_tones(level, data[:, 0], data[:, 1], *TONES_HZ))
    slope = model.check_third_order_slope(levels_dbm, [ratio for _, ratio in results])
    return results[0][0], slope


def spot_value(freq_hz, values, what):
    return grid_point(values, freq_hz, SPOT_HZ, what)


def run_model_bench(folder, vdd, temp_c, iref, top=TOPS[TOP]):
    osdi = compile_model(folder)
    write_setup(folder, osdi, top)
    freq_hz, parameters = fit_blocks(folder, vdd, temp_c, iref, top.decks, top.first_scale)
    write_card(folder, parameters, vdd, iref)

    run_deck(folder, "reference", top.decks)
    data = columns(folder, "reference.txt", 5)
    check_grid(freq_hz, data[:, 0], "reference.txt")
    transistors_db = model.db(spot_value(freq_hz, complex_pairs(data, 1), "reference.txt"))

    run_deck(folder, "model_sp", top.decks)
    data = columns(folder, "model_sp.txt", 5)
    check_grid(freq_hz, data[:, 0], "model_sp.txt")
    model_db = model.db(spot_value(freq_hz, complex_pairs(data, 1), "model_sp.txt"))

    iip3_dbm, iip3_slope = run_tones(folder, top.decks, top.tone_levels_dbm)

    figures = {f"param_{name}": value for name, value in parameters.items()}
    figures.update(s21_transistors_db=transistors_db, s21_model_db=model_db,
                   s21_error_db=abs(model_db - transistors_db), iip3_dbm=iip3_dbm,
                   iip3_slope=iip3_slope)
    return figures
