* inv_x1: test input for the mapping bench tests, its port list only
.subckt inv_x1 A Y VPWR VGND VPB VNB
.ends
