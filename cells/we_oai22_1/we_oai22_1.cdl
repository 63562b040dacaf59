* we_oai22_1: Y = !((A1 | A2) & (B1 | B2)). A1 and B1 are nearer VPWR in their series stacks.
.SUBCKT we_oai22_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I B2:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNA1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
MNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
MNB1 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
MNB2 Y B2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
MPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.845 l=0.15
MPA2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.845 l=0.15
MPB1 p2 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.845 l=0.15
MPB2 Y B2 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.845 l=0.15
.ENDS we_oai22_1
