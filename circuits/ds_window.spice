* Photon timing window
.subckt ds_window VDDD VSSD PHOTON CLK ARM CHARGE DISCHARGE STOPPED

* tie inputs high
Xtie VSSD VSSD VDDD VDDD high_tie low_tie sky130_fd_sc_hd__conb_1

* buffer the photon
Xphoton_buffer PHOTON VSSD VSSD VDDD VDDD photon_clock sky130_fd_sc_hd__buf_2 $ fast edge shortens the arming delay

* catch the photon and set the arming flag
* Both flops take the same photon edge, so a photon that lands on the rising ARM edge sets both or neither.
Xseen photon_clock high_tie ARM VSSD VSSD VDDD VDDD seen sky130_fd_sc_hd__dfrtp_1
Xflag photon_clock high_tie ARM VSSD VSSD VDDD VDDD flag sky130_fd_sc_hd__dfrtp_1

* delay the start
* These stages repeat the clock chain and the A_N inverter of and3b to keep the start and stop delays equal over corners.
Xseen_delay0 seen VSSD VSSD VDDD VDDD seen_mid sky130_fd_sc_hd__clkbuf_1
Xseen_delay1 seen_mid VSSD VSSD VDDD VDDD seen_later sky130_fd_sc_hd__clkbuf_2
Xseen_delay2 seen_later VSSD VSSD VDDD VDDD seen_late sky130_fd_sc_hd__buf_1

* buffer the clock
* The clock chain delays the stop flop to bring the arming delay down to its target, because the flag path alone is longer.
Xclock_buffer0 CLK VSSD VSSD VDDD VDDD clock_early sky130_fd_sc_hd__clkbuf_1
Xclock_buffer1 clock_early VSSD VSSD VDDD VDDD clock_mid sky130_fd_sc_hd__clkbuf_1
Xclock_buffer2 clock_mid VSSD VSSD VDDD VDDD clock_fast sky130_fd_sc_hd__clkbuf_2 $ latch and flop clocks

* decide and stop
Xdecide flag clock_fast VSSD VSSD VDDD VDDD decision sky130_fd_sc_hd__dlxtn_1
Xstop clock_fast decision ARM VSSD VSSD VDDD VDDD stop sky130_fd_sc_hd__dfrtp_1

* drive the outputs
* Gate CHARGE with ARM as well, because seen_late lags the reset and would leave a pulse on CHARGE when ARM falls.
Xcharge stop seen_late ARM VSSD VSSD VDDD VDDD CHARGE sky130_fd_sc_hd__and3b_2  $ drives two tap chains
Xdischarge stop ARM VSSD VSSD VDDD VDDD DISCHARGE sky130_fd_sc_hd__and2_2
Xstopped stop VSSD VSSD VDDD VDDD STOPPED sky130_fd_sc_hd__buf_2          $ wire to the logic

* add wire load
cw_charge CHARGE VSSD 3f
cw_discharge DISCHARGE VSSD 3f
cw_seen seen VSSD 1f
cw_stop stop VSSD 2f
cw_photon photon_clock VSSD 2f
cw_clock clock_fast VSSD 3f
.ends
