Demi-stretch analog power at 10 MS/s
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/demi_stretch.spice
.include $ROOT/benches/power_photons.inc
.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save i(vdda) i(vref_source) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(overflow)
run
wrdata supply.dat i(vdda) i(vref_source)
wrdata codes.dat v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(overflow)
.endc
.end
