* wc_loop_sense: the sense loop of weighcorner (schematic).
* M1 (gate and drain at VOUT, source V1) over M2 (gate VOUT, drain V1): V1 = VOUT - VGS1(I1), the first loop of
* "Metal-Oxide-Semiconductor-Only Process Corner Monitoring Circuit", section III, eq. (1)-(2). The hump of
* F = V2 - V1 lies where M2 leaves weak inversion (VOUT about 0.69 V at tt); M1 is in weak inversion there.
* M1 is 48 separate minimum-width instances, not one wide device: the kit shifts each instance's threshold by
* its own geometry factor (2.2 at W 0.42 L 0.5, 1.1 for the wide devices; nf would count the total width), and
* M1's threshold raises F, so the narrow instances raise the knob's effect on F and divide every offset by it.
* Range: more M2 width lowers V1 and moves the switching point towards ff, so range TF (RANGE = 0) switches in
* M2B (design review R11). Each M2 part has its own series switch with its gate at VDDA when on, about 1/100
* of the part's resistance, so the switching points do not follow VDDA; the base part's switch is always on.
.subckt wc_loop_sense VOUT V1 RANGE VDDA VSSA
* M1, 48 narrow instances
XM1 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width for the knob's lever; 48 for 10 um^2 (matching) and 0.4 uA (range ST) to 1 uA (TF) at the hump
XM1_2 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_3 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_4 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_5 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_6 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_7 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_8 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_9 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_10 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_11 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_12 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_13 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_14 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_15 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_16 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_17 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_18 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_19 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_20 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_21 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_22 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_23 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_24 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_25 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_26 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_27 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_28 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_29 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_30 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_31 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_32 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_33 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_34 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_35 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_36 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_37 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_38 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_39 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_40 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_41 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_42 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_43 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_44 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_45 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_46 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_47 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_48 VOUT VOUT V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M2A, base part
XM2A V1 VOUT S2A VSSA sky130_fd_pr__nfet_01v8 w=2.32 l=20 ad=0.6728 as=0.6728 pd=5.22 ps=5.22 $ W/L 0.116 places range ST on the extracted core; 46 um^2, as its threshold lowers F
XSWA S2A VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on series switch of M2A, matched to XSWB
* M2B, range TF part
XM2B V1 VOUT S2B VSSA sky130_fd_pr__nfet_01v8 w=4.72 l=19 ad=1.3688 as=1.3688 pd=10.02 ps=10.02 $ W/L 0.248: 2.1 times M2A, moves the switching point 15 mV towards ff
XSWB S2B RANGEB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch of M2B, on when RANGE = 0 (range TF)
* RANGE inverter
XRIP RANGEB RANGE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage
XRIN RANGEB RANGE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wc_loop_sense
