* vth: constant-current thresholds at this corner, 100 nA x W/L, VDS = VGS
* The narrow nfet is the loops' M1 and M4, which the monitor reads; the wide nfet is the kit's usual
* reference; the pfet stands for the OA's input pair.
.param wn=4 lnn=8 wp=4 lpp=8 wl=0.42 ll=0.5
vdd vdd 0 {vdd}
* wide nfet diode
in vdd dn dc 0
xn dn dn 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lnn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
* narrow loop nfet diode
il vdd dl dc 0
xl dl dl 0 0 sky130_fd_pr__nfet_01v8 w={wl} l={ll} ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
* pfet diode
ip dp 0 dc 0
xp dp dp vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lpp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.control
* 100 nA x W/L
alter in dc = 50e-9
alter il dc = 84e-9
alter ip dc = 50e-9
op
let vthn_mv = v(dn)*1000
let vthn_loop_mv = v(dl)*1000
let vthp_mv = (v(vdd)-v(dp))*1000
echo "vthn_mv = $&vthn_mv"
echo "vthn_loop_mv = $&vthn_loop_mv"
echo "vthp_mv = $&vthp_mv"
.endc
.end
