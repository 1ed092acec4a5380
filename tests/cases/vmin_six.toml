# The vmin bench with the chain of osa_fa_mirror_1 in each of the six places
# of the specification's adders, to time six chains side by side
include = "signoff/osa.limits.toml"
name = "osa_vmin_six"

[library]
cells = ["osa_fa_mirror_1"]
layout = "build/gds/{cell}.gds"
schematic = "cdl/{cell}.cdl"
lef = ["lef/{cell}.lef", "lef/osa_site.lef"]
verilog = "verilog/{cell}.v"
tap = "sky130_fd_sc_hd__tapvpwrvgnd_1"

[[corner]]
name = "tt_025C_0v50"
lib = ["lib/osa__tt_025C_0v50.lib"]

[[corner]]
name = "ss_n40C_0v50"
lib = ["lib/osa__ss_n40C_0v50.lib"]

[[bench]]
name = "vmin"
command = "python3 benches/vmin.py mirror=osa_fa_mirror_1 tg=osa_fa_mirror_1 cpl=osa_fa_mirror_1 gdi=osa_fa_mirror_1 tg2=osa_fa_mirror_1 gdi2=osa_fa_mirror_1"
cell = ["osa_fa_mirror_1"]
