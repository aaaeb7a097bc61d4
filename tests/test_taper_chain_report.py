import pathlib

import pytest

from keel.taper import chain_report, kpex

CASES = pathlib.Path(__file__).parent / "cases" / "kpex"
CELL = "keel_hv_chain3n_a100"


def made():
    c0_rows = [{"stack": "nand3", "corner": "tt", "c0_on_ff": 2.5, "c0_off_ff": 0.9, "eq3_ff": 0.35, "within": False,
                "output_ff": 0.85}]
    result = {
        "categories": [{"stack": "nand3", "corner": "tt", "r": r, "load_ff": 2.5 * r, "paper": (2.5 * r + 0.85) / 0.35,
                        "category": 2 if r < 1 else 3} for r in (0.02, 0.9, 1.1, 20.0)],
        "boundaries": [{"stack": "nand3", "corner": "tt", "from": 2, "to": 3, "r_low": 0.9, "r_high": 1.1, "r": 0.995,
                        "paper_low": 8.857, "paper_high": 10.29, "paper": 9.536}],
        "plateaus": [{"stack": "nand3", "alpha": 1.0, "corner": "tt", "vt0": 0.65, "plateau_v": 0.98, "a4_v": 1.118,
                      "error_a4": -0.123, "balance_v": 1.118, "error_balance": -0.123},
                     {"stack": "nand3", "alpha": 0.7, "corner": "tt", "vt0": 0.66, "plateau_v": None, "a4_v": 1.116,
                      "error_a4": None, "balance_v": 0.858, "error_balance": None}],
        "runs": [{"stack": "nand3", "corner": "tt", "r": 0.02, "alpha": alpha, "delay_ns": delay}
                 for alpha, delay in ((1.0, 0.05), (0.7, 0.048))],
    }
    rows = kpex.rows(CELL, (CASES / f"{CELL}_kpex.spice").read_text(), (CASES / f"{CELL}_magic.spice").read_text(), [])
    return c0_rows, result, rows


def test_section_holds_every_table_and_miss():
    c0_rows, result, rows = made()
    text = "\n".join(chain_report.section(c0_rows, result, rows, ["nand3 at tt: a made miss"]))
    for title in ("C_0 by simulation and by equation (3)", "nand3 at tt", "Boundaries",
                  "Plateau against (A.4) and the tapered balance", "Wiring capacitance by node"):
        assert f".. list-table:: {title}" in text
    assert "- nand3 at tt: a made miss" in text
    assert "     - 7.14\n     - miss" in text
    assert "     - 0.9950" not in text and "     - 0.995\n" in text
    assert "none" in text
    assert "18 loads from r = 0.02 to 20" in text and "(C_L + C_out) / C_0 of equation (3)" in text
    # 0.02 x 2.5 / 0.85 = 5.9 %
    assert "the load is 5.9 % to 5.9 % of C_out" in text


def test_loads_on_both_scales():
    c0_rows, result, rows = made()
    text = "\n".join(chain_report.section(c0_rows, result, rows, []))
    # the sweep's ends on the paper's scale: (0.02 x 2.5 + 0.85) / 0.35 = 2.571, (20 x 2.5 + 0.85) / 0.35 = 145.3
    assert "   * - nand3\n     - tt\n     - 2.500\n     - 0.8500\n     - 0.3500\n     - 2.57 to 145\n" in text
    assert "   * - 0.0200\n     - 0.0500\n     - 2.57\n     - 2\n" in text
    assert "     - 1.10\n     - 0.995\n     - 9.54\n" in text
    for column in ("paper scale", "C_out (fF)"):
        assert f"     - {column}\n" in text


@pytest.mark.parametrize("order", [1, -1])
def test_share_of_c_out_takes_the_least_and_greatest(order):
    c0_rows, result, rows = made()
    # 0.02 x 4.2 / 1.7 = 4.94 % for the second row, 5.88 % for the first
    c0_rows.append({**c0_rows[0], "stack": "nor3", "c0_on_ff": 4.2, "output_ff": 1.7, "eq3_ff": 0.83})
    text = "\n".join(chain_report.section(c0_rows[::order], result, rows, []))
    assert "the load is 4.9 % to 5.9 % of C_out" in text


@pytest.mark.parametrize("part, field", [("c0", "output_ff"), ("categories", "paper"), ("boundaries", "paper")])
def test_missing_figure_fails(part, field):
    c0_rows, result, rows = made()
    del (c0_rows if part == "c0" else result[part])[0][field]
    with pytest.raises(KeyError, match=field):
        chain_report.section(c0_rows, result, rows, [])


def test_section_without_misses_says_so():
    c0_rows, result, rows = made()
    assert chain_report.section(c0_rows, result, rows, [])[-2] == "None."


# DELAY GAIN AT THE LIGHTEST LOAD
def gain_runs(delays, r_values=(0.02, 0.05)):
    return [{"stack": "nor3", "corner": "tt", "r": r, "alpha": alpha, "delay_ns": delay * (1 + r)}
            for r in r_values for alpha, delay in delays.items()]


@pytest.mark.parametrize("delays, best, gain", [({1.0: 0.100, 0.9: 0.0996, 0.8: 0.0999}, "0.90", "-0.400 %"),
                                                ({1.0: 0.100, 0.9: 0.0999, 0.8: 0.0996}, "0.80", "-0.400 %")])
def test_lightest_load_takes_the_best_tapered_alpha_in_both_orders(delays, best, gain):
    assert chain_report.lightest(gain_runs(delays)) == [["nor3", "tt", "0.0200", best, gain]]


def test_lightest_load_without_a_reference_fails():
    with pytest.raises(ValueError, match="lacks alpha = 1"):
        chain_report.lightest(gain_runs({0.9: 0.1, 0.8: 0.1}))
