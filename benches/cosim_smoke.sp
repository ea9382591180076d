* cosim_smoke: wc_seq through d_cosim with Icarus, no transistors
* Run by hand from the project's root after `make rtl` (ngspice -b benches/cosim_smoke.sp), hence the
* relative path to build/wc_seq.vvp; decks under signoff give "$ROOT/build/wc_seq.vvp".
* expected, start at 1 us
* pd falls and busy rises near 1.06 us; hold falls near 3.06 us; force high 3.08..3.58 us (range 0)
* and 12.10..12.60 us (range 1); near 21.1 us pd = hold = 1, busy = 0, valid = 1, code = 1.

* stimulus, 1 ns edges
Vclk   clk   0 PULSE(0 1.8 10n 1n 1n 9n 20n)
Vrst   rst_n 0 PWL(0 0 100n 0 101n 1.8)
Vstart start 0 PWL(0 0 1u 0 1.001u 1.8 1.2u 1.8 1.201u 0)

* OUT as a typical die
Bout outm 0 V = (v(force) > 0.9 || (v(range) < 0.9 && v(hold) < 0.9 && v(pd) < 0.9)) ? 1.8 : 0
Rout outm out 1k
Cout out 0 10p

* analog to digital
* in_low = in_high: a gap makes the bridge put out an unknown state on a slow clock ramp, and Icarus
* counts 0->x->1 as two rising edges.
.model a2d adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
ain [clk rst_n start out] [clk_d rst_n_d start_d out_d] a2d

* sequencer in d_cosim
* din = {clk, rst_n, start, out}; dout = {pd, hold, force, range, code[1], code[0], valid, invalid, busy}:
* with Icarus the listed nodes map to the vector from its most significant bit down.
aseq [clk_d rst_n_d start_d out_d]
+ [pd_d hold_d force_d range_d code1_d code0_d valid_d invalid_d busy_d] seq_cosim
.model seq_cosim d_cosim(simulation="ivlng" sim_args=["build/wc_seq.vvp"] delay=100p)

* digital to analog
.model d2a dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)
aout [pd_d hold_d force_d range_d code1_d code0_d valid_d invalid_d busy_d]
+ [pd hold force range code1 code0 valid invalid busy] d2a

.control
set num_threads=1
save pd hold force range code1 code0 valid invalid busy out
tran 2n 25u
* pins at nine times
echo "SMOKE time pd hold force range code1 code0 valid invalid busy out"
foreach t 0.5e-6 2.0e-6 3.3e-6 8.0e-6 12.3e-6 16.0e-6 20.9e-6 22.0e-6 24.9e-6
  meas tran xpd find v(pd) at=$t
  meas tran xho find v(hold) at=$t
  meas tran xfo find v(force) at=$t
  meas tran xra find v(range) at=$t
  meas tran xc1 find v(code1) at=$t
  meas tran xc0 find v(code0) at=$t
  meas tran xva find v(valid) at=$t
  meas tran xin find v(invalid) at=$t
  meas tran xbu find v(busy) at=$t
  meas tran xou find v(out) at=$t
  echo "SMOKE $t $&xpd $&xho $&xfo $&xra $&xc1 $&xc0 $&xva $&xin $&xbu $&xou"
end
* edge times
meas tran t_pd_fall    when v(pd)=0.9 fall=1
meas tran t_hold_fall  when v(hold)=0.9 fall=1
meas tran t_force_r1   when v(force)=0.9 rise=1
meas tran t_force_f1   when v(force)=0.9 fall=1
meas tran t_range_rise when v(range)=0.9 rise=1
meas tran t_force_r2   when v(force)=0.9 rise=2
meas tran t_force_f2   when v(force)=0.9 fall=2
meas tran t_valid_rise when v(valid)=0.9 rise=1
meas tran t_pd_rise    when v(pd)=0.9 rise=2
meas tran t_hold_rise  when v(hold)=0.9 rise=2
meas tran t_busy_fall  when v(busy)=0.9 fall=1
.endc
.end
