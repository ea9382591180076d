* code: the whole monitor reads its code, wc_analog as transistors with wc_seq in d_cosim
* wc_seq is build/wc_seq.vvp from `make rtl`; every logic signal passes kit standard cells, for real edges.
* Prints ok, code, bit_st, bit_tf, valid, invalid and VOUT at the end of each force (design review R7).
.include cells/wc_analog.spice
.param tstart=0.4u

* one supply for all
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* clock, reset and start
* The clock is a 50 MHz sine into a kit inverter: a PULSE's corners restart the time step.
VCLK clk_s 0 SIN({vdd/2} {vdd/2} 50MEG 0 0 -9)
RCLK clk_s clk_r 1k
XBCLK clk_r vssa vssa vdda vdda clk_a sky130_fd_sc_hd__inv_1
VRST rst_s 0 PWL(0 0 0.2u 0 0.201u {vdd})
RRST rst_s rst_r 1k
XBRST rst_r vssa vssa vdda vdda rst_a sky130_fd_sc_hd__buf_1
VSTART start_s 0 PWL(0 0 {tstart} 0 {tstart+1n} {vdd} {tstart+100n} {vdd} {tstart+101n} 0)
RSTART start_s start_r 1k
XBSTART start_r vssa vssa vdda vdda start_a sky130_fd_sc_hd__buf_1

* macro, OUT load
XDUT out pd_a hold_a force_a range_a vdda vssa wc_analog
XLOAD out vssa vssa vdda vdda outb_a sky130_fd_sc_hd__inv_1
XLOAD2 outb_a vssa vssa vdda vdda out_a sky130_fd_sc_hd__inv_1

* sequencer in d_cosim
* din = {clk, rst_n, start, out}; dout = {pd, hold, force, range, code[1], code[0], valid, invalid, busy}
* (with Icarus the listed nodes map from the MSB down). in_low = in_high: a gap makes the bridge put out
* an unknown state on a clock ramp, counted as two edges.
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
AIN [clk_a rst_a start_a out_a] [clk_d rst_d start_d out_d] a2d
ASEQ [clk_d rst_d start_d out_d]
+ [pd_d hold_d force_d range_d code1_d code0_d valid_d invalid_d busy_d] seq_cosim
.model seq_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wc_seq.vvp"] delay=100p)
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
AOUT [pd_d hold_d force_d range_d code1_d code0_d valid_d invalid_d busy_d]
+ [pd_s hold_s force_s range_s code1 code0 valid invalid busy] d2a
* output drivers, kit buffers
XBPD pd_s vssa vssa vdda vdda pd_a sky130_fd_sc_hd__buf_2
XBHOLD hold_s vssa vssa vdda vdda hold_a sky130_fd_sc_hd__buf_2
XBFORCE force_s vssa vssa vdda vdda force_a sky130_fd_sc_hd__buf_2
XBRANGE range_s vssa vssa vdda vdda range_a sky130_fd_sc_hd__buf_2

* expected bits, sources for .control
VEXPST exp_st 0 {exp_st}
VEXPTF exp_tf 0 {exp_tf}
VHALF half 0 {vdd/2}

* KLU solver
.option klu
.control
save out xdut.vout pd_a hold_a force_a range_a code1 code0 valid invalid busy exp_st exp_tf half
* A 2 ns largest step, as the bridge reads the clock only at time points; the measurement ends near
* 20.5 us with no second try.
tran 2n 21u
* VOUT at each force's end
meas tran t_f1 when v(force_a)=v(half) fall=1
meas tran t_f2 when v(force_a)=v(half) fall=2
meas tran vout_force_tf find v(xdut.vout) when v(force_a)=v(half) fall=1
meas tran vout_force_st find v(xdut.vout) when v(force_a)=v(half) fall=2
let vh = v(half)[0]
let fin = length(v(valid)) - 1
let valid_end = v(valid)[fin] gt vh
let invalid_end = v(invalid)[fin] gt vh
let c1 = v(code1)[fin] gt vh
let c0 = v(code0)[fin] gt vh
let code = 2*c1 + c0
* bits from the code
let bit_st = c1
let bit_tf = c1 + c0
let ok = valid_end * (bit_st eq v(exp_st)[0]) * (bit_tf eq v(exp_tf)[0])
echo "ok = $&ok"
echo "code = $&code"
echo "bit_st = $&bit_st"
echo "bit_tf = $&bit_tf"
echo "valid = $&valid_end"
echo "invalid = $&invalid_end"
echo "vout_force_tf = $&vout_force_tf"
echo "vout_force_st = $&vout_force_st"
.endc
.end
