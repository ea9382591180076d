* loopop: the two loops open at the hump of F = V2 - V1, range ST (design review R2)
* I(M4), the sum of its instances, is read as M3's current: the same by KCL at V2, as the OA's gates and
* the injections carry no DC current.
.include cells/wc_loop_sense.spice
.include cells/wc_loop_ref.spice
* loops, VOUT swept
VDDA vdda 0 {vdd}
VOUT vout 0 DC 0.7 AC 0
VRANGE range 0 {vdd}
XSENSE vout v1 range vdda 0 wc_loop_sense
XREF vout v2 0 wc_loop_ref
* AC injections in turn
IINJ 0 v2 DC 0 AC 1
IINJ3 0 xref.v3 DC 0 AC 0
* OA gate load
CL1 v1 0 0.25p
CL2 v2 0 0.25p
.control
save v(vout) v(v1) v(v2) v(xref.v3) @m.xref.xm3.msky130_fd_pr__nfet_01v8[id]
dc vout 0.2 1.4 0.002
let f = v(v2) - v(v1)
* the hump, the largest F
* By index: meas when fails at a tangent.
let nf = length(f)
let ii = 0
let imax = 0
while ii lt nf
  if f[ii] gt f[imax]
    let imax = ii
  end
  let ii = ii + 1
end
let vhump = v(vout)[imax]
let fmax = f[imax] * 1000
echo "vhump = $&vhump"
echo "fmax_mv = $&fmax"
* operating point at the hump
alter vout dc = $&vhump
op
let i_m4_ua = @m.xref.xm3.msky130_fd_pr__nfet_01v8[id] * 1e6
let v3 = v(xref.v3)
let v1 = v(v1)
echo "v1_hump = $&v1"
echo "v3_hump = $&v3"
echo "i_m4_ua = $&i_m4_ua"
* pole of V2
ac dec 40 100 1e9
let z = mag(v(v2))
let z0 = z[0]
meas ac p_v2 when z=z0/sqrt(2) fall=1
let p_v2_khz = p_v2 / 1000
echo "p_v2_khz = $&p_v2_khz"
* pole of V3
alter iinj acmag = 0
alter iinj3 acmag = 1
ac dec 40 100 1e9
let z3 = mag(v(xref.v3))
let z30 = z3[0]
meas ac p_v3 when z3=z30/sqrt(2) fall=1
let p_v3_khz = p_v3 / 1000
echo "p_v3_khz = $&p_v3_khz"
.endc
.end
