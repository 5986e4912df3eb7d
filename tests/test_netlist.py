import pytest

from conftest import CLKINV, ISOBUF, NETLISTS
from utdrip.netlist import NetlistError, feeding_supply, parse, stacks

ISOBUF_PULLDOWN = {"X1", "X3", "X5", "X6", "X7", "X8", "X11", "X13"}


def cell(name):
    return parse(NETLISTS / f"{name}.spice", name)


def names(devices):
    return {device.name for device in devices}


def test_isobufsrc_stacks():
    found = {key: names(devices) for key, devices in stacks(cell(ISOBUF), ["X"]).items()}
    assert found["N:VGND>X"] == ISOBUF_PULLDOWN
    assert found["P:VPWR>a_419_21"] == {"X14"}
    assert found["N:VGND>a_419_21"] == {"X12"}
    assert len(found) == 4


@pytest.mark.parametrize("name, output, supply, count", [(CLKINV, "Y", "KAPWR", 3),
                                                         (ISOBUF, "X", "VPWR", 9)])
def test_feeding_supply(name, output, supply, count):
    subckt = cell(name)
    pfets = [device for device in subckt.devices if device.polarity == "p"]
    assert len(pfets) == count
    assert {feeding_supply(subckt, device, [output]) for device in pfets} == {supply}


def test_subckt_missing(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text((NETLISTS / f"{CLKINV}.spice").read_text().replace(CLKINV, "other_cell"))
    with pytest.raises(NetlistError, match=f"no .subckt {CLKINV}"):
        parse(path, CLKINV)


GOOD_X1 = ("X1 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 "
           "w=1 l=0.15")


def garble(tmp_path, line):
    text = (NETLISTS / f"{CLKINV}.spice").read_text()
    assert GOOD_X1 in text
    path = tmp_path / f"{CLKINV}.spice"
    path.write_text(text.replace(GOOD_X1, line))
    return path


def test_garbled_number(tmp_path):
    path = garble(tmp_path, GOOD_X1.replace("w=1", "w=one"))
    with pytest.raises(NetlistError):
        parse(path, CLKINV)


def test_garbled_nodes(tmp_path):
    path = garble(tmp_path, GOOD_X1.replace(" VPB ", " "))
    with pytest.raises(NetlistError):
        parse(path, CLKINV)
