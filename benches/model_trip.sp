Demi-stretch comparator trip from a DC sweep
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/benches/references.inc
.include $ROOT/benches/model_dc_fixture.inc

* sink on, as while the comparator watches CAP fall
.param sink_on=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
shell rm -f model_trip.dat

* sweep the comparator input down through its trip, as CAP falls
dc vinput 0.600 0.575 -0.25m
wrdata model_trip.dat v(comp) v(vref)
.endc
.end
