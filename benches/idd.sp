* idd: VDDA current of the macro over a two-range measurement, then power-down
* active_ua is the larger of the mean over the measurement (force pulses included) and the settled current
* at the end of each range's wait; pd_na is the mean over the last 2 us of power-down. Only VDDA is
* measured: the drivers and OUT's load run from VDRV.
.include cells/wc_analog.spice
.include benches/wc_drivers.spice
* the two supplies
VDDA vdda 0 {vdd}
VDRV vdrv 0 {vdd}
VSSA vssa 0 0
* sequencer's timing, 50 MHz
* PD falls at 0.1 us, HOLD 2 us later; range TF, then ST: each a force of 0.5 us one cycle after its
* start, then 8.5 us of wait and samples; PD and HOLD high again at 20.14 us.
VPD pd_s 0 PWL(0 {vdd} 0.1u {vdd} 0.101u 0 20.14u 0 20.141u {vdd})
VHOLD hold_s 0 PWL(0 {vdd} 2.1u {vdd} 2.101u 0 20.14u 0 20.141u {vdd})
VFORCE force_s 0 PWL(0 0 2.12u 0 2.121u {vdd} 2.62u {vdd} 2.621u 0 11.14u 0 11.141u {vdd} 11.64u {vdd} 11.641u 0)
VRANGE range_s 0 PWL(0 0 11.12u 0 11.121u {vdd} 20.14u {vdd} 20.141u 0)
* drivers, macro, OUT load
XDRV pd_s hold_s force_s range_s pd_a hold_a force_a range_a vdrv vssa wc_drivers
XDUT out pd_a hold_a force_a range_a vdda vssa wc_analog
XLOAD out vssa vssa vdrv vdrv outb sky130_fd_sc_hd__inv_1
.control
save i(VDDA)
tran 20n 40u
* measurement mean, settled ends, power-down
meas tran i_mean avg i(VDDA) from=0.1u to=20.14u
meas tran i_tf avg i(VDDA) from=11.0u to=11.1u
meas tran i_st avg i(VDDA) from=20.0u to=20.1u
meas tran i_pd avg i(VDDA) from=38u to=40u
let a_mean = -i_mean * 1e6
let a_tf = -i_tf * 1e6
let a_st = -i_st * 1e6
* the largest of the three
let active_ua = a_mean
if a_tf gt active_ua
  let active_ua = a_tf
end
if a_st gt active_ua
  let active_ua = a_st
end
let pd_na = -i_pd * 1e9
echo "mean_ua = $&a_mean"
echo "settled_tf_ua = $&a_tf"
echo "settled_st_ua = $&a_st"
echo "active_ua = $&active_ua"
echo "pd_na = $&pd_na"
.endc
.end
