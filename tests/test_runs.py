# ============================================================================
# test_runs.py  parsing and judging of the design runs outside CI
# ============================================================================

import pytest

from sd2.runs import RunError, bench_figures, verdicts


def test_figures_from_a_signoff_line():
    text = "ota_ac ss_cold temp=70.0: gain_db=51.944, pm_deg=64.015\nrow ota_gain, met\n"
    assert bench_figures(text, "ota_ac") == {"gain_db": 51.944, "pm_deg": 64.015}


def test_figures_missing_is_an_error():
    with pytest.raises(RunError):
        bench_figures("row dc_mean, not measured: 1 of 1 runs gave no value\n", "mod_dc")


def test_figure_printed_as_a_range_is_left_out():
    text = "int2_coef tt: a2=0.24954, cm_at=0.030478..0.14559, cm_mv=11.468\n"
    assert bench_figures(text, "int2_coef") == {"a2": 0.24954, "cm_mv": 11.468}


def test_garbled_figure_is_an_error():
    with pytest.raises(RunError):
        bench_figures("mod_dc tt dcin=0.5: mean=abc\n", "mod_dc")


def test_verdicts_judge_min_and_max_and_missing():
    table = {"ota_ac.gain_db": [("ota_gain", 50, None)],
             "ota_ac.pm_deg": [("ota_pm", 60, None)],
             "sw_ron.tau_s3s4_ns": [("switch_tau", None, 0.4)]}
    judged = verdicts("ota_ac", {"gain_db": 49.0}, table)
    assert ("ota_gain", 49.0, "missed") in judged
    assert ("ota_pm", None, "not printed") in judged
    assert all(row != "switch_tau" for row, _, _ in judged)
    assert verdicts("sw_ron", {"tau_s3s4_ns": 0.37}, table) == [("switch_tau", 0.37, "met")]
