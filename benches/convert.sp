Demi-stretch conversion of 16 intervals
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/demi_stretch.spice
.include $ROOT/benches/convert_photons.inc
.include $ROOT/benches/converter_fixture.inc

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(xdut.src_cap_b) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(overflow)
* nodes of the conversion plot in doc/
save v(photon) v(clk) v(xdut.cap) v(comp) v(stopped) v(arm)
run
wrdata gates.dat v(xdut.src_cap_b)
wrdata codes.dat v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(overflow)
wrdata conversion.dat v(photon) v(clk) v(xdut.cap) v(comp) v(stopped) v(arm)
.endc
.end
