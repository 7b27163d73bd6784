* Photon timing window
.subckt ds_window VDDD VSSD VBN PHOTON CLK ARM CHARGE DISCHARGE STOPPED

* tie inputs high
Xtie VSSD VSSD VDDD VDDD high_tie low_tie sky130_fd_sc_hd__conb_1

* pulse on the photon edge
* A photon that rose before ARM makes no pulse, so it is ignored.
Xpulse_delay0 PHOTON VSSD VSSD VDDD VDDD pulse_delay0 sky130_fd_sc_hd__inv_1
Xpulse_delay1 pulse_delay0 VSSD VSSD VDDD VDDD pulse_delay1 sky130_fd_sc_hd__inv_1
Xpulse_delay2 pulse_delay1 VSSD VSSD VDDD VDDD pulse_delay2 sky130_fd_sc_hd__inv_1
Xpulse_delay3 pulse_delay2 VSSD VSSD VDDD VDDD pulse_delay3 sky130_fd_sc_hd__inv_1
Xpulse_delay4 pulse_delay3 VSSD VSSD VDDD VDDD pulse_delay4 sky130_fd_sc_hd__inv_1
Xset PHOTON pulse_delay4 VSSD VSSD VDDD VDDD set_b sky130_fd_sc_hd__nand2_1

* hold the flag until ARM falls
* One flag starts the charge and feeds the decision, so a photon on the ARM edge does both or neither.
Xflag set_b flag_b VSSD VSSD VDDD VDDD flag sky130_fd_sc_hd__nand2_2
Xflag_hold flag ARM VSSD VSSD VDDD VDDD flag_b sky130_fd_sc_hd__nand2_1

* delay the flag by a current from the bias
* Two kit inverters square the stage's slow edge, which would hold the decision latch near its
* balance point for longer.
Xarm_delay VDDD VSSD VBN flag flag_slow ds_arm_delay
Xsquare0 flag_slow VSSD VSSD VDDD VDDD flag_late_b sky130_fd_sc_hd__inv_1
Xsquare1 flag_late_b VSSD VSSD VDDD VDDD flag_late sky130_fd_sc_hd__inv_2

* time the decision by the same gates as the flag
Xclock_set CLK high_tie VSSD VSSD VDDD VDDD clock_set_b sky130_fd_sc_hd__nand2_1
Xclock_flag clock_set_b high_tie VSSD VSSD VDDD VDDD clock_flag sky130_fd_sc_hd__nand2_1
Xclock_node clock_flag VSSD VSSD VDDD VDDD clock_node_b sky130_fd_sc_hd__inv_1
Xclock_late clock_node_b VSSD VSSD VDDD VDDD clock_latch sky130_fd_sc_hd__inv_1
Xclock_trim clock_node_b VSSD VSSD VDDD VDDD clock_spare sky130_fd_sc_hd__inv_2 $ load that sets the arming delay

* decide while the clock is low
* The flag only rises, so a set-reset latch that passes it while the clock is low is enough.
* Two nand delays resolve it, against about 0.5 ns for the kit latch at the slow corners.
Xclock_open clock_latch VSSD VSSD VDDD VDDD clock_open sky130_fd_sc_hd__inv_1
Xdecide_set flag_late clock_open VSSD VSSD VDDD VDDD decide_b sky130_fd_sc_hd__nand2_1
Xdecide decide_b decision_b VSSD VSSD VDDD VDDD decision sky130_fd_sc_hd__nand2_1
Xdecide_hold decision ARM VSSD VSSD VDDD VDDD decision_b sky130_fd_sc_hd__nand2_1

* give the decision time to resolve
Xallow0 clock_latch VSSD VSSD VDDD VDDD clock_allow0 sky130_fd_sc_hd__buf_1
Xallow1 clock_allow0 VSSD VSSD VDDD VDDD clock_allow1 sky130_fd_sc_hd__buf_1
Xallow2 clock_allow1 VSSD VSSD VDDD VDDD clock_stop sky130_fd_sc_hd__buf_1

* stop on the delayed clock edge and hold until ARM falls
* The clock edge passes only while the latch is closed, so only a decision still resolving
* when the delayed edge comes can move the stop.
Xstop decision clock_latch clock_stop stop ARM VSSD VSSD VDDD VDDD stop_b sky130_fd_sc_hd__a32oi_1
Xstop_level stop_b VSSD VSSD VDDD VDDD stop sky130_fd_sc_hd__inv_1

* delay the start by the same cells as the stop
Xstart_node flag VSSD VSSD VDDD VDDD start_node_b sky130_fd_sc_hd__inv_1
Xstart_late start_node_b VSSD VSSD VDDD VDDD start_latch sky130_fd_sc_hd__inv_1
Xstart_allow0 start_latch VSSD VSSD VDDD VDDD start_allow0 sky130_fd_sc_hd__buf_1
Xstart_allow1 start_allow0 VSSD VSSD VDDD VDDD start_allow1 sky130_fd_sc_hd__buf_1
Xstart_allow2 start_allow1 VSSD VSSD VDDD VDDD start_allow2 sky130_fd_sc_hd__buf_1
Xstart_trim start_allow2 VSSD VSSD VDDD VDDD start_stop sky130_fd_sc_hd__buf_1 $ evens the start with the stop
Xstart high_tie high_tie start_stop low_tie low_tie VSSD VSSD VDDD VDDD start_b sky130_fd_sc_hd__a32oi_1
Xstart_level start_b VSSD VSSD VDDD VDDD seen_late sky130_fd_sc_hd__inv_1
* load seen_late as stop is loaded, so the start and the stop reach their and3 alike
Xstart_spare_hold low_tie low_tie low_tie seen_late high_tie VSSD VSSD VDDD VDDD start_spare_hold sky130_fd_sc_hd__a32oi_1
Xstart_spare_flag seen_late ARM VSSD VSSD VDDD VDDD start_spare_flag sky130_fd_sc_hd__and2_2
Xstart_spare_late seen_late VSSD VSSD VDDD VDDD start_spare_late sky130_fd_sc_hd__buf_1

* drive the outputs
* CHARGE and DISCHARGE rise through like and3 gates behind like inverters. CHARGE falls a buffer
* and an inverter after the stop, so its rise always runs to the rail, and with ARM, because
* seen_late lags the reset. The drivers end the charge from DISCHARGE.
Xstop_late0 stop VSSD VSSD VDDD VDDD stop_late0 sky130_fd_sc_hd__buf_1
Xstop_late1 stop_late0 VSSD VSSD VDDD VDDD stop_late_b sky130_fd_sc_hd__inv_1
Xcharge stop_late_b seen_late ARM VSSD VSSD VDDD VDDD CHARGE sky130_fd_sc_hd__and3_2
Xdischarge high_tie stop ARM VSSD VSSD VDDD VDDD DISCHARGE sky130_fd_sc_hd__and3_2
Xstopped stop ARM VSSD VSSD VDDD VDDD STOPPED sky130_fd_sc_hd__and2_2        $ wire to the logic

* add wire load
cw_charge CHARGE VSSD 3f
cw_discharge DISCHARGE VSSD 3f
cw_flag flag VSSD 2f
cw_stop stop VSSD 2f
cw_seen seen_late VSSD 2f
cw_photon PHOTON VSSD 2f
cw_clock clock_latch VSSD 3f
.ends
