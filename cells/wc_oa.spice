* wc_oa: two-stage Miller OA of weighcorner
* Two self-biased cores, neither following VDDA: core A (constant gm) feeds the tail; core B feeds the output
* pfet, with a current that rises when cold and with the NMOS threshold, where the loops draw most (design
* review R8). PD high holds OUT at VSSA through stage 2 (design review R9); FORCE high turns stage 2 off
* (design review R7). PD and FORCE are never both high.
.subckt wc_oa INP INN OUT PD FORCE VDDA VSSA

* PD inverter
XMVP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gates only; L 1 for leakage
XMVN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core B, pfet mirror
XMPB PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode: the unit finger of every pfet mirror
XMPG G PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit into the diode XMBD
XMPS G2 PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit into the gate stack

* core B, beta multiplier
XMBD G G VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.25, moderate inversion: the current rises when cold
XMBK1 PB G S VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K = 8 units of XMBD: one instance each, so the knob moves them as it moves XMBD
XMBK2 PB G S VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBK3 PB G S VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBK4 PB G S VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBK5 PB G S VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBK6 PB G S VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBK7 PB G S VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBK8 PB G S VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBR1 S G2 SR VSSA sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resistor in triode, L 24 in all: about 0.65 uA at tt
XMBR2 SR G2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core B, resistor gate stack
XMBG1 G2 G2 G2B VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two diodes: G2 1.0 to 1.5 V, whatever VDDA
XMBG2 G2B G2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core B, start-up
XMSP1 SUA PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in PD
XMSP2 SU G2 SUA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls SU up while G2 is low
XMSN SU G2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds SU low once G2 is up
XMSD SU PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SU low in PD
XMSI PB SU VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick: pulls PB down while SU is high

* core B, power-down
XMPBU PB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PB to VDDA: every pfet source off
XMG2D G2 PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ G2 to VSSA: resistor off

* core A
XMPA PA PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail mirror diode, the same unit finger
XMPAG GA PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit into the diode XMAD
XMAD GA GA VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion: current = n VT ln 8 / R
XMAK1 PA GA SA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 8 units of XMAD
XMAK2 PA GA SA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAK3 PA GA SA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAK4 PA GA SA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAK5 PA GA SA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAK6 PA GA SA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAK7 PA GA SA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAK8 PA GA SA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA SA VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=135 $ about 135 kOhm: 0.53 uA at tt
* core A, start-up
XMAS1 XA PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a small copy of core B into XA
XMAS2 XA GA VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds XA low once core A runs
XMAS3 PA XA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick: pulls PA down while XA is high
XMASD XA PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ XA low in PD
* core A, power-down
XMPAU PA PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PA to VDDA, tail off

* tail mirror
XMT TAIL PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 units: 2 to 4 uA, gm flat
XMT_2 TAIL PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_3 TAIL PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_4 TAIL PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_5 TAIL PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_6 TAIL PA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
XMIP1 N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2 units a side (60 um^2): a larger pair ties V2 to V1 above the crossover
XMIP2 N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMIN1 NM INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMIN2 NM INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* pair dummies, row ends
XMIPD1 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMIPD2 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* nfet mirror load
XMM1A NM NM NS VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode; W/L 0.25 a unit: low gm against the pair's (offset)
XMM1B NM NM NS VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM2A N1 NM NS VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, same units
XMM2B N1 NM NS VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror dummies, row ends
XMMD1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMD2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror power-down
XMNS NS PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the path from N1 (held high) through the pair

* second stage
XM2N1 OUT N1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for gm (second pole)
XM2N2 OUT N1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 55 units: 49 uA at 1.62 V, -40 C, VOUT 1.3 V, for 1.5 x 30 uA (design review R8)
XMO_2 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_3 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_4 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_5 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_6 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_7 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_8 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_9 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_10 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_11 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_12 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_13 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_14 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_15 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_16 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_17 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_18 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_19 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_20 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_21 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_22 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_23 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_24 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_25 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_26 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_27 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_28 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_29 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_30 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_31 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_32 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_33 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_34 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_35 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_36 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_37 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_38 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_39 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_40 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_41 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_42 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_43 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_44 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_45 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_46 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_47 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_48 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_49 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_50 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_51 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_52 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_53 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_54 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_55 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* N1 in power-down and force
XMN1U N1 PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD: N1 to VDDA
XMN1F N1 FORCE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FORCE: N1 to VSSA

* Miller compensation
XRZ N1 NZ VSSA sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kOhm: lead near 3 MHz against the loops' lag
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF: crossover near 1 MHz, below the loops' lag
XC1 N1 VSSA sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.13 pF: damps a peak near 30 MHz

.ends wc_oa
