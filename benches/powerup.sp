Demi-stretch bias start-up under three supply ramps
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/circuits/ds_arm_delay.spice

.subckt powerup_copy comp ramp=10n

* supplies ramping from zero
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* reference current from a PMOS mirror, as in references.inc
iref_set iref_gate 0 1u
xiref_diode iref_gate iref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiref_mirror iref iref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ciref iref 0 2p

* reference voltage through 200 Ohm
* VREF comes up with VDDA, as the output of a buffer on that supply would.
vref_source vref_source 0 pwl(0 0 {ramp} 0.6)
rref vref_source vref 200
cref vref 0 10p

* reset closed, both currents in their dump nodes
rreset vddd reset_cap 50
rcharge charge 0 50
rdischarge discharge 0 50

* core, comparator and drivers as in demi_stretch
xcore vdda 0 iref vref cap src_cap_b src_dump_b snk_cap snk_dump rst rst_b vcmp_p vcmp_n ds_core
xcomparator vdda 0 cap vref vcmp_p vcmp_n cmp_out ds_comparator
xdrive vddd 0 charge discharge reset_cap cmp_out src_cap_b src_dump_b snk_cap snk_dump rst rst_b comp ds_drive
cw_src_cap_b src_cap_b 0 8f
cw_src_dump_b src_dump_b 0 8f
cw_snk_cap snk_cap 0 8f
cw_snk_dump snk_dump 0 8f
cw_rst rst 0 8f
cw_rst_b rst_b 0 8f
cw_cmp_out cmp_out 0 5f
cw_cap cap 0 3f

* arming delay stage of the window, its flag low
xarm_delay vddd 0 iref 0 arm_flag_late ds_arm_delay

* synchroniser flop as the load of comp
xload comp vddd 0 0 vddd vddd comp_q sky130_fd_sc_hd__dfxtp_1
.ends powerup_copy

* three copies, one for each ramp
xfast fast_comp powerup_copy ramp=10n
xmedium medium_comp powerup_copy ramp=1u
xslow slow_comp powerup_copy ramp=100u

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(xfast.iref) v(xfast.xcore.vbnc) v(xfast.xcore.vbp) v(xfast.xcore.vbpc) v(xfast.vcmp_p) v(xfast.vcmp_n) v(xfast.xarm_delay.nbias)
save v(xmedium.iref) v(xmedium.xcore.vbnc) v(xmedium.xcore.vbp) v(xmedium.xcore.vbpc) v(xmedium.vcmp_p) v(xmedium.vcmp_n) v(xmedium.xarm_delay.nbias)
save v(xslow.iref) v(xslow.xcore.vbnc) v(xslow.xcore.vbp) v(xslow.xcore.vbpc) v(xslow.vcmp_p) v(xslow.vcmp_n) v(xslow.xarm_delay.nbias)
save v(fast_comp) v(medium_comp) v(slow_comp)
* Let the step grow to 100 ns once the ramps are over, because the slow ramp alone spans 100 us.
tran 10n 140u 0 100n
wrdata bias.dat v(xfast.iref) v(xfast.xcore.vbnc) v(xfast.xcore.vbp) v(xfast.xcore.vbpc) v(xfast.vcmp_p) v(xfast.vcmp_n) v(xfast.xarm_delay.nbias)
+ v(xmedium.iref) v(xmedium.xcore.vbnc) v(xmedium.xcore.vbp) v(xmedium.xcore.vbpc) v(xmedium.vcmp_p) v(xmedium.vcmp_n) v(xmedium.xarm_delay.nbias)
+ v(xslow.iref) v(xslow.xcore.vbnc) v(xslow.xcore.vbp) v(xslow.xcore.vbpc) v(xslow.vcmp_p) v(xslow.vcmp_n) v(xslow.xarm_delay.nbias)
+ v(fast_comp) v(medium_comp) v(slow_comp)
.endc
.end
