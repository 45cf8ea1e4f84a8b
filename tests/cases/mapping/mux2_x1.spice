* mux2_x1: test input for the mapping bench tests, its port list only
.subckt mux2_x1 A0 A1 S Y VPWR VGND VPB VNB
.ends
