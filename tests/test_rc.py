from pathlib import Path

import pytest

from hunter_quad import rc

CASES = Path(__file__).parent / "cases"

CONFIG = """include = "signoff/hunter_quad.limits.toml"

[library]
cells = ["hq_bias", "hq_latch"]

[[cell]]
name = "hq_latch"
layout = "build/layout/{cell}.gds"

[[cell]]
name = "hq_bias"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "divider"
deck = "benches/divider.sp"
"""

DIVIDER = rc.Case("divider", "hunter_quad", "divider", "ss_cold", rows=["divider_margin"])


def text(name):
    return (CASES / name).read_text()


def test_resistance_only_on_the_named_cells_and_a_bound_on_every_bench():
    body, found = rc.with_resistance(CONFIG, ["hq_latch"], 25)
    assert found == {"hq_latch"}
    latch = body.split('name = "hq_latch"')[1].split("[[cell]]")[0]
    bias = body.split('name = "hq_bias"')[1].split("[[bench]]")[0]
    assert 'parasitics = "rc"' in latch
    assert "parasitics" not in bias
    assert body.count("minutes = 25") == 1


def test_a_cell_that_sets_parasitics_already_fails():
    with pytest.raises(ValueError, match="already"):
        rc.with_resistance(CONFIG.replace('name = "hq_latch"\n', 'name = "hq_latch"\nparasitics = "c"\n'),
                           ["hq_latch"], 25)


def test_figures_and_rows_read_from_the_output():
    figures, rows = rc.read_output(text("rc_divider_c.txt"), "divider")
    assert figures["ss_cold drive=0.225 fin=2100000000.0"]["swing_mvpp"] == 656.1
    assert figures["ss_cold drive=0.225 fin=2900000000.0"]["ratio"] == 1.9999
    assert [(name, status) for name, status, _, _ in rows] == [("divider_margin", "met"), ("clock_amplitude", "missed")]


def test_output_with_no_run_fails():
    with pytest.raises(ValueError, match="no run"):
        rc.read_output("Not a sign-off.\n", "divider")


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        rc.read_output("divider tt: ratio=two, swing_mvpp=600\n", "divider")


def test_swing_loss_missing_figure_and_missed_row_all_fail():
    lines, failures = rc.compare(DIVIDER, text("rc_divider_c.txt"), text("rc_divider_rc.txt"))
    joined = "\n".join(failures)
    # 572.4 against 656.1 is 12.8% down, 360.1 against 600 is 40% down
    assert "2100000000.0: swing_mvpp 572.4" in joined
    assert "2900000000.0: swing_mvpp 360.1" in joined
    assert "ratio not printed" in joined
    assert "row divider_margin missed" in joined
    # rows outside the case's list are not judged
    assert "clock_amplitude" not in joined
    assert any("656.1" in line and "572.4" in line for line in lines)


def test_same_figures_pass_and_a_small_loss_passes():
    plain = text("rc_divider_c.txt")
    lines, failures = rc.compare(DIVIDER, plain, plain.replace("swing_mvpp=656.1", "swing_mvpp=600"))
    assert failures == []
    assert len(lines) == 8


def test_a_run_missing_on_one_side_fails():
    plain = text("rc_divider_c.txt")
    resistive = "\n".join(line for line in plain.splitlines() if "fin=2100000000.0:" not in line)
    _, failures = rc.compare(DIVIDER, plain, resistive)
    assert any("no run with resistance" in failure for failure in failures)


def test_no_judged_row_fails():
    plain = text("rc_divider_c.txt")
    unjudged = rc.Case("divider", "hunter_quad", "divider", "ss_cold", rows=["divider_range"])
    _, failures = rc.compare(unjudged, plain, plain)
    assert any("none of the rows" in failure for failure in failures)
