* Photon timing window
.subckt ds_window VDDD VSSD PHOTON CLK ARM CHARGE DISCHARGE STOPPED

* tie cell
Xtie VSSD VSSD VDDD VDDD high_tie low_tie sky130_fd_sc_hd__conb_1

* photon buffers
* The photon chain copies the clock chain cell for cell, so the start and stop delays track over corners.
Xphoton_buffer0 PHOTON VSSD VSSD VDDD VDDD photon_early sky130_fd_sc_hd__clkbuf_1
Xphoton_buffer1 photon_early VSSD VSSD VDDD VDDD photon_mid sky130_fd_sc_hd__clkbuf_1
Xphoton_buffer2 photon_mid VSSD VSSD VDDD VDDD photon_clock sky130_fd_sc_hd__clkbuf_2

* charge latch
Xseen photon_clock high_tie ARM VSSD VSSD VDDD VDDD seen sky130_fd_sc_hd__dfrtp_1
Xseen_delay seen VSSD VSSD VDDD VDDD seen_late sky130_fd_sc_hd__buf_1 $ matches the A_N inverter of and2b

* sticky arming flag
* The flag is edge triggered, so a photon that is already high when ARM rises is ignored.
Xflag photon_early high_tie ARM VSSD VSSD VDDD VDDD flag sky130_fd_sc_hd__dfrtp_1

* clock buffers
* Two slow stages ahead of the stop flop set the arming delay, because the flag path alone is longer than the target.
Xclock_buffer0 CLK VSSD VSSD VDDD VDDD clock_early sky130_fd_sc_hd__clkbuf_1
Xclock_buffer1 clock_early VSSD VSSD VDDD VDDD clock_mid sky130_fd_sc_hd__clkbuf_1
Xclock_buffer2 clock_mid VSSD VSSD VDDD VDDD clock_fast sky130_fd_sc_hd__clkbuf_2 $ latch and flop clocks

* decision latch and stop flop
Xdecide flag clock_fast VSSD VSSD VDDD VDDD decision sky130_fd_sc_hd__dlxtn_1
Xstop clock_fast decision ARM VSSD VSSD VDDD VDDD stop sky130_fd_sc_hd__dfrtp_1

* outputs
Xcharge stop seen_late VSSD VSSD VDDD VDDD CHARGE sky130_fd_sc_hd__and2b_2  $ drives two tap chains
Xdischarge stop ARM VSSD VSSD VDDD VDDD DISCHARGE sky130_fd_sc_hd__and2_2
Xstopped stop VSSD VSSD VDDD VDDD STOPPED sky130_fd_sc_hd__buf_2          $ wire to the logic

* wire load
cw_charge CHARGE VSSD 3f
cw_discharge DISCHARGE VSSD 3f
cw_seen seen VSSD 1f
cw_stop stop VSSD 2f
cw_photon photon_clock VSSD 2f
cw_clock clock_fast VSSD 3f
.ends
