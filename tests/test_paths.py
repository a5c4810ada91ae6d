from pathlib import Path

import pytest

from hunter_quad import paths

CASES = Path(__file__).parent / "cases"


def ladder():
    return (CASES / "ladder.spice").read_text()


# worked by hand: from node a, g1 and g2 are joined by 20 + 30 in parallel with 60,
# so a to g1 is 20 || (30 + 60) = 16.364 and a to g2 is 30 || (20 + 60) = 21.818;
# tied, g1 and g2 are one node through 20 || 30 = 12
def test_each_and_tied_resistance_from_port():
    figures = paths.report(ladder(), "tank_n", "g", "pfet")
    assert figures["devices"] == 2
    assert figures["min"] == pytest.approx(10 + 20 * 90 / 110)
    assert figures["max"] == pytest.approx(10 + 30 * 80 / 110)
    assert figures["tied"] == pytest.approx(10 + 12)


def test_drain_terminal_and_continuation_line():
    figures = paths.report(ladder(), "tank_p", "d", "pfet")
    assert figures["devices"] == 2
    assert figures["max"] == pytest.approx(5)
    assert figures["tied"] == pytest.approx(5)


def test_terminal_on_the_port_itself_reads_zero():
    figures = paths.report(ladder(), "tank_p", "g", "pfet")
    assert figures["devices"] == 1
    assert figures["max"] == 0


def test_port_that_is_not_a_port_fails():
    with pytest.raises(ValueError, match="not a port"):
        paths.report(ladder(), "tank_x", "g", "pfet")


def test_unreached_terminal_fails():
    broken = ladder().replace("Rw2 tank_n__a tank_n__g2 30\n", "").replace("Rw3 tank_n__g1 tank_n__g2 60\n", "")
    with pytest.raises(ValueError, match="not reached"):
        paths.report(broken, "tank_n", "g", "pfet")


def test_garbled_resistor_fails():
    with pytest.raises(ValueError):
        paths.report(ladder().replace("Rw4 tank_p tank_p__d1 5", "Rw4 tank_p tank_p__d1"), "tank_p", "d", "pfet")


def test_missing_subckt_line_fails():
    with pytest.raises(ValueError, match="subckt"):
        paths.report("Rw0 a b 1\n", "a", "g", "pfet")
