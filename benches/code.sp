* code: the whole monitor reads its code. wc_analog (every block as transistors) with the sequencer
* wc_seq running in ngspice's d_cosim (Icarus, build/wc_seq.vvp from `make rtl`). Clock, reset and start
* come from sources behind a 1 kOhm source impedance through kit standard cells (real edges); the
* sequencer's pd, hold, force and range reach the macro through kit buffers; OUT loads a kit inverter
* input, whose output the sequencer samples through its own two-flop synchroniser.
* The clock source is a 50 MHz sine into a kit inverter, which gives the sequencer real edges: a PULSE
* source's four corners a cycle each restart the time step, and a buf_2's two fast stages cost many
* iterations. The clock's edges still set the time step: the bridge reads the clock only at time points,
* so every edge must be resolved. A 2 ns largest step takes the edges without rejected steps, and KLU
* factors the matrix faster than the default solver (a quarter less CPU, the same code and VOUT at the end
* of each force within 0.1 mV at tt ss ff sf fs, 1.62 V, 25 C, schematic).
* Prints: ok (1 when valid and both bits equal the corner's exp_st and exp_tf), code, bit_st, bit_tf,
* valid, invalid, and VOUT at the end of each force (design review R7).
.include cells/wc_analog.spice
.param tstart=0.4u

* ---- supplies: VDDA for the macro and the standard cells (the sequencer shares the supply)
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* ---- stimulus: 50 MHz clock (first rising edge of clk_a near 10.5 ns), reset released at 0.2 us, start
* pulse of 100 ns at tstart
VCLK clk_s 0 SIN({vdd/2} {vdd/2} 50MEG 0 0 -9)
RCLK clk_s clk_r 1k
XBCLK clk_r vssa vssa vdda vdda clk_a sky130_fd_sc_hd__inv_1
VRST rst_s 0 PWL(0 0 0.2u 0 0.201u {vdd})
RRST rst_s rst_r 1k
XBRST rst_r vssa vssa vdda vdda rst_a sky130_fd_sc_hd__buf_1
VSTART start_s 0 PWL(0 0 {tstart} 0 {tstart+1n} {vdd} {tstart+100n} {vdd} {tstart+101n} 0)
RSTART start_s start_r 1k
XBSTART start_r vssa vssa vdda vdda start_a sky130_fd_sc_hd__buf_1

* ---- the analog macro; OUT loads a standard-cell inverter input, whose output goes to the sequencer
XDUT out pd_a hold_a force_a range_a vdda vssa wc_analog
XLOAD out vssa vssa vdda vdda outb_a sky130_fd_sc_hd__inv_1
XLOAD2 outb_a vssa vssa vdda vdda out_a sky130_fd_sc_hd__inv_1

* ---- the sequencer in d_cosim. din = {clk, rst_n, start, out}; dout = {pd, hold, force, range,
* code[1], code[0], valid, invalid, busy} (with Icarus the listed nodes map from the MSB down).
* in_low = in_high: a gap makes the bridge put out an unknown state on a clock ramp, counted twice.
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
AIN [clk_a rst_a start_a out_a] [clk_d rst_d start_d out_d] a2d
ASEQ [clk_d rst_d start_d out_d]
+ [pd_d hold_d force_d range_d code1_d code0_d valid_d invalid_d busy_d] seq_cosim
.model seq_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wc_seq.vvp"] delay=100p)
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
AOUT [pd_d hold_d force_d range_d code1_d code0_d valid_d invalid_d busy_d]
+ [pd_s hold_s force_s range_s code1 code0 valid invalid busy] d2a
* the sequencer's outputs reach the macro through kit buffers (its output drivers)
XBPD pd_s vssa vssa vdda vdda pd_a sky130_fd_sc_hd__buf_2
XBHOLD hold_s vssa vssa vdda vdda hold_a sky130_fd_sc_hd__buf_2
XBFORCE force_s vssa vssa vdda vdda force_a sky130_fd_sc_hd__buf_2
XBRANGE range_s vssa vssa vdda vdda range_a sky130_fd_sc_hd__buf_2

* ---- expected bits of this corner, as sources (braces do not reach .control lines)
VEXPST exp_st 0 {exp_st}
VEXPTF exp_tf 0 {exp_tf}
VHALF half 0 {vdd/2}

.option klu
.control
save out xdut.vout pd_a hold_a force_a range_a code1 code0 valid invalid busy exp_st exp_tf half
* the measurement ends about 20.5 us (start at 0.4 us, no second try)
tran 2n 21u
* VOUT at the end of each force (falling edge of force): R7 wants it well above the upper point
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
* code = bit_st + bit_tf: 0 fast (0 0), 1 typical (st 0, tf 1), 2 slow (1 1)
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
