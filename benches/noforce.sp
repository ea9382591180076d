* noforce: power-up without a force pulse (design review R9), both ranges, in two orders: as the
* sequencer orders it (PD falls at 0.1 us, HOLD falls 2 us later) and with HOLD released together with PD
* (1 ns edges). VOUT must stay near 0 and OUT must never rise: prints out_peak_pct (peak OUT over VDDA,
* %, worst case), vout_peak_mv (peak VOUT after HOLD falls, worst case) and vout_end_mv (VOUT at the end).
.include cells/wc_analog.spice
.include benches/wc_drivers.spice
.param wc_range=0 wc_thold=2.1u
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VPD pd_s 0 PWL(0 {vdd} 0.1u {vdd} 0.101u 0)
VHOLD hold_s 0 PWL(0 {vdd} {wc_thold} {vdd} {wc_thold+1n} 0)
VFORCE force_s 0 0
VRANGE range_s 0 {wc_range*vdd}
XDRV pd_s hold_s force_s range_s pd_a hold_a force_a range_a vdda vssa wc_drivers
XDUT out pd_a hold_a force_a range_a vdda vssa wc_analog
XLOAD out vssa vssa vdda vdda outb sky130_fd_sc_hd__inv_1
VREF vref 0 {vdd}
* KLU: a third less CPU, the same figures (tt, -40 to 125 C)
.option klu
.control
save out xdut.vout vref
let out_pk = 0
let vout_pk = 0
let vout_end = 0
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
