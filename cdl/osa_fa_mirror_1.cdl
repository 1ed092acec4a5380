* osa_fa_mirror_1: mirror full adder
*
* The 28-transistor mirror adder of "Design and Evaluation of a Four-bit
* Carry Propagate Adder", section II.C.2: a majority stage (COUTB), a sum
* stage (SB) and two output inverters, at K1 = 2, K2 = 3, K3 = 0.5, K4 = 1
* (Table IV). A width unit is the minimum nfet_01v8_lvt, 0.42 um, and each
* pull-up is 2.5 times its pull-down (Table I). Stage devices are 2K units
* wide, inverter devices K units. CIN is the device nearest the output in
* the series stack of the sum stage, since it arrives last in a ripple chain.

.SUBCKT osa_fa_mirror_1 A B CIN VGND VNB VPB VPWR COUT S
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O S:O

* Majority stage: COUTB = !(A B + CIN (A + B))
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XMN2 COUTB B n1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XMN3 COUTB CIN n2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XMN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
XMP2 COUTB B p1 VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
XMP3 COUTB CIN p2 VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
XMP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15
XMP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.15

* Sum stage: SB = !(COUTB (A + B + CIN) + A B CIN)
XMN6 m1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN7 m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN8 m1 CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN9 SB COUTB m1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN10 m2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN11 m3 A m2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN12 SB CIN m3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP6 q1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP7 q1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP8 q1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP9 SB COUTB q1 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP10 q2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP11 q3 A q2 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP12 SB CIN q3 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15

* Output inverters
XMN13 COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XMP13 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8 w=3.15 l=0.15
XMN14 S SB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP14 S SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ENDS
