* wc_schmitt: Schmitt buffer from VOUT to 1.8 V logic (weighcorner, first cut, schematic).
* IN is VOUT: about 0 V, or the upper operating point (near 0.7 V at the switching point, higher beyond it).
* OUT: 0/VDDA logic, drives one sky130_fd_sc_hd input plus wire. PD high: OUT low, no supply path.
*
* Input stage: nfet common-source (gate IN) against long, starved pfet loads, so each threshold is the
* nfet threshold plus or minus a few n*VT (moderate to weak inversion) and the current at the upper
* point is the small load current. Hysteresis from both sides (positive feedback from OUT):
*   OUT low  -> extra pfet load MPL2/MPL3 on  -> rising threshold VT+ higher;
*   OUT high -> extra nfet input MN2/MN3 on   -> falling threshold VT- lower.
* Current ratio between the two states is about 14 (load 4.75 x, nfet 3 x).
* OUT = NOR(A, PD). Power-down: header MPS (gate PD) cuts both loads, MPN1 (gate PD) cuts the NOR's pfet
* stack, MPPD holds A at VDDA, MNN2 holds OUT at VSSA; every VDDA path passes a pfet whose gate is at VDDA.
.subckt wc_schmitt IN OUT PD VDDA VSSA
* header, gate PD: L 1 for low off-leakage at 125 C; W minimum, it carries under 1 uA
XMPS P PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* main load, gates at VSSA, always on outside power-down: eight W 0.42 L 15 in series (L 120 in all) give
* about 0.05 to 0.16 uA, so IN = upper point costs almost nothing and VT- sits in weak inversion of MN1+MN2;
* L 15, since pfet_01v8 W 0.42 L 20 fails the model check in the kit's ss section (Pclm < 0)
XMPL1A L1 VSSA P VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1B L2 VSSA L1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1C L3 VSSA L2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1D L4 VSSA L3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1E L5 VSSA L4 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1F L6 VSSA L5 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1G L7 VSSA L6 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1H A VSSA L7 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* extra load while OUT is low: L 16 + L 16 in series (3.75 x the main load); sets VT+ near the nfet
* threshold (about 0.7 uA/square on MN1); a shorter one lifts VT+ past 0.75 V at slow N, 1.98 V, -40 C
XMPL2 K VSSA P VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch of the extra load, gate OUT; long too, as the second half of the extra load's length
XMPL3 A OUT K VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input nfet: L 1 has the lowest threshold per area of the nfet_01v8 lengths tried (0.15 to 2);
* W 10: ten times the first cut's width lowers both thresholds by about 2.3 nVT (80 mV), so VT+ sits
* well below the upper operating point near the switching point (about 0.68 V at tt); gate area 30 um^2
XMN1 A IN VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* extra input nfet (2 x MN1), switched in while OUT is high: lowers VT-
XMN2 A IN N2 VSSA sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* switch of the extra input, gate OUT: minimum device, carries well under 1 uA
XMN3 N2 OUT VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds A at VDDA in power-down (A would float with the loads cut), so OUT stays low when PD falls: with A
* held low instead, the starved loads took about 1 us to lift A and OUT was high for that long at power-up;
* gate PDB (PD inverted below); L 0.5 for low leakage
XMPPD A PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PD inverter for XMPPD: minimum devices, L 0.5 for low leakage
XMPDI PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNDI PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR2 OUT = NOR(A, PD). pfets W 1 L 0.5: L 0.15 leaked about 70 nA at ff 1.98 V 125 C in power-down;
* W 1 still drives one standard-cell input plus 20 fF in a few ns
XMPN1 Q PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN2 OUT A Q VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR nfets: minimum devices, OUT low is only a logic level
XMNN1 OUT A VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2 OUT PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load on A (load chain, input pair, NOR gates)
CWA A VSSA 2f
* estimated wire load on P (header to the loads)
CWP P VSSA 1f
* estimated wire load on OUT inside the block (the route to the sequencer is the bench's)
CWO OUT VSSA 1f
.ends wc_schmitt
