* wc_forcer: force-up and hold-down of VOUT (weighcorner, schematic).
* FORCE high: pfet MPF lifts VOUT to near VDDA; FORCE low keeps MPF off (its gate FB from the inverter
* MPI/MNIA/MNIB, at VDDA). HOLD high: nfet MNH holds VOUT at 0.
* Peak current is limited by slew, not by a weak pfet: the inverter's pull-down is starved (two long
* nfets in series) and a kit MIM capacitor CM from FB to VOUT makes a Miller integrator, so VOUT rises at
* about I(MNIA/MNIB)/CM; MPF itself is wide, so at the end of the pulse it sits in triode a few tens of
* mV below VDDA while the loops draw up to about 30 uA. A single pfet cannot do both at every corner:
* a size that lifts VOUT far enough at ss, 1.62 V, -40 C draws well over 100 uA at ff, 1.98 V.
.subckt wc_forcer VOUT FORCE HOLD VDDA VSSA
* inverter pull-up: FB to VDDA quickly at the end of the pulse and holds MPF off; L 0.5 for low leakage
XMPI FB FORCE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starved inverter pull-down, two W 0.42 L 15 in series (about 2 to 4 uA): sets the slew of VOUT with CM;
* L 15 twice, as L 20 has no operating point in the kit's ss section at -40 C
XMNIA FB FORCE NI VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNIB NI FORCE VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Miller capacitor FB to VOUT, 7 x 7 um MIM (about 0.1 pF): sets the slew of VOUT and so the peak current
XCM FB VOUT sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* force pfet: W 5 L 0.5 carries 25 uA at 0.1 V in triode at ss 1.62 V -40 C (about 7.4 uA/um);
* L 0.5 keeps its off-leakage at 0.05 nA at ff 1.98 V 125 C (L 0.15 leaks tens of nA)
XMPF VOUT FB VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* hold nfet: W 2 L 0.5, about 1 kOhm at ss 1.62 V -40 C: 23 mV at 25 uA (limit 50 mV); L 0.5 for leakage
XMNH VOUT HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load on FB, with the MIM bottom plate's parasitic to substrate
CWFB FB VSSA 5f
* estimated wire load on VOUT inside the block
CWV VOUT VSSA 3f
.ends wc_forcer
