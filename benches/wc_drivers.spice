* wc_drivers: the sequencer's output drivers on the macro's pins
* Read by the plain decks and by the command benches alike.
.subckt wc_drivers pd_s hold_s force_s range_s pd_a hold_a force_a range_a vdrv vssa
* source impedances
RPD pd_s pd_r 1k
RHOLD hold_s hold_r 1k
RFORCE force_s force_r 1k
RRANGE range_s range_r 1k
* kit buf_2, for real edges
XBPD pd_r vssa vssa vdrv vdrv pd_a sky130_fd_sc_hd__buf_2
XBHOLD hold_r vssa vssa vdrv vdrv hold_a sky130_fd_sc_hd__buf_2
XBFORCE force_r vssa vssa vdrv vdrv force_a sky130_fd_sc_hd__buf_2
XBRANGE range_r vssa vssa vdrv vdrv range_a sky130_fd_sc_hd__buf_2
.ends wc_drivers
