* extracted by vubias extract from sky130_fd_sc_hd__buf_1.mag with Magic 8.3.629, capacitance only, sa, sb and sd from the layout

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11455 pd=1.08 as=0.2054 ps=2.1 w=0.79 l=0.15 sa=0.26 sb=0.7 sd=0.29
X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0754 ps=0.81 w=0.52 l=0.15 sa=0.7 sb=0.26 sd=0.29
X2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2054 pd=2.1 as=0.11455 ps=1.08 w=0.79 l=0.15 sa=0.7 sb=0.26 sd=0.29
X3 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0754 pd=0.81 as=0.1352 ps=1.56 w=0.52 l=0.15 sa=0.26 sb=0.7 sd=0.29
C0 A VGND 0.01842f
C1 A VNB 0.13089f
C2 A VPB 0.05239f
C3 A VPWR 0.02154f
C4 A X 0.00151f
C5 A a_27_47# 0.18544f
C6 VGND VNB 0.20638f
C7 VGND VPB 0.00505f
C8 VGND VPWR 0.02897f
C9 VGND X 0.05591f
C10 VGND a_27_47# 0.10575f
C11 VNB VPB 0.33898f
C12 VNB VPWR 0.1723f
C13 VNB X 0.09221f
C14 VNB a_27_47# 0.17199f
C15 VPB VPWR 0.0385f
C16 VPB X 0.01276f
C17 VPB a_27_47# 0.06036f
C18 VPWR X 0.08978f
C19 VPWR a_27_47# 0.13555f
C20 X a_27_47# 0.10914f
.ends
