* sky130_fd_sc_hd__fa_1 stand-in with COUT held at half the supply

.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM

* Input levels, 1 above half the supply
bla la VGND v = V(A,VGND) > V(VPWR,VGND) / 2 ? 1 : 0
blb lb VGND v = V(B,VGND) > V(VPWR,VGND) / 2 ? 1 : 0
blc lc VGND v = V(CIN,VGND) > V(VPWR,VGND) / 2 ? 1 : 0

* Sum through an RC of 1 ns
bs s_drive VGND v = V(VPWR,VGND) * ((V(la) + V(lb) + V(lc) > 0.5 && V(la) + V(lb) + V(lc) < 1.5) || V(la) + V(lb) + V(lc) > 2.5 ? 1 : 0)
rs s_drive SUM 10k
cs SUM VGND 100f

* Carry held between the rails
rup VPWR COUT 1meg
rdown COUT VGND 1meg
.ends
