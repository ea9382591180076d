* wc_core: drawn core of weighcorner, the two loops and the OA
* VOUT is the loops' only supply and rises while V2 > V1 ("Metal-Oxide-Semiconductor-Only Process Corner
* Monitoring Circuit", section III, Fig. 4 and 6).
.include wc_loop_sense.spice
.include wc_loop_ref.spice
.include wc_oa.spice
.subckt wc_core VOUT V1 V2 RANGE PD HOLD FORCE VDDA VSSA
* loops and OA
XSENSE VOUT V1 RANGE VDDA VSSA wc_loop_sense
XREF VOUT V2 VSSA wc_loop_ref
XOA V2 V1 VOUT PD FORCE VDDA VSSA wc_oa
* hold switches
* V1 near VDDA - Vth and V2 at VSSA while HOLD is high: at VOUT = 0 the loops are off and V1, V2 float,
* so after HOLD the OA holds VOUT at 0 whatever its offset.
XHV1 VDDA HOLD V1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; L 0.5 for leakage
XHV2 V2 HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* soft release
* XREL ties V1 to V2 during FORCE and opens on a ramp, so after release the OA sees F grow from 0 and
* does not slew past the upper point.
XREL V1 REL V2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kOhm on; off with REL at 0 and V1, V2 near 0.2 V
* FORCE inverter
XFIP FB FORCE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 for leakage in power-down
XFIN FB FORCE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release ramp
XRP REL FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges CREL to VDDA within 0.1 us of FORCE
XRN1 REL FB RN1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four in series (L 80): about 0.5 uA; W 0.5, as W 0.42 fails at ss
XRN2 RN1 FB RN2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN3 RN2 FB RN3 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN4 RN3 FB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCREL REL VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF: a ramp of about 0.45 us, no undershoot cold
.ends wc_core
