* Fixture of the model's DC sweeps

* steering commands from the deck's sink_on
vcharge charge 0 {vddd * (1 - sink_on)}
vdischarge discharge 0 {vddd * sink_on}
vreset reset_cap 0 0

* CAP held by a source whose current is sensed
vcap cap 0 0.6

* comparator input apart from CAP
vinput input 0 0.6

xcore vdda 0 iref vref cap src_cap_b src_dump_b snk_cap snk_dump rst rst_b vcmp_p vcmp_n ds_core
xcomparator vdda 0 input vref vcmp_p vcmp_n cmp_out ds_comparator
xdrive vddd 0 charge discharge reset_cap cmp_out src_cap_b src_dump_b snk_cap snk_dump rst rst_b comp ds_drive
xload comp vddd 0 0 vddd vddd comp_q sky130_fd_sc_hd__dfxtp_1
