import importlib.util

from conftest import ROOT

spec = importlib.util.spec_from_file_location("results", ROOT / "tools" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_mismatch_samples_count_at_their_corner(cases):
    # signoff writes a mismatch sample's corner as "tt sample N"
    values = results.read_values(cases / "results_values.csv")

    assert results.cell(values, "s21", "tt") == "9.8"
    assert results.cell(values, "s21_mismatch", "tt") == "9.79 to 10.03"
    assert results.cell(values, "s21_mismatch", "ss_hot") == "-"
