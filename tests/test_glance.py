import importlib.util
import shutil

from conftest import ROOT

spec = importlib.util.spec_from_file_location("glance", ROOT / "tools" / "glance.py")
glance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(glance)

CONFIG = "tests/cases/glance/kitwell.toml"

KNOWN = """\
row           tt                                             limit           source     status
s21           9.8242 dB                                      at least 9 dB   extracted  met
s11           -0.80064 dB                                    at most -6 dB   extracted  missed
delta         0.57833                                        at most 1       extracted  met
pd_current    not at tt                                      at most 10 uA   -          held at ff_hot
power         23.769 mW                                      at most 24 mW   extracted  met
s21_mismatch  9.6468 dB worst of 10 samples, spread 0.38 dB  at least 9 dB   extracted  met
model_s21     no bench                                       at most 1 dB    -          no bench
s11_stretch   -0.80064 dB                                    at most -10 dB  extracted  missed (stretch)
"""


def runs(cases, folder, **files):
    """A build/signoff tree of the sp and supply runs, with some case files swapped or left out."""
    chosen = {"sp_values": "sp_values.csv", "sp_table": "sp_table.md",
              "supply_values": "supply_values.csv", "supply_table": "supply_table.md"}
    chosen.update(files)
    for bench in ("sp", "supply"):
        target = folder / f"kitwell.sim.{bench}" / "spec"
        target.mkdir(parents=True)
        for kind, name in (("values", "values.csv"), ("table", "table.md")):
            if chosen[f"{bench}_{kind}"]:
                shutil.copy(cases / "glance" / chosen[f"{bench}_{kind}"], target / name)
    return str(folder)


def test_known_answer(cases, tmp_path, capsys):
    status = glance.main([CONFIG, "--runs", runs(cases, tmp_path)])

    assert capsys.readouterr().out == KNOWN
    assert status == 0


def test_worst_is_the_same_in_either_sample_order():
    entries = [(1, 9.79, "extracted"), (2, 10.03, "extracted"), (3, 9.65, "extracted")]
    floor = {"min": 9, "unit": "dB"}
    ceiling = {"max": -6, "unit": "dB"}

    for row, worst in ((floor, "9.65 dB"), (ceiling, "10.03 dB")):
        forward = glance.figure_text(row, entries)
        assert forward == glance.figure_text(row, entries[::-1])
        assert forward == f"{worst} worst of 3 samples, spread 0.38 dB"


def test_samples_are_listed_in_numeric_order(cases, tmp_path, capsys):
    glance.main([CONFIG, "--runs", runs(cases, tmp_path), "--samples"])

    listed = [line.split(":")[0].strip() for line in capsys.readouterr().out.splitlines()
              if line.startswith("    sample ")]
    assert listed == [f"sample {number}" for number in range(1, 11)]


def test_missing_values_csv_is_not_run_and_fails(cases, tmp_path, capsys):
    status = glance.main([CONFIG, "--runs", runs(cases, tmp_path, sp_values=None)])
    output = capsys.readouterr()

    assert status == 1
    lines = {line.split()[0]: line for line in output.out.splitlines()}
    for row in ("s21", "s11", "delta", "s21_mismatch"):
        assert "not run" in lines[row]
    assert lines["s11_stretch"].endswith("not run (stretch)")
    assert lines["power"].endswith("met")
    assert "the sp bench left no values.csv" in output.err


def test_garbled_values_line_fails(cases, tmp_path, capsys):
    status = glance.main([CONFIG, "--runs",
                          runs(cases, tmp_path, sp_values="sp_values_garbled.csv")])
    output = capsys.readouterr()

    assert status == 1
    assert output.out == ""
    assert "line 3" in output.err and "'-0.80O6363' is not a number" in output.err


def test_garbled_table_line_fails(cases, tmp_path, capsys):
    status = glance.main([CONFIG, "--runs",
                          runs(cases, tmp_path, sp_table="sp_table_garbled.md")])
    output = capsys.readouterr()

    assert status == 1
    assert "line 6: not a row of 8 cells" in output.err


def test_benches_come_from_the_configuration(capsys):
    assert glance.main([CONFIG, "--benches"]) == 0
    assert capsys.readouterr().out.split() == ["sp", "supply"]
