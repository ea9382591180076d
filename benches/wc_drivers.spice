* wc_drivers: the sequencer's output drivers in front of the macro's PD, HOLD, FORCE and RANGE pins
* Each input (a bench's PWL source, node *_s) passes a 1 kOhm source impedance and a kit buf_2 (real
* edges) supplied from VDRV; outputs *_a go to the macro. Shared by the plain decks and the command benches.
.subckt wc_drivers pd_s hold_s force_s range_s pd_a hold_a force_a range_a vdrv vssa
RPD pd_s pd_r 1k
RHOLD hold_s hold_r 1k
RFORCE force_s force_r 1k
RRANGE range_s range_r 1k
XBPD pd_r vssa vssa vdrv vdrv pd_a sky130_fd_sc_hd__buf_2
XBHOLD hold_r vssa vssa vdrv vdrv hold_a sky130_fd_sc_hd__buf_2
XBFORCE force_r vssa vssa vdrv vdrv force_a sky130_fd_sc_hd__buf_2
XBRANGE range_r vssa vssa vdrv vdrv range_a sky130_fd_sc_hd__buf_2
.ends wc_drivers
