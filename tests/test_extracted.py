# ----------------------------------------------------------------------------
# test_extracted.py : simulation netlist from Magic's extraction
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

import extracted  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "extracted"
SCHEMATIC = CASES / "schematic.sp"
MAGIC = CASES / "magic.spice"


def generate(tmp_path, magic_text=None, schematic_text=None):
    magic = MAGIC
    schematic = SCHEMATIC
    if magic_text is not None:
        magic = tmp_path / "magic.spice"
        magic.write_text(magic_text)
    if schematic_text is not None:
        schematic = tmp_path / "schematic.sp"
        schematic.write_text(schematic_text)
    out = tmp_path / "cell_sim.spice"
    summary = extracted.generate(magic, [schematic], "cell", out)
    return summary, out.read_text()


def cards(text):
    found = {}
    for line in text.splitlines():
        if line and not line.startswith(("*", ".")):
            words = line.split()
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            found[words[0]] = ([w for w in words[1:] if "=" not in w], params)
    return found


# ---------------------------------------------------------------- merging

def test_instances_follow_the_schematic(tmp_path):
    summary, text = generate(tmp_path)
    devices = {name: value for name, value in cards(text).items() if not name.startswith("Cx")}
    assert sorted(devices) == sorted(["XR1", "XR2", "XC1", "Xamp_XIN1", "Xamp_XIN2",
                                      "Xamp_XT", "Xamp_XL"])
    assert devices["XR1"][0] == ["IN", "mid", "VSS", "rsil"]
    assert devices["XR2"][0] == ["mid", "sum", "VSS", "rsil"]
    assert summary["shorted dummies"] == 1
    assert summary["floating nodes"] == 1


def test_fingers_sum_in_schematic_orientation(tmp_path):
    _, text = generate(tmp_path)
    devices = cards(text)
    first = devices["Xamp_XIN1"][1]
    second = devices["Xamp_XIN2"][1]
    assert [float(first[k]) for k in ("ad", "as", "pd", "ps")] == \
        pytest.approx([0.6e-12, 0.8e-12, 4e-6, 6e-6])
    # the flipped finger gives its source side to the schematic's drain
    assert [float(second[k]) for k in ("ad", "as", "pd", "ps")] == \
        pytest.approx([0.9e-12, 0.9e-12, 7e-6, 7e-6])
    load = devices["Xamp_XL"][1]
    assert [float(load[k]) for k in ("ad", "as", "pd", "ps")] == \
        pytest.approx([0.5e-12, 0.5e-12, 3e-6, 3e-6])
    assert first["w"] == "4u" and first["ng"] == "2" and first["pre_layout"] == "0"


def test_body_nodes_go_to_vss(tmp_path):
    summary, text = generate(tmp_path)
    capacitors = {tuple(nets[:2]): float(nets[2]) for name, (nets, _) in cards(text).items()
                  if name.startswith("Cx")}
    assert capacitors == pytest.approx({("VSS", "mid"): 1e-15, ("VSS", "sum"): 3e-15,
                                        ("OUT", "sum"): 0.75e-15})
    assert summary["capacitance kept fF"] == pytest.approx(4.75)
    assert summary["capacitance dropped fF"] == pytest.approx(3.0)
    assert "net_island" not in text and "Rfloat" not in text


# ---------------------------------------------------------------- failures

def test_missing_finger_fails(tmp_path):
    text = MAGIC.read_text().replace(
        "X6 OUT sum xamp_tail VSS sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=2u l=0.5u pre_layout=0\n", "")
    with pytest.raises(extracted.ExtractionError, match="drawn"):
        generate(tmp_path, magic_text=text)


def test_extra_device_fails(tmp_path):
    text = MAGIC.read_text().replace(
        "C0 net_a", "X11 OUT BIAS VSS VSS sg13_lv_nmos w=1u l=0.13u\nC0 net_a")
    with pytest.raises(extracted.ExtractionError, match="belong to no schematic"):
        generate(tmp_path, magic_text=text)


def test_wrong_resistor_length_fails(tmp_path):
    text = MAGIC.read_text().replace("X0 net_a sum VSS rsil l=0.1091m", "X0 net_a sum VSS rsil l=0.2m")
    with pytest.raises(extracted.ExtractionError, match="no drawn counterpart"):
        generate(tmp_path, magic_text=text)


def test_garbled_line_fails(tmp_path):
    text = MAGIC.read_text().replace("C3 OUT sum 0.5f", "C3 OUT sum")
    with pytest.raises(extracted.ExtractionError, match="capacitor"):
        generate(tmp_path, magic_text=text)


def test_unknown_card_fails(tmp_path):
    text = MAGIC.read_text().replace("C3 OUT sum 0.5f", "L3 OUT sum 1n")
    with pytest.raises(extracted.ExtractionError, match="not understood"):
        generate(tmp_path, magic_text=text)


def test_ports_must_agree(tmp_path):
    text = MAGIC.read_text().replace(".subckt cell IN OUT BIAS VDD VSS", ".subckt cell IN OUT VDD BIAS VSS")
    with pytest.raises(extracted.ExtractionError, match="ports differ"):
        generate(tmp_path, magic_text=text)


def test_missing_file_fails_and_leaves_no_netlist(tmp_path):
    out = tmp_path / "cell_sim.spice"
    out.write_text("stale")
    code = extracted.main(["--magic", str(tmp_path / "none.spice"), "--schematic", str(SCHEMATIC),
                           "--cell", "cell", "--out", str(out)])
    assert code == 1
    assert not out.exists()
