Demi-stretch model parameters from DC sweeps
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/benches/references.inc
.include $ROOT/benches/model_dc_fixture.inc

* steering commands, changed between the sweeps
.param sink_on=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
shell rm -f model_source.dat model_sink.dat

* sweep the source into CAP
dc vcap 0.5 1.0 20m
wrdata model_source.dat i(vcap)

* sweep the sink from CAP
alterparam sink_on=1
reset
dc vcap 0.5 1.0 20m
wrdata model_sink.dat i(vcap)
.endc
.end
