from dataclasses import dataclass

from .config import SUPPLY_PINS


class BookingError(Exception):
    pass


@dataclass
class Booking:
    power: dict          # W per supply pin
    total: float         # W
    well_shares: dict    # A of VPB per supply pin
    kcl_error: float     # A


def bulk_current(record, polarity):
    """Current a device draws through its bulk terminal (ngspice reports BSIM4 values in n-channel sense).

    Impact ionisation flows into the bulk as GIDL does. It is 4.5e-14 A in each on pfet_01v8_hvt
    of clkinvkapwr_2 at ff and 150 C, which is 0.12% of the well current there."""
    sign = -1.0 if polarity == "p" else 1.0
    return sign * (record["ibd"] + record["ibs"] - record["igidl"] - record["igisl"]
                   - record["isub"])


def split_well(drawn_vpb, pfets, split_pct, split_floor):
    """pfets: [(bulk current, feeding supply)]. Returns A of VPB booked to each supply."""
    shares = {}
    for current, supply in pfets:
        shares[supply] = shares.get(supply, 0.0) + current
    total = sum(shares.values())
    error = total - drawn_vpb
    if abs(error) > max(abs(drawn_vpb) * split_pct / 100.0, split_floor):
        raise BookingError(
            f"well split adds to {total:.4e} A against I(VPB) {drawn_vpb:.4e} A")
    return shares, error


def book(drawn, vdd, pfets, split_pct, split_floor, levels=None):
    """drawn: A drawn from each source pin (positive into the cell); levels gives a supply
    pin another level above ground than vdd."""
    if "VPB" not in drawn:
        raise BookingError("no VPB current")
    volts = {pin: (levels or {}).get(pin, vdd) for pin in SUPPLY_PINS + ("VPB",)}
    shares, error = split_well(drawn["VPB"], pfets, split_pct, split_floor)
    stray = [supply for supply in shares if supply not in drawn]
    if stray:
        raise BookingError(f"well current booked to {stray}, which the cell lacks")
    power = {}
    for pin in SUPPLY_PINS:
        if pin in drawn:
            power[pin] = volts[pin] * drawn[pin] + volts["VPB"] * shares.get(pin, 0.0)
    total = (sum(volts[pin] * drawn[pin] for pin in SUPPLY_PINS if pin in drawn)
             + volts["VPB"] * drawn["VPB"])
    return Booking(power, total, shares, error)
