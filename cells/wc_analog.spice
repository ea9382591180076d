* wc_analog: analog macro of weighcorner
.include wc_core.spice
.include wc_forcer.spice
.include wc_schmitt.spice
.subckt wc_analog OUT PD HOLD FORCE RANGE VDDA VSSA
* core, forcer, Schmitt buffer
XCORE VOUT V1 V2 RANGE PD HOLD FORCE VDDA VSSA wc_core
XFORCER VOUT FORCE HOLD VDDA VSSA wc_forcer
XSCHMITT VOUT OUT PD VDDA VSSA wc_schmitt
* estimated wire loads
CWVOUT VOUT VSSA 20f $ VOUT between the three blocks
CWOUT OUT VSSA 5f
.ends wc_analog
