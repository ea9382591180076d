* wc_schmitt: Schmitt buffer from VOUT to 1.8 V logic
* Each threshold is the nfet threshold plus or minus a few nVT: an nfet input against long, starved pfet
* loads, with hysteresis from both sides (OUT low adds load, OUT high adds input width; about 14 to 1).
* OUT = NOR(A, PD); in power-down every VDDA path passes a pfet whose gate is at VDDA.
.subckt wc_schmitt IN OUT PD VDDA VSSA
* header
XMPS P PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: off-leakage at 125 C
* main load, L 120 in all
XMPL1A L1 VSSA P VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.05 to 0.16 uA; L 20 fails the ss model check
XMPL1B L2 VSSA L1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1C L3 VSSA L2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1D L4 VSSA L3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1E L5 VSSA L4 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1F L6 VSSA L5 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1G L7 VSSA L6 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1H A VSSA L7 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* extra load while OUT low
XMPL2 K VSSA P VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3.75 x the main load: VT+ near the nfet threshold
XMPL3 A OUT K VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, and half the extra length
* input nfets
XMN1 A IN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VT- above the hot collapse's slow tail, VT+ below the upper point
XMN2 A IN N2 VSSA sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 x MN1 while OUT high: lowers VT-
XMN3 N2 OUT VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down hold of A
* A held high, not low: the starved loads would take about 1 us to lift it, and OUT would pulse high at power-up.
XMPPD A PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5: low leakage
* PD inverter
XMPDI PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDI PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output NOR2
XMPN1 Q PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5: L 0.15 leaked 70 nA at ff, 125 C
XMPN2 OUT A Q VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN1 OUT A VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2 OUT PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads
CWA A VSSA 2f
CWP P VSSA 1f
CWO OUT VSSA 1f
.ends wc_schmitt
