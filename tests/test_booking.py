import pytest

from conftest import FIXTURES, ISOBUF, NETLISTS
from utdrip import netlist, spice
from utdrip.booking import BookingError, book, bulk_current, split_well

FIELDS = ("ibd", "ibs", "igidl", "igisl")


@pytest.fixture
def limits(config):
    return config.screen["split_pct"], config.screen["split_floor_A"]


@pytest.fixture(scope="module")
def clean():
    block = spice.parse_blocks((FIXTURES / "clean_op.log").read_text())[0]
    subckt = netlist.parse(NETLISTS / f"{ISOBUF}.spice", ISOBUF)
    records = {device.name: {name: block.values[f"{device.probe()}[{name}]"] for name in FIELDS}
               for device in subckt.devices}
    return block.values, subckt, records


def test_split_adds_up(limits):
    drawn = {"KAPWR": 1.4e-14, "VPWR": 0.0, "VPB": 4.5e-12, "VGND": -4.5e-12}
    booked = book(drawn, 1.8, [(1.5e-12, "KAPWR")] * 3, *limits)
    assert booked.well_shares == {"KAPWR": pytest.approx(4.5e-12, rel=1e-6, abs=0)}
    assert booked.power["KAPWR"] == pytest.approx(1.8 * (1.4e-14 + 4.5e-12), rel=1e-6, abs=0)
    assert booked.power["VPWR"] == 0.0


@pytest.mark.parametrize("miss, fails", [(1.00099, False), (1.00101, True),
                                         (0.99901, False), (0.99899, True)])
def test_split_limit(limits, miss, fails):
    assert limits == (0.1, 1e-21)
    pfets = [(1.5e-12 * miss, "KAPWR")] * 3
    if fails:
        with pytest.raises(BookingError, match="I\\(VPB\\)"):
            split_well(4.5e-12, pfets, *limits)
    else:
        _, error = split_well(4.5e-12, pfets, *limits)
        assert error == pytest.approx(4.5e-12 * (miss - 1), rel=1e-6, abs=0)


@pytest.mark.parametrize("error, fails", [(0.99e-21, False), (1.01e-21, True),
                                          (-0.99e-21, False), (-1.01e-21, True)])
def test_split_floor(limits, error, fails):
    # 0.1% of 1e-19 A is below the floor, so the floor decides
    drawn = 1e-19
    pfets = [(drawn / 2, "KAPWR"), (drawn / 2 + error, "VPWR")]
    if fails:
        with pytest.raises(BookingError, match="I\\(VPB\\)"):
            split_well(drawn, pfets, *limits)
    else:
        shares, found = split_well(drawn, pfets, *limits)
        assert found == pytest.approx(error, rel=1e-6, abs=0)
        assert shares["VPWR"] == drawn / 2 + error


def test_bulk_current_from_log(clean):
    values, subckt, records = clean
    assert records["X9"]["igidl"] > 0
    assert bulk_current(records["X9"], "p") == pytest.approx(2.5649e-13, rel=1e-4, abs=0)

    # The well current of every p-channel device adds up to I(VPB) of the same block.
    well = sum(bulk_current(records[device.name], "p")
               for device in subckt.devices if device.polarity == "p")
    assert well == pytest.approx(-values["i(vvpb)"], rel=1e-9, abs=0)

    # X12 has its source junction reverse biased by 1.6 V, so its bulk returns
    # current to VNB. I(VNB) cannot confirm it because with VNB at -VDD it sits at
    # roundoff (about 6e-16 A), so the junction value itself is checked.
    assert records["X12"]["ibs"] < 0
    assert bulk_current(records["X12"], "n") == pytest.approx(-1.62096e-18, rel=1e-4, abs=0)


def test_pin_the_cell_lacks(limits):
    drawn = {"VPWR": 1e-13, "VPB": 3e-12, "VGND": -3.1e-12}
    with pytest.raises(BookingError, match="KAPWR"):
        book(drawn, 1.8, [(3e-12, "KAPWR")], *limits)
