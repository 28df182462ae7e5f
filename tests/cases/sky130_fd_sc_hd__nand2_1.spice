* extracted by vubias extract from sky130_fd_sc_hd__nand2_1.mag with Magic 8.3.629, capacitance only, sa, sb and sd from the layout

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=0.26 sd=0.27
X1 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=0.26 sd=0.27
X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=0.68 sd=0.27
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=0.68 sd=0.27
C0 A B 0.05096f
C1 A VGND 0.00949f
C2 A VNB 0.10995f
C3 A VPB 0.03788f
C4 A VPWR 0.04807f
C5 A Y 0.08548f
C6 B VGND 0.0544f
C7 B VNB 0.11267f
C8 B VPB 0.03907f
C9 B VPWR 0.05148f
C10 B Y 0.04807f
C11 VGND VNB 0.23154f
C12 VGND VPB 0.0044f
C13 VGND VPWR 0.03219f
C14 VGND Y 0.139f
C15 VGND a_113_47# 0.00201f
C16 VNB VPB 0.33898f
C17 VNB VPWR 0.24021f
C18 VNB Y 0.05566f
C19 VPB VPWR 0.05574f
C20 VPB Y 0.00618f
C21 VPWR Y 0.21151f
C22 VPWR a_113_47# 0f
C23 Y a_113_47# 0.00937f
.ends
