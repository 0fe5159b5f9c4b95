* two cells in use and one not, as in the kit's netlist

.subckt kit__dff CLK D VGND VNB VPB VPWR Q
X0 Q D VGND VNB nfet w=1 l=1
.ends

.subckt kit__buf A VGND VNB VPB VPWR X
X0 X A VGND VNB nfet w=1 l=1
.ends

.subckt kit__inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=1 l=1
X1 Y A VPWR VPB pfet w=2 l=1
.ends
