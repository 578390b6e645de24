# ---------------------------------------------------------------------------
# test_extracted.py   finger merging of extracted cells
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from kaiboost import extracted
from kaiboost.extracted import ExtractedError

CASES = Path(__file__).parent / "cases"


def _layout():
    return (CASES / "extracted_pair.spice").read_text()


def _schematic():
    return (CASES / "schematic_pair.spice").read_text()


def _devices(text):
    _, _, _, body = extracted.read_subckt(text)
    return {device["name"]: device for device in map(extracted.parse_mos, body) if device}


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [("270u", 270e-6), ("0.95p", 0.95e-12),
                                            ("1meg", 1e6), ("5", 5.0), ("1.5e-15", 1.5e-15)])
def test_values_take_their_suffix(text, expected):
    assert extracted.value(text) == pytest.approx(expected)


def test_a_garbled_number_fails():
    with pytest.raises(ExtractedError):
        extracted.value("wide")


# ---------------------------------------------------------------------------
# Merging against the schematic
# ---------------------------------------------------------------------------

def test_fingers_become_the_schematic_devices():
    devices = _devices(extracted.merge(_layout(), _schematic()))
    assert sorted(devices) == ["XM1", "XM2", "XMP"]
    for name, width, fingers in (("XM1", 10e-6, 2), ("XM2", 10e-6, 2), ("XMP", 8e-6, 2)):
        params = devices[name]["params"]
        assert extracted.value(params["w"]) == pytest.approx(width)
        assert int(params["ng"]) == fingers
    assert devices["XMP"]["params"]["l"] == "0.15u"


def test_flipped_fingers_swap_drain_and_source_areas():
    devices = _devices(extracted.merge(_layout(), _schematic()))
    first = devices["XM1"]
    assert (first["d"], first["s"]) == ("OUT", "VSS")
    assert extracted.value(first["params"]["ad"]) == pytest.approx(1.9e-12)
    assert extracted.value(first["params"]["as"]) == pytest.approx(2.65e-12)
    assert extracted.value(first["params"]["ps"]) == pytest.approx(16.06e-6)
    second = devices["XM2"]
    assert extracted.value(second["params"]["as"]) == pytest.approx(2.65e-12)
    pmos = devices["XMP"]
    assert extracted.value(pmos["params"]["ad"]) == pytest.approx(3.2e-12)
    assert extracted.value(pmos["params"]["as"]) == pytest.approx(5.6e-12)


def test_capacitors_and_other_devices_are_kept():
    merged = extracted.merge(_layout(), _schematic())
    assert extracted.count(_layout()) == (6, pytest.approx(1.75e-15))
    assert extracted.count(merged) == (3, pytest.approx(1.75e-15))
    assert "X6 OUT VSS cap_cmim w=5u l=5u" in merged.splitlines()
    assert "pre_layout=0" in merged


def test_ports_follow_the_schematic_order():
    lines = extracted.merge(_layout(), _schematic()).splitlines()
    assert ".subckt pair OUT IN VDD VSS" in lines
    assert lines[-1] == ".ends pair"


def test_a_finger_count_that_disagrees_gives_one_device():
    schematic = _schematic().replace("XM2 OUT IN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2",
                                     "XM2 OUT IN VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3")
    devices = _devices(extracted.merge(_layout(), schematic))
    assert sorted(devices) == ["X0", "XMP"]
    assert int(devices["X0"]["params"]["ng"]) == 4
    assert extracted.value(devices["X0"]["params"]["w"]) == pytest.approx(20e-6)


def test_another_cell_or_port_set_fails():
    with pytest.raises(ExtractedError):
        extracted.merge(_layout(), _schematic().replace("pair", "other"))
    with pytest.raises(ExtractedError):
        extracted.merge(_layout(), _schematic().replace("OUT IN VDD VSS", "OUT IN VDD GND", 1))


# ---------------------------------------------------------------------------
# Merging without a schematic
# ---------------------------------------------------------------------------

def test_the_drain_is_the_side_most_fingers_give():
    layout = _layout().replace("X2 OUT IN VSS", "X2 VSS IN OUT")
    devices = _devices(extracted.merge(layout))
    assert (devices["X0"]["d"], int(devices["X0"]["params"]["ng"])) == ("VSS", 4)
    layout = _layout().replace("X3 VSS IN OUT", "X3 OUT IN VSS")
    devices = _devices(extracted.merge(layout))
    assert devices["X0"]["d"] == "OUT"


def test_unlike_fingers_stay_apart():
    layout = _layout().replace("X3 VSS IN OUT VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u",
                               "X3 VSS IN OUT VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=3u")
    devices = _devices(extracted.merge(layout))
    assert int(devices["X0"]["params"]["ng"]) == 3
    assert extracted.value(devices["X3"]["params"]["w"]) == pytest.approx(3e-6)


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def test_a_cut_netlist_fails():
    with pytest.raises(ExtractedError):
        extracted.merge(_layout().replace(".ends pair", ""))
    with pytest.raises(ExtractedError):
        extracted.merge("* nothing here\n")


def test_a_device_without_width_fails():
    with pytest.raises(ExtractedError):
        extracted.merge(_layout().replace(" w=5u l=0.13u pre_layout=0\nX1", " l=0.13u pre_layout=0\nX1", 1))


def test_the_command_writes_the_merged_cell(tmp_path):
    output = tmp_path / "pair.spice"
    status = extracted.main(["extracted", str(CASES / "extracted_pair.spice"),
                             str(CASES / "schematic_pair.spice"), str(output)])
    assert status == 0
    assert extracted.count(output.read_text())[0] == 3


def test_the_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.main(["extracted", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
