"""Known-answer tests of the finger merge in layout/merge_fingers.py."""

import sys
from decimal import Decimal
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))

from merge_fingers import NetlistError, merge_fingers, mos_count, number, spelled  # noqa: E402

HEAD = ".subckt core VDD VSS A B G\n"
TAIL = "C0 A VSS 1.5f\nCw1 A B 2.2e-15\n.ends core\n"

# three fingers of one device, the middle one with drain and source swapped
THREE = [
    "X4 A G B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u pre_layout=0\n",
    "X9 B G A VSS sg13_hv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=2u pre_layout=0\n",
    "X2 A G B VSS sg13_hv_nmos ad=2.55p pd=0.64198m as=1.425p ps=7.88u w=10u l=2u pre_layout=0\n",
]


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def junctions(fields):
    """Net -> (area, perimeter) on the drain and source of one instance."""
    values = parameters(fields)
    return {fields[1]: (values["ad"], values["pd"]), fields[3]: (values["as"], values["ps"])}


def test_values_read_and_written_exactly():
    assert number("0.64198m") == Decimal("0.00064198")
    assert number("2.2e-15") == Decimal("2.2e-15")
    assert number("3meg") == Decimal("3e6")
    assert spelled(Decimal("960e-6")) == "960u"
    assert spelled(Decimal("0.00102738")) == "1.02738m"
    assert spelled(Decimal("6.825e-12")) == "6.825p"


def test_three_fingers_become_one_instance():
    merged = merge_fingers(HEAD + "".join(THREE) + TAIL)
    (device,) = instances(merged)
    assert device[:6] == ["X4", "A", "G", "B", "VSS", "sg13_hv_nmos"]
    values = {key: number(value) for key, value in parameters(device).items()}
    assert values["w"] == Decimal("30e-6")
    assert values["l"] == Decimal("2e-6")
    assert values["ng"] == 3
    assert values["ad"] == Decimal("4.45e-12")
    assert values["as"] == Decimal("6.725e-12")
    assert values["pd"] == Decimal("652.36e-6")
    assert values["ps"] == Decimal("38.94e-6")
    assert values["pre_layout"] == 0
    assert "m" not in values
    assert merged.startswith(HEAD) and merged.endswith(TAIL)
    assert mos_count(HEAD + "".join(THREE) + TAIL) == 3
    assert mos_count(merged) == 1


def test_drain_and_source_swapped_still_merge():
    text = HEAD + THREE[0] + THREE[1] + TAIL
    (device,) = instances(merge_fingers(text))
    assert number(parameters(device)["w"]) == Decimal("20e-6")
    # X9's drain is B, so its ad and pd land on the merged source
    assert junctions(device) == {"A": ("1.9p", "10.38u"), "B": ("5.3p", "31.06u")}


@pytest.mark.parametrize("change", [
    ("l=2u", "l=3u"),
    (" G B VSS", " A B VSS"),
    ("B VSS sg13", "B VDD sg13"),
    ("sg13_hv_nmos", "sg13_lv_nmos"),
    ("w=10u", "w=8u"),
])
def test_a_finger_that_differs_stays_apart(change):
    odd = THREE[2].replace(*change)
    assert odd != THREE[2]
    merged = instances(merge_fingers(HEAD + THREE[0] + THREE[1] + odd + TAIL))
    assert [device[0] for device in merged] == ["X4", "X2"]
    assert parameters(merged[0])["ng"] == "2"
    assert merged[1] == odd.split()


def test_fingers_in_other_subcircuits_stay_apart():
    other = THREE[1].replace("X9", "X1")
    text = HEAD + THREE[0] + ".ends core\n.subckt twin VDD VSS A B G\n" + other + TAIL
    assert merge_fingers(text) == text


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_order_of_fingers_does_not_change_the_result(order):
    text = HEAD + "".join(THREE[index] for index in order) + TAIL
    (device,) = instances(merge_fingers(text))
    assert device[0] == THREE[order[0]].split()[0]
    assert junctions(device) == {"A": ("4.45p", "652.36u"), "B": ("6.725p", "38.94u")}
    values = parameters(device)
    assert (values["w"], values["l"], values["ng"], values["pre_layout"]) == ("30u", "2u", "3", "0")


def test_continuation_lines_and_other_lines_kept():
    split = "X7 A G B VSS sg13_hv_nmos w=10u l=2u\n+ ad=1p pd=4u as=1p ps=4u\n"
    single = "X8 B G A VSS sg13_hv_nmos w=20u l=2u ad=1p pd=4u as=1p ps=4u ng=2\n"
    resistor = "X5 A B VSS rhigh w=0.5u l=10u m=1\n"
    merged = merge_fingers(HEAD + split + resistor + single + TAIL)
    assert merged.splitlines()[2] == resistor.strip()
    (device,) = instances(merged.replace(resistor, ""))
    assert parameters(device)["ng"] == "3" and parameters(device)["w"] == "30u"
    lone = HEAD + split + TAIL
    assert merge_fingers(lone) == lone


@pytest.mark.parametrize("line", [
    "X3 A G B sg13_hv_nmos w=10u l=2u\n",
    "X3 A G B VSS sg13_hv_nmos w=10x l=2u\n",
    "X3 A G B VSS sg13_hv_nmos w=10u l=\n",
    "X3 A G B VSS sg13_hv_nmos w=10u l=2u junk\n",
    "X3 A G B VSS sg13_hv_nmos l=2u\n",
    "X3 A G B VSS sg13_hv_nmos w=10u l=2u ng=1.5\n",
    "X3 A G B VSS sg13_hv_nmos w=10u l=2u m=2\n",
    "X3\n",
])
def test_garbled_instance_line_fails(line):
    with pytest.raises(NetlistError):
        merge_fingers(HEAD + THREE[0] + line + TAIL)


def test_fingers_with_and_without_areas_fail():
    bare = "X5 A G B VSS sg13_hv_nmos w=10u l=2u pre_layout=0\n"
    with pytest.raises(NetlistError):
        merge_fingers(HEAD + THREE[0] + bare + TAIL)


def test_mim_devices_pass_unmerged():
    text = (Path(__file__).parent / "cases/mim_extracted.spice").read_text()
    merged = merge_fingers(text)
    capacitors = [line for line in text.splitlines() if "cap_cmim" in line]
    assert [line for line in merged.splitlines() if "cap_cmim" in line] == capacitors
    assert mos_count(text) == 2 and mos_count(merged) == 1
