* osa_fa_mirror_1 CIN to COUT falling from rest, both side states
* Run from a folder that holds corner.sp (the model section, temperature,
* slew_ns, load_pf, edge_ns, stop_ns and step_ns) and cell.spice, the
* extracted netlist of osa_fa_mirror_1. CIN is high at the operating point,
* so each state has settled before CIN falls.

* Models, conditions, slew and load
.include corner.sp
.option gmin=1e-18
.include cell.spice

* Edge timing
* The ramp is linear from 0 to vdd, so its 20% to 80% time is 0.6 of it.
.param vdd=0.5
.param ramp_ns={slew_ns/0.6}

* Supplies
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0

* A high, B low
va_a_high a_a_high 0 {vdd}
vb_a_high b_a_high 0 0
vcin_a_high cin_a_high 0 pwl(0 {vdd} {edge_ns*1e-9} {vdd} {(edge_ns+ramp_ns)*1e-9} 0)
xa_high a_a_high b_a_high cin_a_high vgnd vnb vpb vpwr cout_a_high s_a_high osa_fa_mirror_1
ccout_a_high cout_a_high 0 {load_pf*1e-12}
cs_a_high s_a_high 0 {load_pf*1e-12}

* A low, B high
va_b_high a_b_high 0 0
vb_b_high b_b_high 0 {vdd}
vcin_b_high cin_b_high 0 pwl(0 {vdd} {edge_ns*1e-9} {vdd} {(edge_ns+ramp_ns)*1e-9} 0)
xb_high a_b_high b_b_high cin_b_high vgnd vnb vpb vpwr cout_b_high s_b_high osa_fa_mirror_1
ccout_b_high cout_b_high 0 {load_pf*1e-12}
cs_b_high s_b_high 0 {load_pf*1e-12}

* Run
.tran {step_ns*1e-9} {stop_ns*1e-9} 0 {step_ns*1e-9}

* Delay, 50% to 50%
.meas tran delay_a_high trig v(cin_a_high) val=0.25 fall=1 targ v(cout_a_high) val=0.25 fall=1
.meas tran delay_b_high trig v(cin_b_high) val=0.25 fall=1 targ v(cout_b_high) val=0.25 fall=1

* Output slew, 80% to 20%
.meas tran slew_a_high trig v(cout_a_high) val=0.4 fall=1 targ v(cout_a_high) val=0.1 fall=1
.meas tran slew_b_high trig v(cout_b_high) val=0.4 fall=1 targ v(cout_b_high) val=0.1 fall=1

.end
