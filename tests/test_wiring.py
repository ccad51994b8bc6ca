import pytest

from kitwell import wiring
from kitwell.errors import ReductionError

# a core whose M1 has two source terminals behind 0.1 and 0.3 ohm, its replica
# behind 0.2 ohm, RL1 2 ohm from the vdd pin and Mi 0.5 ohm above the vss pin
NETLIST = """* test core
.subckt lna_core g_in s1 s2 pk rfout en iref vdd vss
X1 d1__t1 xcs_g1 s1__t1 vss sg13_lv_nmos w=4u l=0.13u
X2 d1__t2 xcs_g1 s1__t2 vss sg13_lv_nmos w=4u l=0.13u
X3 bias_cs bias_cs s1__t3 vss sg13_lv_nmos w=4u l=0.13u
X4 d2 bias_cg s2__t1 vss sg13_lv_nmos w=4u l=0.13u
X5 xsf_sb__t1 bias_sf_sink vss__t1 vss sg13_lv_nmos w=4u l=0.13u
X6 d1__t3 vdd__t1 vss rppd w=16u l=4.25u
R1 s1 s1__t1 0.1
R2 s1 s1__t2 0.3
R3 s1 s1__t3 0.2
R4 d1__t3 d1__t1 1
R5 d1__t3 d1__t2 2
R6 vdd vdd__t1 2
R7 vss vss__t1 0.5
R8 s2 s2__t1 1
R9 xsf_sb xsf_sb__t1 1
.ends
"""

TOP = """.subckt kitwell_lna rfin rfout en iref vdd vss
Xcore g_in s1 s2 pk rfout en iref vdd vss lna_core
.ends
"""


def raw_text(values):
    names = list(values)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 2", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, time in enumerate((1e-9, 2e-9)):
        scale = 0.5 if point == 0 else 1.0
        lines.append(f" {point}\t{time:.6e}")
        lines += [f"\t{scale * value:.12e}" for value in values.values()]
    return "\n".join(lines) + "\n"


def operating(voltages, netlist=NETLIST):
    ports, resistors, devices = wiring.read_core(netlist)
    nets = wiring.core_instance(TOP)
    return wiring.Operating(resistors, devices, wiring.vector_names(ports, nets), voltages)


def circuit(i_rl1=9e-3, i_m1=(5e-3, 4e-3), i_replica=0.5e-3, i_m2=4e-3, i_sink=4e-3):
    """Node voltages for known currents through the resistors above."""
    s1 = 0.01
    return {
        "vdd": 1.2, "xdut.xcore.vdd__t1": 1.2 - 2 * i_rl1,
        "xdut.s1": s1, "xdut.xcore.s1__t1": s1 + 0.1 * i_m1[0], "xdut.xcore.s1__t2": s1 + 0.3 * i_m1[1],
        "xdut.xcore.s1__t3": s1 + 0.2 * i_replica,
        "xdut.xcore.d1__t3": 0.6, "xdut.xcore.d1__t1": 0.6 - 1 * i_m1[0],
        "xdut.xcore.d1__t2": 0.6 - 2 * i_m1[1],
        "xdut.xcore.vss__t1": 0.5 * i_sink,
        "xdut.s2": 0.02, "xdut.xcore.s2__t1": 0.02 + i_m2,
        "xdut.xcore.xsf_sb": 0.4, "xdut.xcore.xsf_sb__t1": 0.4 - i_sink,
    }


def test_figures_from_known_currents():
    figures = wiring.figures_of(operating(circuit()))
    assert figures["vdd_drop_mv"] == pytest.approx(18.0)
    assert figures["vss_rise_mv"] == pytest.approx(2.0)
    assert figures["i_m1_ma"] == pytest.approx(9.0)
    assert figures["i_m2_ma"] == pytest.approx(4.0)
    assert figures["i_follower_ma"] == pytest.approx(4.0)
    # current-weighted: (5 mA * 0.5 mV + 4 mA * 1.2 mV) / 9 mA
    assert figures["s1_path_mv"] == pytest.approx(7.3 / 9)
    assert figures["m1_source_mv"] == pytest.approx(7.3 / 9 - 0.1)
    assert figures["d1_drop_mv"] == pytest.approx(8.0)


@pytest.mark.parametrize("currents", [(5e-3, 4e-3), (4e-3, 5e-3)])
def test_source_path_weights_each_terminal_by_its_current(currents):
    figures = wiring.figures_of(operating(circuit(i_m1=currents)))
    expected = (0.1 * currents[0] ** 2 + 0.3 * currents[1] ** 2) / sum(currents) * 1e3
    assert figures["s1_path_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("replica", [0.5e-3, 20e-3])
def test_replica_offset_is_a_magnitude(replica):
    figures = wiring.figures_of(operating(circuit(i_replica=replica)))
    assert figures["m1_source_mv"] == pytest.approx(abs(7.3 / 9 - 0.2 * replica * 1e3))


def test_worst_supply_terminal_is_picked():
    voltages = circuit()
    voltages["xdut.xcore.vss__t1"] = 0.004
    assert wiring.figures_of(operating(voltages))["vss_rise_mv"] == pytest.approx(4.0)


def test_raw_file_gives_its_last_point(tmp_path):
    path = tmp_path / "wiring.raw"
    path.write_text(raw_text({"vdd": 1.2, "xdut.s1": 0.01}))
    assert wiring.read_raw(path) == {"time": pytest.approx(2e-9), "vdd": 1.2, "xdut.s1": 0.01}


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "wiring.raw"
    path.write_text("\n".join(raw_text({"vdd": 1.2, "xdut.s1": 0.01}).splitlines()[:-1]) + "\n")
    with pytest.raises(ReductionError, match="numbers for"):
        wiring.read_raw(path)


def test_garbled_raw_value_fails(tmp_path):
    path = tmp_path / "wiring.raw"
    path.write_text(raw_text({"vdd": 1.2}).replace("1.200000000000e+00", "1_2"))
    with pytest.raises(ReductionError):
        wiring.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ReductionError, match="not found"):
        wiring.read_raw(tmp_path / "wiring.raw")


def test_netlist_without_resistance_fails():
    plain = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("R"))
    with pytest.raises(ReductionError, match="not an rc extraction"):
        wiring.read_core(plain)


def test_terminal_without_wiring_fails():
    voltages = circuit()
    ports, resistors, devices = wiring.read_core(NETLIST.replace("R9 xsf_sb xsf_sb__t1 1\n", ""))
    nets = wiring.core_instance(TOP)
    state = wiring.Operating(resistors, devices, wiring.vector_names(ports, nets), voltages)
    with pytest.raises(ReductionError, match="no extracted wiring"):
        wiring.figures_of(state)


def test_missing_node_voltage_fails():
    voltages = circuit()
    del voltages["xdut.xcore.d1__t2"]
    with pytest.raises(ReductionError, match="no voltage"):
        wiring.figures_of(operating(voltages))


def test_source_and_drain_in_either_order():
    swapped = NETLIST.replace("X5 xsf_sb__t1 bias_sf_sink vss__t1 vss", "X5 vss__t1 bias_sf_sink xsf_sb__t1 vss")
    figures = wiring.figures_of(operating(circuit(i_sink=3e-3), swapped))
    assert figures["i_follower_ma"] == pytest.approx(3.0)


# the npn13G2 core as signoff extracts it: every npn13G2 terminal on its net's
# bare node, Q1's collectors 1 and 2 ohm from the heads of RL1's halves, and
# the emitters of Q1 and its replica both on the e1 pin
HBT_NETLIST = """* test core
.subckt lna_core_hbt b_in e1 s2 pk rfout en iref vdd vss
X1 xce_c1 xce_b1 e1 vss npn13g2 nx=1
X2 xce_c1 xce_b1 e1 vss npn13g2 nx=1
X3 bias_cs xbias_br e1 vss npn13g2 nx=1
X4 vss vss vss vss npn13g2 nx=1
X5 d2 bias_cg s2__t1 vss sg13_lv_nmos w=4u l=0.13u
X6 xsf_sb__t1 bias_sf_sink vss__t1 vss sg13_lv_nmos w=4u l=0.13u
X7 xce_c1__t1 vdd__t1 vss rppd w=8u l=5u
X8 xce_c1__t2 vdd__t2 vss rppd w=8u l=5u
R1 xce_c1 xce_c1__t1 1
R2 xce_c1 xce_c1__t2 2
R3 vdd vdd__t1 1
R4 vdd vdd__t2 0.5
R5 vss vss__t1 0.5
R6 s2 s2__t1 1
R7 xsf_sb xsf_sb__t1 1
R8 e1 e1__t1 0.01
.ends
"""

HBT_TOP = """.subckt kitwell_lna_hbt rfin rfout en iref vdd vss
Xcore b_in e1 s2 pk rfout en iref vdd vss lna_core_hbt
.ends
"""


def hbt_operating(i_a=4e-3, i_b=3e-3):
    voltages = {
        "vdd": 1.2, "xdut.xcore.vdd__t1": 1.2 - 1 * i_a, "xdut.xcore.vdd__t2": 1.2 - 0.5 * i_b,
        "xdut.xcore.xce_c1": 0.56, "xdut.xcore.xce_c1__t1": 0.56 + 1 * i_a,
        "xdut.xcore.xce_c1__t2": 0.56 + 2 * i_b,
        "xdut.e1": 0.001, "xdut.xcore.e1__t1": 0.001,
        "xdut.xcore.vss__t1": 0.002,
        "xdut.s2": 0.02, "xdut.xcore.s2__t1": 0.024,
        "xdut.xcore.xsf_sb": 0.4, "xdut.xcore.xsf_sb__t1": 0.396,
    }
    ports, resistors, devices = wiring.read_core(HBT_NETLIST, "lna_core_hbt")
    nets = wiring.core_instance(HBT_TOP, "lna_core_hbt")
    return wiring.Operating(resistors, devices, wiring.vector_names(ports, nets), voltages)


def test_hbt_core_figures():
    figures = wiring.figures_of(hbt_operating(), wiring.CORES["lna_core_hbt"])
    assert figures["i_m1_ma"] == pytest.approx(7.0)
    assert figures["d1_drop_mv"] == pytest.approx(6.0)
    assert figures["vdd_drop_mv"] == pytest.approx(4.0)
    assert figures["vss_rise_mv"] == pytest.approx(2.0)
    assert figures["i_m2_ma"] == pytest.approx(4.0)
    assert figures["i_follower_ma"] == pytest.approx(4.0)


def test_hbt_emitters_on_the_pin_print_no_offset():
    figures = wiring.figures_of(hbt_operating(), wiring.CORES["lna_core_hbt"])
    assert "s1_path_mv" not in figures
    assert "m1_source_mv" not in figures


def test_hbt_core_says_what_the_extraction_cannot_see():
    assert any("no wire resistance" in note for note in wiring.CORES["lna_core_hbt"].notes)
    assert wiring.CORES["lna_core"].notes == ()


def test_npn_selector_takes_terminals_in_order():
    select = wiring.npn("xce_c1", "xce_b1", "e1")
    assert select(["xce_c1", "xce_b1", "e1", "vss"], "npn13g2")
    assert not select(["e1", "xce_b1", "xce_c1", "vss"], "npn13g2")
    assert not select(["xce_c1", "xce_b1", "e1", "vss"], "sg13_lv_nmos")


def test_core_instance_of_the_other_core_fails():
    with pytest.raises(ReductionError, match="0 instances of lna_core_hbt"):
        wiring.core_instance(TOP, "lna_core_hbt")


def test_unknown_core_fails(tmp_path):
    with pytest.raises(ReductionError, match="no wiring description"):
        wiring.run_wiring_bench(tmp_path, "lna_core_x")

