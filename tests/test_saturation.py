import pytest

from kaoda import saturation

OTA = """.subckt kaoda_ota inp inn otap otan cmc vbn ibias vdd vss
xm1 tail inp foldn vdd sg13_lv_pmos w=160u l=0.5u ng=32
xm12 vbn vbn vss vss sg13_lv_nmos w=30u l=4.5u
.ends
"""
INT1 = """.subckt kaoda_int1 sump sumn outp outn cmc vdd vss
xota sump sumn outp outn cmc vbn ibias vdd vss kaoda_ota
.ends
"""
EXTRACTED = """.subckt kaoda_int1 sump sumn outp outn cmc vdd vss
X0 xota_foldn sump xota_tail vdd sg13_lv_pmos w=5u l=0.5u
X1 xota_tail sump xota_foldn vdd sg13_lv_pmos w=5u l=0.5u
X2 vbn vbn vss vss sg13_lv_nmos w=5u l=4.5u
.ends
"""


def dump(rows):
    names = " ".join(name for name, _, _ in rows)
    vds = " ".join(f"{value:g}" for _, value, _ in rows)
    vdss = " ".join(f"{value:g}" for _, _, value in rows)
    return f" PSP103VA: a device\n     device {names}\n      model x\n        vds {vds}\n       vdss {vdss}\n"


@pytest.fixture
def one_device(monkeypatch):
    monkeypatch.setattr(saturation, "CHECKED", ("xm1",))


def test_schematic_names(one_device):
    devices = saturation.fingers(".subckt kaoda_int1 a b\n" + INT1.split("\n", 1)[1], INT1, OTA)
    assert devices == {"xm1": ["n.xint1.xota.xm1"]}


def test_extracted_fingers_match_by_nets_either_way_round(one_device):
    devices = saturation.fingers(EXTRACTED, INT1, OTA)
    assert sorted(devices["xm1"]) == ["n.xint1.x0", "n.xint1.x1"]


def test_margin_is_the_worst_finger(one_device):
    devices = saturation.fingers(EXTRACTED, INT1, OTA)
    values = saturation.parse_dump(dump([("n.xint1.x0.nsg13_lv_p", -0.30, -0.10),
                                         ("n.xint1.x1.nsg13_lv_p", 0.15, 0.12),
                                         ("n.xint1.x2.nsg13_lv_n", 0.5, 0.1)]))
    assert saturation.margins(devices, values)["xm1"] == pytest.approx(0.03)


def test_a_missing_device_fails(one_device):
    with pytest.raises(saturation.SaturationError, match="xm1"):
        saturation.fingers(EXTRACTED.replace("X0 ", "X0 other ").replace("X1 xota_tail", "X1 xota_mirror"),
                           INT1, OTA)


def test_a_finger_missing_from_the_dump_fails(one_device):
    devices = saturation.fingers(EXTRACTED, INT1, OTA)
    values = saturation.parse_dump(dump([("n.xint1.x0.nsg13_lv_p", -0.30, -0.10)]))
    with pytest.raises(saturation.SaturationError, match="x1"):
        saturation.margins(devices, values)


@pytest.mark.parametrize("text", ["", "     device a b\n        vds 1\n       vdss 1 2\n"])
def test_a_garbled_dump_fails(text):
    with pytest.raises(saturation.SaturationError):
        saturation.parse_dump(text)


def test_out_of_saturation_fails_the_run(one_device, monkeypatch, tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "p2.txt").write_text(dump([("n.xint1.x0.nsg13_lv_p", -0.30, -0.10),
                                           ("n.xint1.x1.nsg13_lv_p", 0.05, 0.12)]))
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "kaoda_int1.spice").write_text(INT1)
    (cells / "kaoda_ota.spice").write_text(OTA)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert saturation.main(["saturation", "p2.txt"]) == 1
    assert "xm1 not saturated" in capsys.readouterr().out
    (tmp_path / "p2.txt").write_text(dump([("n.xint1.x0.nsg13_lv_p", -0.30, -0.10),
                                           ("n.xint1.x1.nsg13_lv_p", 0.25, 0.12)]))
    assert saturation.main(["saturation", "p2.txt"]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert saturation.main(["saturation", "p2.txt"]) == 1
