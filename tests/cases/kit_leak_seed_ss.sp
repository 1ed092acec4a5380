* sky130_fd_sc_hd__fa_1 at ss, -40 C: a long transient into state 010
* Run from a folder that holds cell.spice, the extracted netlist of
* sky130_fd_sc_hd__fa_1. The last point is written to seed.ic.

* Models and conditions
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-18 method=gear
.temp -40
.include cell.spice

* Supplies, ground returns and inputs; B rises at 1 ms
.param vdd=0.5
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd_pin 0 0
vnb vnb_pin 0 0
va a 0 0
vb b 0 pwl(0 0 1m 0 1.002m {vdd})
vcin cin 0 0
xkit a b cin vgnd_pin vnb_pin vpb vpwr cout sum sky130_fd_sc_hd__fa_1
ccout cout 0 10f
csum sum 0 10f

.control
tran 10m 10 0 10m
wrnodev seed.ic
.endc
.end
