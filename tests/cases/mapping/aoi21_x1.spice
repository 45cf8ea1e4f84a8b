* aoi21_x1: test input for the mapping bench tests, its port list only
.subckt aoi21_x1 A1 A2 B Y VPWR VGND VPB VNB
.ends
