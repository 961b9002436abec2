import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402

# three fingers of one pMOS, the middle one drawn the other way round, a finger of another length,
# a dummy and a resistor
NETLIST = """* cell, extracted by Magic
.subckt cell d g s b
X0 d g s b sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=1u pre_layout=0
X1 s g d b sg13_lv_pmos ad=2p pd=6u as=5p ps=12u w=10u l=1u pre_layout=0
X2 d g s b sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=1u pre_layout=0
X3 d g s b sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=2u pre_layout=0
X4 b b b b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X5 d s b rppd l=43u w=4u b=0
Cw0 d s 1.5e-15
.ends cell
"""


def parameters(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_parallel_fingers_become_one_device():
    merged, devices = merge_fingers.merge(NETLIST.splitlines())
    assert devices == 3
    main = [line for line in merged if line.startswith("X0 ")]
    assert len(main) == 1
    values = parameters(main[0])
    assert float(values["w"]) == pytest.approx(30e-6)
    assert values["ng"] == "3"
    assert values["l"] == "1u"
    # the flipped finger's source junction (5p, 12u) lands on the merged drain
    assert float(values["ad"]) == pytest.approx(7e-12)
    assert float(values["as"]) == pytest.approx(8e-12)
    assert float(values["pd"]) == pytest.approx(20e-6)
    assert float(values["ps"]) == pytest.approx(22e-6)


def test_other_lines_are_kept():
    merged, _ = merge_fingers.merge(NETLIST.splitlines())
    assert "X5 d s b rppd l=43u w=4u b=0" in merged
    assert "Cw0 d s 1.5e-15" in merged
    assert any(line.startswith("X3 ") and "ng=1" in line for line in merged)
    assert any(line.startswith("X4 b b b b") for line in merged)
    assert not any(line.startswith(("X1 ", "X2 ")) for line in merged)


@pytest.mark.parametrize("line", [
    "X9 d g s sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=1u",
    "X9 d g s b sg13_lv_pmos pd=4u as=3p ps=8u w=10u l=1u",
    "X9 d g s b sg13_lv_pmos ad=1q pd=4u as=3p ps=8u w=10u l=1u",
    "X9 d g s b sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=1u ng=2",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("Cw0 d s 1.5e-15", line).splitlines())


def test_missing_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge_fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "cell.spice").write_text(NETLIST)
    assert merge_fingers.main([str(tmp_path / "cell.spice"), str(tmp_path / "out.spice")]) == 0
    assert "5 MOS fingers merged into 3 devices" in (tmp_path / "out.spice").read_text()
