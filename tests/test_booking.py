import pytest

from conftest import FIXTURES, ISOBUF, NETLISTS
from utdrip import netlist, spice
from utdrip.booking import BookingError, book, bulk_current, split_well

FIELDS = ("ibd", "ibs", "igidl", "igisl", "isub")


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
    # roundoff (about 6e-16 A), so the junction value itself is checked. Its channel carries
    # 5.5e-17 A with Vds at VDD, and the impact ionisation of that leaves the bulk too.
    assert records["X12"]["ibs"] < 0 and records["X12"]["isub"] > 0
    assert bulk_current(records["X12"], "n") == pytest.approx(-1.62096e-18 - 3.41599e-20,
                                                              rel=1e-4, abs=0)


def test_pin_the_cell_lacks(limits):
    drawn = {"VPWR": 1e-13, "VPB": 3e-12, "VGND": -3.1e-12}
    with pytest.raises(BookingError, match="KAPWR"):
        book(drawn, 1.8, [(3e-12, "KAPWR")], *limits)


def test_impact_ionisation_is_drawn_from_the_well(limits):
    # clkinvkapwr_2 with A high at ff_150C_1v95: X1 and X2 in the n-channel sense, X4 as X1;
    # without isub the split misses I(VPB) by 1.4e-13 A, 0.12%
    x1 = {"ibd": -1.33814e-11, "ibs": -3.42894e-16, "igidl": 5.06424e-12, "igisl": 0.0,
          "isub": 4.53396e-14}
    x2 = {"ibd": -3.42786e-16, "ibs": -7.24956e-11, "igidl": 0.0, "igisl": 5.06424e-12,
          "isub": 4.53396e-14}
    well = 1.14590e-10
    pfets = [(bulk_current(record, "p"), "KAPWR") for record in (x1, x2, x1)]
    assert bulk_current(x1, "p") == pytest.approx(1.33814e-11 + 3.42894e-16 + 5.06424e-12
                                                  + 4.53396e-14, rel=1e-12, abs=0)
    split_well(well, pfets, *limits)
    without = [(current - 4.53396e-14, supply) for current, supply in pfets]
    with pytest.raises(BookingError):
        split_well(well, without, *limits)
