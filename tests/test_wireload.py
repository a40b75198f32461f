import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "tools"))
import wireload  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def loads(text):
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("Cw_")}


def test_loads_follow_the_rule():
    result = wireload.add_wire_loads((CASES / "wireload_inverter.spice").read_text())
    # y joins three drains: 1.5 fF; a joins two gates: 1 fF; mid one gate: the 1 fF floor
    assert loads(result) == {"y": "1.5f", "a": "1f", "mid": "1f"}
    assert result.index("Cw_") < result.index(".ends")


def test_supplies_and_bulks_carry_none():
    result = wireload.add_wire_loads((CASES / "wireload_inverter.spice").read_text())
    assert not any(net in loads(result) for net in ("vdda", "vssa"))


@pytest.mark.parametrize("text", ["XM1 a b c d sky130_fd_pr__nfet_01v8\n",
                                  ".subckt x a vdda\nR1 a vdda 1k\n.ends\n",
                                  ".subckt x a vssa\nR1 a vssa 1k\n"])
def test_broken_netlists_fail(text):
    with pytest.raises(ValueError):
        wireload.add_wire_loads(text)
