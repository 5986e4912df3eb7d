[kit]
name = "sky130A"
library = "sky130_fd_sc_hd"
models = "$PDK_ROOT/{kit}/libs.tech/combined/sky130.lib.spice"
liberty = "$PDK_ROOT/{kit}/libs.ref/{library}/lib/{library}__{corner}.lib"
lef = "$PDK_ROOT/{kit}/libs.ref/{library}/lef/{library}.lef"
spice = "$PDK_ROOT/{kit}/libs.ref/{library}/spice/{library}.spice"
generated_models = "build/models/{corner}.spice"
signoff = "signoff/lpflow.toml"

[design]
netlist = "proof/lpflow_cells.v"
vectors = "proof/vectors.csv"
wrapper = "yosys/iso_wrap.v"

[solver]

[screen]

[grade]

[proof]
instance_pct = 5.0
instance_floor_W = 1e-12
view_pct = 5.0
view_floor_W = 1e-15
resolved_floor_W = 1e-17

# LIBRARIES
[libraries.named]
written = "utdrip_lpflow"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputiso1p_1"]

[libraries.section]
written = "utdrip_lpflow_section"
cells = ["sky130_fd_sc_hd__lpflow_isobufsrc_4", "sky130_fd_sc_hd__lpflow_isobufsrc_1"]

[sample]
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_2"]

# CORNERS
[[corner]]
name = "ss_n40C_1v60"
models = "ss"
vdd = 1.6
temp = -40.0
gmin = 1e-18
release.named = {released = true}
release.section = {released = true}

[[corner]]
name = "tt_025C_1v80"
models = "tt"
vdd = 1.8
temp = 25.0
gmin = 1e-18
release.named = {released = false, reason = "kit median above 50%"}
release.section = {released = false, reason = "kit median above 50%"}

[[corner]]
name = "ff_100C_1v95"
models = "ff"
vdd = 1.95
temp = 100.0
gmin = 1e-18
release.named = {released = true}
release.section = {released = false, reason = "kit median above 50%"}
left_out = {sky130_fd_sc_hd__lpflow_isobufsrc_4 = "proof misses the instance bound"}

[[corner]]
name = "tt_150C_1v80"
models = "tt"
vdd = 1.8
temp = 150.0
gmin = 1e-18
release.named = {released = true}
shipped = false

# CELLS
[[cell]]
name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
functions = {Y = "!A"}
always_on = true
pg_types = {KAPWR = "backup_power", VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell"}
signal_power = "KAPWR"
power_down = {Y = "!KAPWR+VGND"}

[[cell]]
name = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
functions = {X = "A&!SLEEP"}
is_isolation_cell = true
isolation_enable = ["SLEEP"]
isolation_data = ["A"]
pg_types = {VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell"}
signal_power = "VPWR"
