* Off currents of single osa_fa_mirror_1 fingers at ss, -40 C

* Models and conditions
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-18
.temp -40

* Diffusions are those of an inner finger of the layout. Without ad and
* as the model leaks about 10 fA into the body, far more than the channel.

* nfet_01v8_lvt finger off, drain at vdd
vdn dn 0 0.5
vgn gn 0 0
vsn sn 0 0
vbn bn 0 0
xn dn gn sn bn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0651 as=0.0651 pd=0.73 ps=0.73

* pfet_01v8 finger off, drain at ground
vdp dp 0 0
vgp gp 0 0.5
vsp sp 0 0.5
vbp bp 0 0.5
xp dp gp sp bp sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.16275 as=0.16275 pd=1.36 ps=1.36

.control
op
* Drain currents, into the nfet's drain and out of the pfet's
let nfet_off = -i(vdn)
let pfet_off = i(vdp)
echo "off nfet_01v8_lvt w=0.42 l=0.15 $&nfet_off A"
echo "off pfet_01v8 w=1.05 l=0.15 $&pfet_off A"
.endc
.end
