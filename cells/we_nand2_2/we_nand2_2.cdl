* we_nand2_2: Y = !(A & B), two fingers per device. A is nearer VGND in the series stack.
.SUBCKT we_nand2_2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MNA0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
MNB0 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
MNB1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
MPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPB0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS we_nand2_2
