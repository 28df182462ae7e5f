* extracted by vubias extract from sky130_fd_sc_hd__o221ai_1.mag with Magic 8.3.629, capacitance only, sa, sb and sd from the layout

.subckt sky130_fd_sc_hd__o221ai_1 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
X0 a_109_47# B1 a_213_123# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.1652 ps=1.82 w=0.65 l=0.15 sa=0.25408 sb=1.61 sd=0.27
X1 Y B2 a_295_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.225 pd=1.45 as=0.12 ps=1.24 w=1 l=0.15 sa=1.58 sb=1.22 sd=0.24
X2 VPWR A1 a_493_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15 sa=2.54 sb=0.26 sd=0.21
X3 a_213_123# B2 a_109_47# VNB sky130_fd_pr__nfet_01v8 ad=0.117 pd=1.01 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.67412 sb=1.19 sd=0.27
X4 a_295_297# B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.24 as=0.38 ps=1.76 w=1 l=0.15 sa=1.19 sb=1.61 sd=0.24
X5 a_493_297# A2 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.225 ps=1.45 w=1 l=0.15 sa=2.18 sb=0.62 sd=0.21
X6 VPWR C1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.38 pd=1.76 as=0.28 ps=2.56 w=1 l=0.15 sa=0.28 sb=2.52 sd=0.76
X7 VGND A2 a_213_123# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.117 ps=1.01 w=0.65 l=0.15 sa=1.18413 sb=0.68 sd=0.27
X8 a_213_123# A1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.60414 sb=0.26 sd=0.27
X9 a_109_47# C1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.1654 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=0.25439
C0 A1 A2 0.08907f
C1 A1 B2 0f
C2 A1 VGND 0.01633f
C3 A1 VNB 0.10619f
C4 A1 VPB 0.03588f
C5 A1 VPWR 0.05474f
C6 A1 Y 0f
C7 A1 a_213_123# 0.05072f
C8 A2 B1 0f
C9 A2 B2 0.06658f
C10 A2 VGND 0.01775f
C11 A2 VNB 0.06188f
C12 A2 VPB 0.03374f
C13 A2 VPWR 0.11619f
C14 A2 Y 0.08144f
C15 A2 a_213_123# 0.04508f
C16 A2 a_295_297# 0f
C17 A2 a_493_297# 0.01121f
C18 B1 B2 0.0868f
C19 B1 C1 0.02087f
C20 B1 VGND 0.01065f
C21 B1 VNB 0.07238f
C22 B1 VPB 0.03412f
C23 B1 VPWR 0.02223f
C24 B1 Y 0.07706f
C25 B1 a_109_47# 0.00614f
C26 B1 a_213_123# 0.03866f
C27 B2 VGND 0.01191f
C28 B2 VNB 0.06017f
C29 B2 VPB 0.02795f
C30 B2 VPWR 0.00898f
C31 B2 Y 0.05703f
C32 B2 a_109_47# 0.00286f
C33 B2 a_213_123# 0.04949f
C34 B2 a_295_297# 0f
C35 C1 VGND 0.01276f
C36 C1 VNB 0.11131f
C37 C1 VPB 0.03797f
C38 C1 VPWR 0.02125f
C39 C1 Y 0.13055f
C40 C1 a_109_47# 0.00243f
C41 C1 a_213_123# 0f
C42 VGND VNB 0.38737f
C43 VGND VPB 0.0063f
C44 VGND VPWR 0.06447f
C45 VGND Y 0.04661f
C46 VGND a_109_47# 0.1186f
C47 VGND a_213_123# 0.16818f
C48 VGND a_295_297# 0.00139f
C49 VGND a_493_297# 0f
C50 VNB VPB 0.69336f
C51 VNB VPWR 0.35048f
C52 VNB Y 0.08219f
C53 VNB a_109_47# 0.0099f
C54 VNB a_213_123# 0.03523f
C55 VPB VPWR 0.08493f
C56 VPB Y 0.02166f
C57 VPB a_109_47# 0f
C58 VPB a_213_123# 0.00108f
C59 VPWR Y 0.29276f
C60 VPWR a_109_47# 0.0018f
C61 VPWR a_213_123# 0.004f
C62 VPWR a_295_297# 0.01179f
C63 VPWR a_493_297# 0.00134f
C64 Y a_109_47# 0.04695f
C65 Y a_213_123# 0.0307f
C66 Y a_295_297# 0.01369f
C67 Y a_493_297# 0f
C68 a_109_47# a_213_123# 0.0882f
C69 a_213_123# a_295_297# 0f
.ends
