* noforce: power-up without force, both ranges, two orders (design review R9)
* HOLD falls 2 us after PD, as the sequencer has it, or with PD. Prints worst cases: out_peak_pct (peak OUT
* over VDDA), vout_peak_mv (peak VOUT after HOLD falls) and vout_end_mv (VOUT at the end).
.include cells/wc_analog.spice
.include benches/wc_drivers.spice
.param wc_range=0 wc_thold=2.1u
* supplies and pins
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VPD pd_s 0 PWL(0 {vdd} 0.1u {vdd} 0.101u 0)
VHOLD hold_s 0 PWL(0 {vdd} {wc_thold} {vdd} {wc_thold+1n} 0)
VFORCE force_s 0 0
VRANGE range_s 0 {wc_range*vdd}
* drivers, macro, OUT load
XDRV pd_s hold_s force_s range_s pd_a hold_a force_a range_a vdda vssa wc_drivers
XDUT out pd_a hold_a force_a range_a vdda vssa wc_analog
XLOAD out vssa vssa vdda vdda outb sky130_fd_sc_hd__inv_1
* VDDA, read in .control
VREF vref 0 {vdd}
* KLU solver
.option klu
.control
save out xdut.vout vref
let out_pk = 0
let vout_pk = 0
let vout_end = 0
* worst over ranges and orders
foreach rg 0 1
  foreach th 2.1e-6 0.1e-6
    alterparam wc_range = $rg
    alterparam wc_thold = $th
    reset
    tran 20n 8u
    meas tran o_max max v(out) from=0.2u to=8u
    meas tran v_max max v(xdut.vout) from=$th to=8u
    meas tran v_e find v(xdut.vout) at=8u
    let o_pct = 100 * o_max / v(vref)[0]
    echo "case range=$rg hold_release=$th: out_peak_pct=$&o_pct vout_peak=$&v_max vout_end=$&v_e"
    if o_pct gt out_pk
      let out_pk = o_pct
    end
    if v_max gt vout_pk
      let vout_pk = v_max
    end
    if v_e gt vout_end
      let vout_end = v_e
    end
  end
end
let vout_peak_mv = vout_pk * 1000
let vout_end_mv = vout_end * 1000
echo "out_peak_pct = $&out_pk"
echo "vout_peak_mv = $&vout_peak_mv"
echo "vout_end_mv = $&vout_end_mv"
.endc
.end
