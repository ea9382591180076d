* Hand-written test input: a small flat wc_core as extraction writes it (schematic port order, x1/n as x1_n, devices renumbered).
* Not the design: a few devices of each block, so that the benches' netlist handling can be tested.
.subckt wc_core VOUT V1 V2 RANGE PD HOLD FORCE VDDA VSSA
X0 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X1 V1 VOUT xsense_s2a VSSA sky130_fd_pr__nfet_01v8 ad=0.8265 pd=6.28 as=0.8265 ps=6.28 w=2.85 l=10.6
X2 xsense_s2a VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 VOUT VOUT V2 VSSA sky130_fd_pr__nfet_01v8 ad=1.827 pd=13.18 as=1.827 ps=13.18 w=6.3 l=4.8
X4 V2 xref_v3 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X5 VOUT VOUT xref_v3 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X6 xref_v3 VOUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
X7 xoa_n1 V2 xoa_tail xoa_tail sky130_fd_pr__pfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=2
X8 xoa_nm V1 xoa_tail xoa_tail sky130_fd_pr__pfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=2
X9 VSSA xoa_n1 VOUT VSSA sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X10 VOUT xoa_n1 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X11 VOUT xoa_pb VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X12 VOUT xoa_pb VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X13 xoa_nz VOUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
X14 xoa_n1 VDDA xoa_nz VSSA sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=15
X15 VDDA HOLD V1 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X16 V2 HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
C0 VOUT VSSA 31.2f
C1 VOUT xoa_n1 0.8f
C2 V1 VSSA 4.1f
C3 xref_v3 VSSA 2.9f
C4 xoa_n1 VSSA 6.0f
.ends wc_core
