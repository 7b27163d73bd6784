Demi-stretch model parameters from DC sweeps
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/benches/references.inc

* steering commands, changed between the sweeps
.param sink_on=0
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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
shell rm -f model_source.dat model_sink.dat model_trip.dat

* sweep the source into CAP
dc vcap 0.5 1.0 20m
wrdata model_source.dat i(vcap)

* sweep the sink from CAP
alterparam sink_on=1
reset
dc vcap 0.5 1.0 20m
wrdata model_sink.dat i(vcap)

* sweep the comparator input down through its trip, as CAP falls
dc vinput 0.600 0.575 -0.25m
wrdata model_trip.dat v(comp) v(vref)
.endc
.end
