* toy cells, their pins in an order unlike any real library's

.subckt toy_inv Y VPWR A VGND VPB VNB
m1 Y A VGND VNB toy_nmos
m2 Y A VPWR VPB toy_pmos
.ends

.subckt toy_nand2 VGND VNB B A Y VPB VPWR
m1 Y A mid VNB toy_nmos
m2 mid B VGND VNB toy_nmos
m3 Y A VPWR VPB toy_pmos
m4 Y B VPWR VPB toy_pmos
.ends
