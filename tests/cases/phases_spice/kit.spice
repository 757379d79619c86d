* three logic cells, a decap, and a fill and a tap cell without devices
.subckt kit__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=0.65 l=0.15
X1 Y A VPWR VPB pfet w=1.0 l=0.15
.ends

.subckt kit__buf_2 A VGND VNB VPB VPWR X
X0 n A VGND VNB nfet w=0.65 l=0.15
X1 n A VPWR VPB pfet w=1.0 l=0.15
X2 X n VGND VNB nfet w=0.65 l=0.15
X3 X n VPWR VPB pfet w=1.0 l=0.15
.ends

.subckt kit__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
M0 Q D VGND VNB nfet w=0.42 l=0.15
.ends

.subckt kit__decap_3 VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB nfet w=1.0 l=1.0
.ends

.subckt kit__fill_1 VGND VNB VPB VPWR
.ends

.subckt kit__tapvpwrvgnd_1 VGND VPWR
.ends
