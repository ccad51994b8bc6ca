import shutil
import subprocess

import numpy as np
import pytest

from kitwell import model, modelbench
from kitwell.errors import ReductionError

BAND = np.linspace(3.1e9, 10.6e9, 76)

PARAMETERS = dict(
    r_in=12.0, l_in=0.6e-9, c_in=0.32e-12, gm=0.06, cubic=-0.7, r_first=20.0,
    f_first=7.5e9, q_first=0.7, gain_second=5.0, f_second=13e9, gain_out=0.8, r_out=35.0,
)


# the model's equations, written out as the test's own answers

def iip3_closed_form_dbm(cubic, gate_share_magnitude, source_ohm=50.0):
    """IIP3 of i = gm (v + cubic v^3) behind a network that passes gate_share of the source."""
    amplitude_squared = 4.0 / (3.0 * abs(cubic)) / gate_share_magnitude ** 2
    return float(10 * np.log10(amplitude_squared / (8.0 * source_ohm) / 1e-3))


def chain_s21(freq_hz, p):
    """S21 of the model's linear equations between 50 ohm ports, with the bias state at 1."""
    omega = 2 * np.pi * freq_hz
    zin = model.input_impedance(freq_hz, p["r_in"], p["l_in"], p["c_in"])
    gate = (1.0 / (1j * omega * p["c_in"])) / (50.0 + zin)
    ratio = freq_hz / p["f_first"]
    first = -p["gm"] * p["r_first"] / (1 + 1j * p["q_first"] * (ratio - 1 / ratio)) * gate
    second = p["gain_second"] / (1 + 1j * freq_hz / p["f_second"]) * first
    return 2 * p["gain_out"] * second * 50.0 / (50.0 + p["r_out"])


# band poles

@pytest.mark.parametrize("gain, pole_hz", [(4.0, 5e9), (0.5, 12e9)])
def test_pole_put_in_is_read_back(gain, pole_hz):
    transfer = gain / (1 + 1j * BAND / pole_hz)
    found_gain, found_pole = model.fit_pole(BAND, transfer)
    assert found_gain == pytest.approx(gain, rel=1e-4)
    assert found_pole == pytest.approx(pole_hz, rel=1e-4)


def test_band_pass_put_in_is_read_back():
    ratio = BAND / 7.5e9
    transfer = 1.3 / (1 + 1j * 0.7 * (ratio - 1 / ratio))
    gain, centre, quality = model.fit_resonance(BAND, transfer)
    assert (gain, centre, quality) == pytest.approx((1.3, 7.5e9, 0.7), rel=1e-4)


def test_pole_fit_refuses_a_zero():
    transfer = 2 / (1 + 1j * BAND / 5e9)
    transfer[10] = 0
    with pytest.raises(ReductionError, match="zero magnitude"):
        model.fit_pole(BAND, transfer)


def test_flat_gain_is_the_mean_in_db():
    transfer = np.where(np.arange(BAND.size) % 2, 2.0, 0.5)
    assert model.fit_flat(BAND, transfer) == pytest.approx(1.0)


# input network

def test_input_network_put_in_is_read_back():
    zin = model.input_impedance(BAND, 12.0, 0.6e-9, 0.32e-12)
    assert model.fit_input_network(BAND, zin) == pytest.approx((12.0, 0.6e-9, 0.32e-12), rel=1e-6)


def test_input_network_refuses_an_inductive_low_end():
    omega = 2 * np.pi * BAND
    zin = 10 + 1j * omega * 1e-9 + 1j / (omega * 1e-12)
    with pytest.raises(ReductionError, match="series RLC"):
        model.fit_input_network(BAND, zin)


def test_gate_share_of_a_matched_resonance():
    # at resonance the capacitor holds Q times the drive, and lags it by 90 degrees
    omega = 1 / np.sqrt(1e-9 * 1e-12)
    share = model.gate_share([omega / (2 * np.pi)], 10.0, 1e-9, 1e-12)[0]
    assert share == pytest.approx(-1j * omega * 1e-9 / 10.0)


# output

def test_output_of_50_ohm_reads_50_not_25():
    assert model.output_resistance(np.full(4, 25.0 + 0j)) == pytest.approx(50.0)


def test_output_in_parallel_keeps_its_own_resistance():
    own = 35.0 + 10j
    loaded = 1 / (1 / own + 1 / 50.0)
    assert model.output_resistance(np.array([loaded])) == pytest.approx(35.0)


def test_output_above_the_load_alone_fails():
    with pytest.raises(ReductionError, match="not positive"):
        model.output_resistance(np.array([60.0 + 0j]))


# third-order term and IIP3

def test_cubic_term_of_a_known_polynomial():
    gate = np.linspace(0.5, 0.62, 49)
    offset = gate - gate[24]
    drain = 5e-3 + 0.06 * offset + 0.2 * offset ** 2 - 0.042 * offset ** 3
    slope, cubic = model.cubic_term(gate, drain)
    assert slope == pytest.approx(0.06, rel=1e-6)
    assert cubic == pytest.approx(-0.7, rel=1e-6)


def test_cubic_term_refuses_a_falling_current():
    gate = np.linspace(0.5, 0.62, 49)
    with pytest.raises(ReductionError, match="not positive"):
        model.cubic_term(gate, -0.06 * gate)


def two_tones(tone_volts, cubic, low_hz=6.00e9, high_hz=6.01e9, step=5e-12):
    time = np.arange(0, 100e-9, step)
    drive = tone_volts * (np.cos(2 * np.pi * low_hz * time) + np.cos(2 * np.pi * high_hz * time))
    return time, drive + cubic * drive ** 3


@pytest.mark.parametrize("cubic", [-0.7, -5.0])
def test_iip3_from_tones_matches_the_closed_form(cubic):
    # a unit gate share, so the tones reach the cubic at their source amplitude
    tone_dbm = -30.0
    amplitude = model.tone_volts(tone_dbm)
    time, output = two_tones(amplitude, cubic)
    measured, ratio_db = model.iip3_from_tones(tone_dbm, time, output, 6.00e9, 6.01e9)
    # the fundamental's own compression moves the strong case by a few hundredths
    assert measured == pytest.approx(iip3_closed_form_dbm(cubic, 1.0), abs=0.05)
    assert ratio_db > 20


def test_third_order_slope_of_a_pure_cubic():
    ratios = []
    for level in modelbench.TONE_LEVELS_DBM:
        amplitude = model.tone_volts(level)
        time, output = two_tones(amplitude, -0.7)
        ratios.append(model.iip3_from_tones(level, time, output, 6.00e9, 6.01e9)[1])
    slope = model.check_third_order_slope(modelbench.TONE_LEVELS_DBM, ratios)
    assert slope == pytest.approx(3.0, abs=0.02)


def test_a_floor_instead_of_products_fails():
    with pytest.raises(ReductionError, match="not 3"):
        model.check_third_order_slope(modelbench.TONE_LEVELS_DBM, (80.0, 80.0))


def test_tone_volts_of_0_dbm():
    # 1 mW into 50 ohm is 0.316 V, so the open-circuit source swings 0.632 V
    assert model.tone_volts(0.0) == pytest.approx(0.6325, abs=1e-4)


def test_closed_form_iip3_value():
    # 4/3/0.75 = 1.78 V^2 at the gate, over 400 ohm: 4.44 mW, 6.48 dBm
    assert iip3_closed_form_dbm(-0.75, 1.0) == pytest.approx(6.478, abs=1e-3)
    assert iip3_closed_form_dbm(-0.75, 2.0) == pytest.approx(6.478 - 6.021, abs=1e-3)


def test_tones_need_a_uniform_grid():
    time, output = two_tones(0.01, -1.0)
    time[100] += 1e-12
    with pytest.raises(ReductionError, match="uniform"):
        model.iip3_from_tones(-30, time, output, 6.00e9, 6.01e9)


# bias settling

def enable_run(tau_on=5e-9, tau_off=2e-9, vdd=1.2):
    time = np.arange(0, 300e-9, 0.05e-9)
    rise, fall = 5.1e-9, 105.3e-9
    enable = np.where((time > rise) & (time < fall), vdd, 0.0)
    on = 1 - np.exp(-np.clip(time - rise, 0, None) / tau_on)
    level = np.where(time < fall, on, np.exp(-np.clip(time - fall, 0, None) / tau_off))
    return time, enable, 0.02 * level * (time > rise)


def test_settle_times_of_one_known_exponential():
    time, enable, current = enable_run()
    steady = np.full_like(current, 0.01)
    on_s, off_s, _ = model.settle_times(time, enable, np.column_stack([current, steady]), 1.2)
    assert model.time_constant(on_s) == pytest.approx(5e-9, rel=0.02)
    assert model.time_constant(off_s) == pytest.approx(2e-9, rel=0.05)


def test_settle_times_take_the_product_of_the_stages():
    # (1 - x)^2 within 1 dB needs x below 1 - 10^(-1/40), so 2.88 time constants
    time, enable, current = enable_run()
    on_s, _, _ = model.settle_times(time, enable, np.column_stack([current, current]), 1.2)
    assert on_s == pytest.approx(5e-9 * np.log(1 / (1 - 10 ** (-1 / 40))), rel=0.02)


def test_settle_times_swapped_constants():
    time, enable, current = enable_run(tau_on=2e-9, tau_off=5e-9)
    on_s, off_s, _ = model.settle_times(time, enable, current, 1.2)
    assert on_s < off_s


def test_settle_times_refuse_a_run_that_never_falls():
    time, enable, current = enable_run(tau_off=1e-6)
    with pytest.raises(ReductionError, match="did not fall"):
        model.settle_times(time, enable, current, 1.2)


def test_settle_times_need_one_enable_pulse():
    time, enable, current = enable_run()
    with pytest.raises(ReductionError, match="rise once"):
        model.settle_times(time, np.zeros_like(enable), current, 1.2)


# noise

def test_input_noise_takes_off_the_source():
    source = 4 * 1.380649e-23 * 300.15 * 50
    assert model.input_noise(np.sqrt(3 * source), 27.0) == pytest.approx(2 * source)


def test_input_noise_below_the_source_fails():
    with pytest.raises(ReductionError, match="below the source"):
        model.input_noise(1e-10, 27.0)


# netlist probes

CORE = """* extracted
.subckt lna_core g_in s1 s2 pk rfout en iref vdd vss
X0 d1 xcs_g1 s1 vss sg13_lv_nmos w=4u l=0.13u
X1 vdd d1 vss rppd w=9.8u l=2.5u
X2 d2 bias_cg s2 vss sg13_lv_nmos w=4u l=0.13u
Cw0 bias_cs vss 1f
.ends
"""

TOP = """.subckt kitwell_lna rfin rfout en iref vdd vss
Xcore g_in s1 s2 pk rfout en iref vdd vss lna_core
Xlg rfin g_in vss coil l=0.58n q=10
.ends kitwell_lna
"""


def test_probe_copies_bring_nets_out():
    text = modelbench.probe_subcircuits(CORE, TOP, ["bias_cs", "d1", "d2"])
    assert ".subckt lna_core_probe g_in s1 s2 pk rfout en iref vdd vss bias_cs d1 d2" in text
    assert ".subckt kitwell_probe rfin rfout en iref vdd vss bias_cs d1 d2" in text
    assert "Xcore g_in s1 s2 pk rfout en iref vdd vss bias_cs d1 d2 lna_core_probe" in text
    assert "X1 vdd d1 vss rppd w=9.8u l=2.5u" in text


def test_probe_of_a_missing_net_fails():
    with pytest.raises(ReductionError, match="net d2 is not in lna_core"):
        modelbench.probe_subcircuits(CORE.replace("X2 d2", "X2 dx"), TOP, ["d1", "d2"])


def test_probe_of_a_cut_netlist_fails():
    with pytest.raises(ReductionError, match="no complete subcircuit"):
        modelbench.probe_subcircuits(CORE.replace(".ends", ""), TOP, ["d1"])


HIERARCHY = """.subckt lna_core g_in s1 s2 pk rfout en iref vdd vss
Xsf d2 rfout bias_sf vdd vss sf_buffer
.ends
.subckt sf_buffer d2 rfout bias_sf vdd vss
XMb vdd gb sb sb sg13_lv_nmos w=16u l=0.13u
.ends
"""


def test_probe_reaches_into_a_child_cell():
    text = modelbench.probe_subcircuits(HIERARCHY, TOP, ["d2", "xsf_sb", "xsf_gb"])
    assert "Xsf d2 rfout bias_sf vdd vss xsf_sb xsf_gb sf_buffer_probe" in text
    assert ".subckt sf_buffer_probe d2 rfout bias_sf vdd vss sb gb" in text


def test_probe_of_a_missing_child_net_fails():
    with pytest.raises(ReductionError, match="net sx is not in sf_buffer"):
        modelbench.probe_subcircuits(HIERARCHY, TOP, ["xsf_sx"])


# the npn13G2 input variant

HBT = modelbench.TOPS["kitwell_lna_hbt"]
TRANSISTOR_DECKS = ["input", "transfer", "cg", "cg_large", "buffer", "follower", "noise", "bias",
                    "reference", "transistor_tones"]


def variant_probes(cases):
    netlist = (cases / "lna_core_hbt.spice").read_text()
    return modelbench.top_probes(netlist, HBT.path.read_text(), HBT)


def test_variant_probes_the_base_and_the_cg_input(cases):
    text = variant_probes(cases)
    assert (".subckt lna_core_hbt_probe b_in e1 s2 pk rfout en iref vdd vss "
            "bias_cs out1 d2 bias_sf xsf_gb xsf_sb xce_b1") in text
    assert "Xce b_in e1 out1 bias_cs vdd vss charge charge_n boost xce_b1 ce_stage_probe" in text
    assert ".subckt ce_stage_probe b_in e1 out1 bias_cs vdd vss charge charge_n boost b1" in text
    assert ".subckt sf_buffer_probe d2 rfout bias_sf bias_sf_sink vdd vss charge_sf_n en_n gb sb" in text
    assert (".subckt kitwell_probe rfin rfout en iref vdd vss "
            "bias_cs out1 d2 bias_sf xsf_gb xsf_sb xce_b1") in text
    assert ("Xcore b_in e1 s2 pk rfout en iref vdd vss "
            "bias_cs out1 d2 bias_sf xsf_gb xsf_sb xce_b1 lna_core_hbt_probe") in text
    assert "Xle e1 vss vss coil l=0.08n q=10" in text


def test_variant_held_copy_adds_the_collector(cases):
    text = variant_probes(cases)
    assert (".subckt kitwell_probe_held rfin rfout en iref vdd vss "
            "bias_cs out1 d2 bias_sf xsf_gb xsf_sb xce_b1 xce_c1") in text
    assert "Xce b_in e1 out1 bias_cs vdd vss charge charge_n boost xce_b1 xce_c1 ce_stage_held" in text
    assert ".subckt ce_stage_held b_in e1 out1 bias_cs vdd vss charge charge_n boost b1 c1" in text
    # the bias cell is reached by neither copy
    assert "bias_hbt_probe" not in text and "bias_hbt_held" not in text


def test_sg13_lv_top_has_no_held_copy():
    top = modelbench.Top("kitwell_lna", "lna_core", ("bias_cs", "d1", "d2"))
    text = modelbench.top_probes(CORE, TOP, top)
    assert ".subckt kitwell_probe rfin rfout en iref vdd vss bias_cs d1 d2" in text
    assert "_held" not in text


def test_variant_top_on_the_sg13_lv_core_fails():
    with pytest.raises(ReductionError, match="no complete subcircuit lna_core_hbt"):
        modelbench.top_probes(CORE, HBT.path.read_text(), HBT)


def test_sg13_lv_top_on_the_variant_core_fails(cases):
    top = modelbench.TOPS["kitwell_lna"]
    with pytest.raises(ReductionError, match="no complete subcircuit lna_core$"):
        modelbench.top_probes((cases / "lna_core_hbt.spice").read_text(), top.path.read_text(), top)


def test_variant_decks_override_the_shared_ones():
    assert modelbench.find_deck("input", HBT.decks) == modelbench.DECKS / "hbt" / "input.sp"
    assert modelbench.find_deck("cg", HBT.decks) == modelbench.DECKS / "cg.sp"
    shared = modelbench.TOPS["kitwell_lna"].decks
    assert modelbench.find_deck("input", shared) == modelbench.DECKS / "input.sp"
    assert modelbench.find_deck("input", modelbench.DECKS) == modelbench.DECKS / "input.sp"
    with pytest.raises(ReductionError, match="no deck absent.sp"):
        modelbench.find_deck("absent", HBT.decks)


@pytest.mark.parametrize("name", sorted(modelbench.TOPS))
def test_every_deck_instance_fits_its_top(name):
    top = modelbench.TOPS[name]
    ports = {"kitwell_probe": 6 + len(top.probes), top.name: 6}
    if top.held:
        ports["kitwell_probe_held"] = 6 + len(top.probes) + len(top.held)
    for deck in TRANSISTOR_DECKS:
        path = modelbench.find_deck(deck, top.decks)
        instances = [line.split() for line in path.read_text().splitlines()
                     if line.lower().startswith("xdut ")]
        assert len(instances) == 1, f"{path} has {len(instances)} Xdut lines"
        words = instances[0]
        assert words[-1] in ports, f"{path} instantiates {words[-1]}"
        assert len(words) - 2 == ports[words[-1]], f"{path}: {' '.join(words)}"


# the Verilog-A model against its own equations

def compile_model(folder):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"missing tool: {tool}"
    osdi = folder / "kitwell_lna.osdi"
    subprocess.run(["openvaf", str(modelbench.SOURCE), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def test_model_s21_follows_its_equations(tmp_path):
    compile_model(tmp_path)
    values = " ".join(f"{name}={value}" for name, value in PARAMETERS.items())
    (tmp_path / "model_card.spice").write_text(
        f".param vdd=1.2 iref=100e-6\n"
        f".model kitwell kitwell_lna {values}\n")
    shutil.copyfile(modelbench.DECKS / "model_sp.sp", tmp_path / "model_sp.sp")
    subprocess.run(["ngspice", "-b", "model_sp.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)

    data = np.loadtxt(tmp_path / "model_sp.txt")
    simulated = data[:, 1] + 1j * data[:, 2]
    expected = chain_s21(data[:, 0], PARAMETERS)
    assert 20 * np.log10(np.abs(simulated)) == pytest.approx(
        20 * np.log10(np.abs(expected)), abs=1e-3)


SWEEP_DBM = np.arange(-30.0, 5.5, 1.0)
SWEEP_HZ = 6.0e9
SWEEP_STEPS = 64
# the total output power is bounded by a full-swing sine of 1.32 V peak into 50 ohm, 12.41 dBm
SUPPLY_LIMIT_DBM = 10 * np.log10(1.32 ** 2 / 2 / 50.0 / 1e-3)


def sweep_deck(card, levels_dbm):
    """One 5 ns transient per level, with the source amplitude altered between them."""
    step = 1 / (SWEEP_HZ * SWEEP_STEPS)
    lines = [
        "* Kitwell model: 6 GHz power sweep",
        f".include {card}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "Vdd vdd 0 1.2",
        "Iref 0 iref 100e-6",
        "Ven en 0 1.2",
        f"Vtone src 0 dc 0 sin(0 0 {SWEEP_HZ:g})",
        "Rsrc src rfin 50",
        "Rload rfout 0 50",
        "Ndut rfin rfout en iref vdd 0 kitwell",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for index, level in enumerate(levels_dbm):
        lines += [f"alter @vtone[sin] = [ 0 {model.tone_volts(level):.9g} {SWEEP_HZ:g} ]",
                  f"tran {step:.9g} 5n 0 {step:.9g}",
                  "linearize v(rfout)",
                  f"wrdata sweep_{index}.txt v(rfout)"]
    return "\n".join([*lines, ".endc", ".end", ""])


def test_output_power_rises_and_stays_within_the_supply(tmp_path, cases):
    compile_model(tmp_path)
    (tmp_path / "sweep.sp").write_text(sweep_deck(cases / "model_card_tt.spice", SWEEP_DBM))
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, check=True, capture_output=True,
                   timeout=120)

    # the last 12 periods, exactly 64 points each
    fundamental_dbm, total_dbm = [], []
    for index in range(SWEEP_DBM.size):
        data = np.loadtxt(tmp_path / f"sweep_{index}.txt")[-12 * SWEEP_STEPS:]
        assert np.ptp(data[:, 0]) == pytest.approx((12 * SWEEP_STEPS - 1) / SWEEP_STEPS / SWEEP_HZ)
        amplitude = model.tone_amplitudes(data[:, 0], data[:, 1], [SWEEP_HZ])[SWEEP_HZ]
        fundamental_dbm.append(10 * np.log10(amplitude ** 2 / 2 / 50.0 / 1e-3))
        total_dbm.append(10 * np.log10(np.mean(data[:, 1] ** 2) / 50.0 / 1e-3))

    # the small-signal gain must show, or a dead model would pass; a fall is more than 0.01 dB
    assert fundamental_dbm[0] - SWEEP_DBM[0] > 10
    falls = [f"{low:g} to {high:g} dBm: {before:.2f} to {after:.2f} dBm"
             for low, high, before, after in zip(SWEEP_DBM, SWEEP_DBM[1:], fundamental_dbm,
                                                 fundamental_dbm[1:]) if after < before - 0.01]
    above = [f"{level:g} dBm in: {power:.2f} dBm out" for level, power in zip(SWEEP_DBM, total_dbm)
             if power > SUPPLY_LIMIT_DBM]
    assert not falls and not above, (
        "output falls with rising input: " + ("; ".join(falls) or "never")
        + f". Output above {SUPPLY_LIMIT_DBM:.2f} dBm: " + ("; ".join(above) or "never"))


def test_a_failed_deck_stops_the_bench(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("* broken deck\nR1 a 0 unknown_model_value\n.op\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(ReductionError, match="ngspice broken.sp failed"):
        modelbench.run_deck(run, "broken", decks)


@pytest.mark.parametrize("cubic", [-8.9, 2.0])
def test_cubic_from_compression_of_a_known_stage(cubic):
    time = np.arange(2000) * 2e-12
    amplitudes, gains = [], []
    for level in (0.01, 0.06):
        drive = level * np.sin(2 * np.pi * 6e9 * time)
        output = 3.0 * (drive + cubic * drive ** 3)
        fundamental = model.tone_amplitudes(time, drive, [6e9])[6e9]
        out = model.tone_amplitudes(time, output, [6e9])[6e9]
        amplitudes.append(fundamental)
        gains.append(out / fundamental)
    assert model.cubic_from_compression(amplitudes, gains) == pytest.approx(cubic, rel=1e-3)


def test_cubic_from_compression_needs_rising_levels():
    with pytest.raises(ReductionError, match="not rising"):
        model.cubic_from_compression((0.06, 0.01), (3.0, 2.9))


@pytest.mark.parametrize("scale", ["db", "linear"])
def test_band_pass_read_back_on_either_scale(scale):
    freq_hz = np.linspace(3.1e9, 10.6e9, 76)
    transfer = model.resonance_magnitude(freq_hz, 40.0, 7.5e9, 1.6)

    gain, centre_hz, quality = model.fit_resonance(freq_hz, transfer, scale=scale)

    assert (gain, centre_hz, quality) == pytest.approx((40.0, 7.5e9, 1.6), rel=1e-6)


def test_band_pass_on_an_unknown_scale_fails():
    freq_hz = np.linspace(3.1e9, 10.6e9, 76)
    with pytest.raises(ReductionError, match="no fit on a log scale"):
        model.fit_resonance(freq_hz, model.resonance_magnitude(freq_hz, 1.0, 6e9, 1.0), scale="log")


def test_only_the_variant_fits_its_band_pass_on_the_linear_scale():
    assert modelbench.TOPS["kitwell_lna"].first_scale == "db"
    assert modelbench.TOPS["kitwell_lna_hbt"].first_scale == "linear"
