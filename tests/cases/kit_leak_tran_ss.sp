* sky130_fd_sc_hd__fa_1 at ss, -40 C: state 011 at the end of a long transient
* Run from a folder that holds cell.spice, the extracted netlist of
* sky130_fd_sc_hd__fa_1, and shift.sp, which sets shift: every source is
* lowered by it, so that with shift = vdd the supply-side sources sit at 0 V.

* Models and conditions
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-18 method=gear
.temp -40
.include cell.spice
.include shift.sp

* Supplies and inputs; B and CIN rise at 10 ms
.param vdd=0.5
.param high={vdd-shift}
.param low={-shift}
vpwr vpwr 0 {high}
vpb vpb 0 {high}
vgnd vgnd 0 {low}
vnb vnb 0 {low}
va a 0 {low}
vb b 0 pwl(0 {low} 10m {low} 10.002m {high})
vcin cin 0 pwl(0 {low} 10m {low} 10.002m {high})
xkit a b cin vgnd vnb vpb vpwr cout sum sky130_fd_sc_hd__fa_1
ccout cout vgnd 10f
csum sum vgnd 10f

* Ground return (VGND, VNB, A) and supply side (VPWR, VPB, B, CIN) over the
* last tenth, in pW
.control
tran 100m 100 0 100m
let ground = (i(vgnd) + i(vnb) + i(va)) * 0.5 * 1e12
let supply = -(i(vpwr) + i(vpb) + i(vb) + i(vcin)) * 0.5 * 1e12
meas tran ground_mean avg ground from=90 to=100
meas tran supply_mean avg supply from=90 to=100
echo "ground_pw = $&ground_mean"
echo "supply_pw = $&supply_mean"
let last = length(time) - 1
let cout_end = v(cout)[last] - v(vgnd)[last]
let sum_end = v(sum)[last] - v(vgnd)[last]
echo "tran_cout = $&cout_end"
echo "tran_sum = $&sum_end"
.endc
.end
