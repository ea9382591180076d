* wc_forcer: force and hold of VOUT, weighcorner
* The force is slew-limited, not weak: the starved inverter and CM from FB to VOUT make a Miller integrator,
* so the peak current stays low while MPF ends in triode a few tens of mV below VDDA.
.subckt wc_forcer VOUT FORCE HOLD VDDA VSSA
* FORCE inverter
XMPI FB FORCE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ FB up fast at release; L 0.5 for leakage
XMNIA FB FORCE NI VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved, 2 to 4 uA with XMNIB: the slew; L 20 fails at ss
XMNIB NI FORCE VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slew capacitor
XCM FB VOUT sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ about 0.1 pF: the peak current
* force pfet
XMPF VOUT FB VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 uA at 0.1 V in triode, ss 1.62 V -40 C; L 0.5 for leakage
* hold nfet
XMNH VOUT HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm at ss -40 C; L 0.5 for leakage
* estimated wire loads
CWFB FB VSSA 5f $ with the MIM's bottom-plate parasitic
CWV VOUT VSSA 3f
.ends wc_forcer
