# ============================================================================
# test_annotate.py    Wiring capacitance onto the schematic netlist
# ============================================================================
import pytest

from layout import annotate

CASES = "tests/cases/annotate"


def run(tmp_path, extracted_text=None):
    extracted = f"{CASES}/extracted.spice"
    if extracted_text is not None:
        extracted = tmp_path / "extracted.spice"
        extracted.write_text(extracted_text)
    return annotate.annotate(f"{CASES}/schematic.spice", str(extracted))


def test_chain_nets_take_schematic_names(tmp_path):
    name, ports, body, kept, dropped = run(tmp_path)
    assert name == "chain"
    assert ports == ["a", "b", "g", "vss"]
    assert ("a", "vss", pytest.approx(2e-15)) in kept
    assert ("n[1]", "vss", pytest.approx(1.5e-15)) in kept
    assert ("n[0]", "g", pytest.approx(0.25e-15)) in kept
    assert len(kept) == 3


def test_capacitor_on_unknown_net_dropped(tmp_path):
    *_, dropped = run(tmp_path)
    assert dropped == [("b", "net_9_9", pytest.approx(4e-15))]


def test_devices_keep_schematic_names(tmp_path):
    name, ports, body, kept, _ = run(tmp_path)
    out = tmp_path / "out.spice"
    annotate.write(out, name, ports, body, kept, ("s", "e"))
    text = out.read_text()
    assert "XR[1] n[1] n[0] vss rhigh" in text
    assert "XM1 b g vss vss sg13_lv_nmos" in text
    assert "X4 " not in text
    assert text.count("Cwire") == 3


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(annotate.NetlistError):
        annotate.annotate(f"{CASES}/schematic.spice", str(tmp_path / "none.spice"))


def test_garbled_capacitor_fails(tmp_path):
    text = open(f"{CASES}/extracted.spice").read().replace("Cw0 a vss 2f", "Cw0 a vss 2q")
    with pytest.raises(annotate.NetlistError):
        run(tmp_path, text)


def test_other_ports_fail(tmp_path):
    text = open(f"{CASES}/extracted.spice").read().replace(".subckt chain a b g vss",
                                                           ".subckt chain b a g vss")
    with pytest.raises(annotate.NetlistError):
        run(tmp_path, text)


def test_chain_of_other_length_fails(tmp_path):
    text = open(f"{CASES}/extracted.spice").read().replace(
        "X0 net_7_1 b vss", "X0 net_7_1 net_8_1 vss rhigh l=24u w=0.5u\nX5 net_8_1 b vss")
    with pytest.raises(annotate.NetlistError):
        run(tmp_path, text)


def test_kit_cell_flattened_with_inner_nets(tmp_path):
    name, ports, body, kept, dropped = annotate.annotate(
        f"{CASES}/gate.spice", f"{CASES}/gate_extracted.spice", f"{CASES}/cells.spice")
    assert "x2_XN0 x2_net4 a x2_net2 vss sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1" in body
    assert "x2_XP2 y x2_net4 vdd vdd sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1" in body
    assert len(body) == 6
    assert ("x2_net4", "vss", pytest.approx(0.3e-15)) in kept
    assert ("x2_net2", "a", pytest.approx(0.1e-15)) in kept
    assert dropped == []


def test_missing_library_fails(tmp_path):
    with pytest.raises(annotate.NetlistError):
        annotate.annotate(f"{CASES}/gate.spice", f"{CASES}/gate_extracted.spice",
                          str(tmp_path / "none.spice"))
