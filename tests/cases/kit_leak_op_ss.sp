* sky130_fd_sc_hd__fa_1 at ss, -40 C: state 010 from an op seeded by seed.ns
* Run from a folder that holds cell.spice and seed.ns, the last point of
* kit_leak_seed_ss.sp as .nodeset lines.

* Models and conditions
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-18
.temp -40
.include cell.spice
.include seed.ns

* Supplies, ground returns and inputs at A = 0, B = 1, CIN = 0
.param vdd=0.5
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd_pin 0 0
vnb vnb_pin 0 0
va a 0 0
vb b 0 {vdd}
vcin cin 0 0
xkit a b cin vgnd_pin vnb_pin vpb vpwr cout sum sky130_fd_sc_hd__fa_1
ccout cout 0 10f
csum sum 0 10f

* Ground return of VGND, VNB and the low inputs A and CIN, in pW
.control
op
let leak_pw = (i(vgnd) + i(vnb) + i(va) + i(vcin)) * 0.5 * 1e12
echo "seeded_cout = $&v(cout)"
echo "seeded_sum = $&v(sum)"
echo "seeded_leak_pw = $&leak_pw"
.endc
.end
