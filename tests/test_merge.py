from pathlib import Path

import pytest

from hunter_quad import merge, rc

CASES = Path(__file__).parent / "cases"


def merged_devices(text):
    return {line.split()[0]: line for line in merge.merge(text).splitlines() if line.startswith("X")}


def fingers():
    return (CASES / "fingers.spice").read_text()


def test_identical_parallel_fingers_become_one_device():
    devices = merged_devices(fingers())
    # X0, X1 (drain and source swapped) and X2 are one set; X3's junction, X4's gate and X5's length differ
    assert devices["X0"].endswith("w=3 l=0.15 m=3")
    assert devices["X0"].startswith("X0 cs tank_p tank_n cs ")
    assert devices["X3"].endswith("m=1")
    # its source on cs becomes the drain, with the 20.88 um2 and 2580.32 um of cs
    assert "ad=20.88 as=0.435 pd=2580.32 ps=3.29" in devices["X3"]
    assert devices["X4"].endswith("m=1")
    assert devices["X5"].endswith("w=3 l=0.3 m=1")
    assert "X1" not in devices and "X2" not in devices


def test_swapped_fingers_keep_their_junctions_with_their_nets():
    text = fingers().replace("X1 cs tank_p tank_n cs sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435",
                             "X1 cs tank_p tank_n cs sky130_fd_pr__pfet_01v8 ad=0.9 pd=3.29 as=0.435")
    devices = merged_devices(text)
    # X1's 0.9 um2 is on cs, so it cannot join X0, whose cs side has 0.435
    assert devices["X0"].endswith("m=2")
    assert devices["X1"].endswith("m=1")
    # nets in name order, so cs comes first as drain with its own 0.9 um2
    assert "X1 cs tank_p tank_n cs" in devices["X1"] and "ad=0.9 as=0.435" in devices["X1"]


def test_other_lines_are_kept():
    out = merge.merge(fingers())
    assert "X6 cs tank_n sky130_fd_pr__cap_mim_m3_1 l=8 w=8" in out
    assert "C0 tank_p cs 2.5e-15" in out
    assert out.splitlines()[-1] == ".ends hq_pair"


def test_scaled_numbers():
    assert merge.number("2.58032k") == pytest.approx(2580.32)
    assert merge.number("1.5meg") == pytest.approx(1.5e6)
    assert merge.number("0.435") == 0.435
    with pytest.raises(ValueError):
        merge.number("0.4x")


def test_missing_size_fails():
    with pytest.raises(ValueError, match="no ad"):
        merge.merge(fingers().replace("ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15\nX1", "pd=3.29 as=0.435 ps=3.29 w=3 l=0.15\nX1"))


def test_a_multiple_device_fails():
    with pytest.raises(ValueError, match="multiple"):
        merge.merge(fingers().replace("w=3 l=0.15\nX1", "w=3 l=0.15 m=2\nX1"))


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        merge.merge(fingers().replace(".ends hq_pair", ""))


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError, match="no MOS"):
        merge.merge(".subckt empty a\nC0 a 0 1f\n.ends empty\n")


def test_resistance_copy_extracts_the_layout_instead_of_the_merged_netlist():
    config = ('[[cell]]\nname = "hq_varactor"\nlayout = "build/layout/{cell}.gds"\n'
              'extracted = "build/merged/{cell}.spice"\n\n[[bench]]\nname = "stress"\ndeck = "benches/stress.sp"\n')
    body, found = rc.with_resistance(config, ["hq_varactor"], 30)
    assert found == {"hq_varactor"}
    assert "extracted" not in body
    plain, _ = rc.with_resistance(config, [], 30)
    assert 'extracted = "build/merged/{cell}.spice"' in plain
