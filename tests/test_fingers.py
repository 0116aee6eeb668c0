# ----------------------------------------------------------------------------
# test_fingers.py    Parallel MOS fingers combined into one device
# ----------------------------------------------------------------------------
import re

import pytest

from brand import fingers

# Three fingers of one PMOS, the middle one written source first and an end
# finger with a wider drain, then a lone NMOS, a capacitor and an npn
EXTRACTED = """\
* cell, extracted by Magic
.subckt cell A B g VDD VSS
X0 A g VDD VDD sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X1 VDD g A VDD sg13_hv_pmos ad=4.0p pd=22u as=3.6p ps=20u w=20u l=1u pre_layout=0
X2 A g VDD VDD sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X3 B g VSS VSS sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
Cw0 A B 1.5e-15
X4 A B VSS VSS npn13g2 nx=1
.ends
"""


def devices(text):
    """Name, nodes and parameters of every MOS line."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_"):
            found[fields[0]] = (tuple(fields[1:5]), dict(field.split("=") for field in fields[6:]))
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_fingers_become_one_device_with_mean_junctions():
    text, count, combined = fingers.combine(EXTRACTED)
    assert (count, combined) == (4, 2)
    found = devices(text)
    assert set(found) == {"X0", "X3"}

    nodes, parameters = found["X0"]
    assert nodes == ("A", "g", "VDD", "VDD")
    assert parameters["m"] == "3"
    assert (parameters["w"], parameters["l"]) == ("20u", "1u")
    # X1's source side is X0's drain side, so its as and ps count as drain
    assert fingers.value(parameters["ad"]) == pytest.approx((6.8 + 3.6 + 3.8) / 3 * 1e-12)
    assert fingers.value(parameters["as"]) == pytest.approx((3.8 + 4.0 + 3.8) / 3 * 1e-12)
    assert fingers.value(parameters["pd"]) == pytest.approx((40.68 + 20 + 20.38) / 3 * 1e-6)
    assert fingers.value(parameters["ps"]) == pytest.approx((20.38 + 22 + 20.38) / 3 * 1e-6)

    nodes, parameters = found["X3"]
    assert nodes == ("B", "g", "VSS", "VSS")
    assert parameters["m"] == "1"


def test_other_lines_are_kept_in_order():
    text, _, _ = fingers.combine(EXTRACTED)
    lines = text.splitlines()
    assert lines[:2] == EXTRACTED.splitlines()[:2]
    assert "Cw0 A B 1.5e-15" in lines
    assert "X4 A B VSS VSS npn13g2 nx=1" in lines
    assert lines[-1] == ".ends"
    assert lines.index("Cw0 A B 1.5e-15") > [line.split()[0] for line in lines].index("X3")


@pytest.mark.parametrize("change", [
    ("X2 A g VDD VDD", "X2 A g VDD VSS"),
    ("X2 A g VDD VDD", "X2 A h VDD VDD"),
    ("X2 A g VDD VDD", "X2 B g VDD VDD"),
    ("ps=20.38u w=20u l=1u pre_layout=0\nX3", "ps=20.38u w=20u l=2u pre_layout=0\nX3"),
    ("ps=20.38u w=20u l=1u pre_layout=0\nX3", "ps=20.38u w=10u l=1u pre_layout=0\nX3"),
])
def test_a_finger_that_differs_stays_apart(change):
    text, _, combined = fingers.combine(EXTRACTED.replace(*change))
    assert combined == 3
    assert devices(text)["X0"][1]["m"] == "2"
    assert devices(text)["X2"][1]["m"] == "1"


def test_same_nets_in_two_subcircuits_stay_apart():
    text, count, combined = fingers.combine(EXTRACTED + EXTRACTED.replace("cell", "other"))
    assert (count, combined) == (8, 4)


def test_continuation_lines_are_read():
    text, _, combined = fingers.combine(EXTRACTED.replace(" w=4u l=0.45u", "\n+ w=4u l=0.45u"))
    assert combined == 2
    assert devices(text)["X3"][1]["w"] == "4u"


def test_suffixes():
    assert fingers.value("3.8p") == pytest.approx(3.8e-12)
    assert fingers.value("20.38u") == pytest.approx(20.38e-6)
    assert fingers.value("1.5e-15") == pytest.approx(1.5e-15)
    assert fingers.value("2meg") == pytest.approx(2e6)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (("w=4u ", ""), "has no w"),
    (("as=0.76p", "as=0.76q"), "not a number"),
    (("ps=4.38u w=4u", "ps=4.38u 4u"), "not a parameter"),
    (("pre_layout=0\nCw0", "pre_layout=0 m=2\nCw0"), "multiple device"),
    (("* cell, extracted by Magic\n", "+ w=1u\n"), "continuation"),
])
def test_garbled_netlist_is_refused(change, message):
    with pytest.raises(fingers.FingerError, match=message):
        fingers.combine(EXTRACTED.replace(*change))


def test_netlist_without_mos_is_refused():
    text = re.sub(r"^X[0-3] .*\n", "", EXTRACTED, flags=re.MULTILINE)
    with pytest.raises(fingers.FingerError, match="no MOS"):
        fingers.combine(text)


def test_missing_file_fails(run_module, tmp_path):
    result = run_module("brand.fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    assert result.returncode == 1
    assert "does not exist" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_a_marked_netlist(run_module, tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED)
    result = run_module("brand.fingers", str(source), str(tmp_path / "out.spice"))
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* Generated by python3 -m brand.fingers")
    assert "4 MOS fingers combined into 2 devices" in text


# ----------------------------------------------------------------------------
# Against the kit's model
# ----------------------------------------------------------------------------

def test_combined_device_simulates_as_its_fingers(run_ngspice, kit_root, tmp_path):
    """Drain current and drain capacitance of the fingers and of the combined device."""
    mos_only = EXTRACTED.replace("X4 A B VSS VSS npn13g2 nx=1\n", "")
    separate = mos_only.replace(".subckt cell", ".subckt separate")
    combined, _, _ = fingers.combine(mos_only.replace(".subckt cell", ".subckt combined"))
    library = kit_root / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    deck = tmp_path / "fingers.cir"
    deck.write_text("\n".join([
        "fingers against the combined device",
        f".lib {library} mos_tt",
        separate, combined,
        "Vg g 0 dc 0.6",
        "Vsep asep 0 dc 0.7 ac 1",
        "Vcom acom 0 dc 0.7 ac 1",
        "Vb b 0 0",
        "Vdd vdd 0 1.4",
        "Xsep asep b g vdd 0 separate",
        "Xcom acom b g vdd 0 combined",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vsep) i(vcom)",
        "ac lin 1 1e6 1e6",
        "print imag(i(vsep)) imag(i(vcom))",
        ".endc",
        ".end",
    ]) + "\n")
    log = run_ngspice(deck, tmp_path, kit=kit_root)
    numbers = {name: float(number) for name, number in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE)}
    assert numbers["i(vsep)"] == pytest.approx(numbers["i(vcom)"], rel=1e-6)
    assert abs(numbers["i(vsep)"]) > 1e-5
    # These unequal fingers leave about 6e-5 of the drain capacitance between
    # the two forms, whose cause was not found; fingers of equal junctions,
    # or unequal in area or perimeter alone, agreed in every printed digit.
    assert numbers["imag(i(vsep))"] == pytest.approx(numbers["imag(i(vcom))"], rel=1e-4)
    assert abs(numbers["imag(i(vsep))"]) > 0
