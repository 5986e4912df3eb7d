from pathlib import Path

import pandas as pd

import os

from .config import ROOT, SUPPLY_PINS

BUILD = ROOT / os.environ.get("UTDRIP_BUILD", "build")
SOURCE_PINS = SUPPLY_PINS + ("VPB", "VNB", "VGND")
POWER_PINS = SUPPLY_PINS + ("VPB",)

# STATE TABLE
STATE_COLUMNS = (
    ["corner", "cell", "state", "when", "status", "reason", "accepted", "vdd", "total_W"]
    + [f"power_{pin}_W" for pin in SUPPLY_PINS]
    + [f"current_{pin}_A" for pin in POWER_PINS]
    + ["unresolved", "node_move_V"] + [f"zero_gmin_{pin}_W" for pin in SUPPLY_PINS]
    + ["leaking_device", "leaking_model", "leaking_w_um",
       "leaking_l_um", "leaking_current_A", "dominant", "kept_level", "no_dc_path",
       "conducting_stack", "resolution_failed"]
)


def states_path(corner, root=BUILD):
    return Path(root) / "states" / f"{corner}.csv"


def read_states(corner, root=BUILD):
    path = states_path(corner, root)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make states' first")
    table = pd.read_csv(path, keep_default_na=False, na_values=[""],
                        dtype={"state": str, "when": str})
    missing = [column for column in STATE_COLUMNS if column not in table.columns]
    if missing:
        raise ValueError(f"{path}: columns missing: {', '.join(missing)}")
    return table
