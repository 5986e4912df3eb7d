from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import NETLISTS
from utdrip import netlist, spice, states
from utdrip.liberty.when import evaluate

TT = "tt_025C_1v80"
CELLS = {"sky130_fd_sc_hd__lpflow_inputiso1p_1": ("X", lambda a, sleep: a | sleep),
         "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16": ("X", lambda a, sleep: a & (1 - sleep))}


@pytest.fixture(scope="module")
def measured(simulator, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    corner = simulator.corner(TT)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {cell: pool.submit(states.simulate, simulator.path, TT, cell, folder, corner.gmin,
                                  netlists=NETLISTS)
                for cell in CELLS}
        return {cell: job.result()[0] for cell, job in jobs.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_states_and_truth_table(simulator, measured, cell):
    corner = simulator.corner(TT)
    entry = simulator.cell(cell)
    subckt = netlist.parse(NETLISTS / f"{cell}.spice", cell)
    found = states.enumerate_states(subckt, entry, corner.vdd)
    assert [state.label for state in found] == ["A=0 SLEEP=0", "A=0 SLEEP=1",
                                                "A=1 SLEEP=0", "A=1 SLEEP=1"]
    output, truth = CELLS[cell]
    blocks = spice.index_blocks(measured[cell])
    table = []
    for state in found:
        block = spice.expected_block(blocks, state.index, "op")
        assert block.converged, block.failures
        level = (block.values[f"v({output.lower()})"] + corner.vdd) / corner.vdd
        table.append((state.values["A"], state.values["SLEEP"], round(level)))
        assert abs(level - round(level)) < 0.01
    # measured truth table against the hand-written function and the configured one
    for a, sleep, level in table:
        assert level == truth(a, sleep)
        assert level == evaluate(entry.functions[output], {"A": a, "SLEEP": sleep})
