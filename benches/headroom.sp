Demi-stretch source headroom at the top of CAP
.include $ROOT/circuits/ds_bias.spice
.include $ROOT/circuits/ds_source.spice
.include $ROOT/benches/references.inc

* CAP held above the highest level that a conversion reaches
.param cap_top=1.0
vcap cap 0 {cap_top}
vsrc_cap_b src_cap_b 0 0
vsrc_dump_b src_dump_b 0 {vdd}

* bias and source as in ds_core, source steered to CAP
xbias vdda 0 iref vbnc vbp vbpc vcmp_p vcmp_n ds_bias
xsrc vdda 0 vbp vbpc cap src_cap_b src_dump_b ds_source
cvcmp_p vcmp_p 0 10f
cvcmp_n vcmp_n 0 10f

.control
set num_threads=1
op
echo "mirror_source_mv = $&@m.xsrc.xmps.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xsrc.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat]" > headroom.dat
echo "cascode_source_mv = $&@m.xsrc.xmpsc.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xsrc.xmpsc.msky130_fd_pr__pfet_01v8_lvt[vdsat]" >> headroom.dat
echo "mirror_reference_mv = $&@m.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat]" >> headroom.dat
echo "cascode_reference_mv = $&@m.xbias.xmprc.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xbias.xmprc.msky130_fd_pr__pfet_01v8_lvt[vdsat]" >> headroom.dat
let source_current = -i(vcap)
echo "source_current = $&source_current" >> headroom.dat
.endc
.end
