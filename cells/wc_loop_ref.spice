* wc_loop_ref: reference loop of weighcorner
* V2 = VOUT - VGS3(I4), the second loop of "Metal-Oxide-Semiconductor-Only Process Corner Monitoring Circuit",
* section III, eq. (3). M4 is 48 narrow instances, as M1 of the sense loop: the kit shifts each instance by its
* own width factor, and M4's threshold raises F. M5, whose threshold raises F least, is wide, for speed.
* V2 and V3 carry tens of nA, so their fast response is the capacitive division from VOUT (M3's gate, CFF).
.subckt wc_loop_ref VOUT V2 VSSA
* V3 stack, 36 M5 instances
XM5 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ W/L 500, 27 times M6's: V3 high enough for about 16 nA in M4 at the hump
XM5_2 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_3 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_4 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_5 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_6 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_7 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_8 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_9 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_10 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_11 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_12 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_13 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_14 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_15 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_16 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_17 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_18 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_19 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_20 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_21 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_22 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_23 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_24 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_25 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_26 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_27 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_28 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_29 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_30 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_31 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_32 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_33 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_34 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_35 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM5_36 VOUT VOUT V3 VSSA sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM6 V3 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=18.6 l=1 ad=5.394 as=5.394 pd=37.78 ps=37.78 $ 18.6 um^2 for matching (its threshold lowers F)
* M3 diode
XM3 VOUT VOUT V2 VSSA sky130_fd_pr__nfet_01v8 w=2.2 l=7.5 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ W/L 0.29: V2 about 0.17 V at the hump, equal to V1; 16.5 um^2, no more: its gate couples VOUT onto V2 (a right-half-plane zero)
* M4, 48 narrow instances
XM4 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width (lever); 48 for 10 um^2 (matching)
XM4_2 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_3 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_4 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_5 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_6 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_7 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_8 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_9 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_10 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_11 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_12 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_13 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_14 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_15 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_16 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_17 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_18 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_19 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_20 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_21 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_22 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_23 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_24 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_25 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_26 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_27 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_28 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_29 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_30 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_31 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_32 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_33 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_34 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_35 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_36 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_37 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_38 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_39 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_40 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_41 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_42 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_43 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_44 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_45 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_46 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_47 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4_48 V2 V3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedforward to V3
XCFF V3 VOUT sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 0.17 pF: V3 a little above its DC slope on a fast step; more overshoots and holds dies high; top plate on V3
.ends wc_loop_ref
