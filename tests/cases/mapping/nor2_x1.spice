* nor2_x1: test input for the mapping bench tests, its port list only
.subckt nor2_x1 A B Y VPWR VGND VPB VNB
.ends
