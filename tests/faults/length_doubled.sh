#!/usr/bin/env bash
# Deliberate test bug: the dominant off nfet_01v8 of clkinvkapwr_2 with A low (X0) drawn at
# twice its length in build/netlists, the copy the characterisation reads. The proof's
# reference reads build/extracted, which keeps the drawn length.
set -euo pipefail

netlist=build/netlists/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.spice
grep -q '^X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 .* l=0.15$' "$netlist"
sed -i 's/^\(X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 .*\) l=0.15$/\1 l=0.3/' "$netlist"
grep -q '^X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 .* l=0.3$' "$netlist"
