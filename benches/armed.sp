Demi-stretch armed level against the comparator trip
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/benches/references.inc

.param tedge=100p
.param treset=1n

* reset released from a bench edge through 50 Ohm, 1 ns after the operating point, which
* nothing moves before it
vreset reset_source 0 pwl(0 {vddd} {treset} {vddd} {treset+tedge} 0)
rreset reset_source reset_cap 50

* core, comparator and drivers as in demi_stretch, both currents in their dump nodes
xcore vdda 0 iref vref cap src_cap_b src_dump_b snk_cap snk_dump rst rst_b vcmp_p vcmp_n ds_core
xcomparator vdda 0 cap vref vcmp_p vcmp_n cmp_out ds_comparator
xdrive vddd 0 0 0 reset_cap cmp_out src_cap_b src_dump_b snk_cap snk_dump rst rst_b comp ds_drive
cw_src_cap_b src_cap_b 0 8f
cw_src_dump_b src_dump_b 0 8f
cw_snk_cap snk_cap 0 8f
cw_snk_dump snk_dump 0 8f
cw_rst rst 0 8f
cw_rst_b rst_b 0 8f
cw_cmp_out cmp_out 0 5f
cw_cap cap 0 3f
xload comp vddd 0 0 vddd vddd comp_q sky130_fd_sc_hd__dfxtp_1

* probe for the static trip, open during the transient
vprobe probe 0 0.6
rprobe probe cap 1e15

.control
set num_threads=1
save v(cap) v(comp) v(vref) v(vddd)
tran 10p 25n
let half = v(vddd)[0] / 2
meas tran reset_level find v(cap) at=0.9n
meas tran rest_level find v(cap) at=24n
meas tran vref_level find v(vref) at=24n
meas tran comp_armed find v(comp) at=24n
echo "reset_level $&reset_level" > armed.dat
echo "rest_level $&rest_level" >> armed.dat
echo "vref_level $&vref_level" >> armed.dat
echo "comp_armed $&comp_armed" >> armed.dat

* find the static trip by bisection with the reset switch open
* Sixteen halvings of 150 mV leave 2.3 uV, inside the 10 uV that the post-processing asks for.
set half_supply = "$&half"
setplot const
alter vreset dc = 0
alter rprobe = 1
let low = 0.50
let high = 0.65
let step = 0
while step < 16
  let middle = (low + high) / 2
  alter vprobe dc = $&middle
  op
  if v(comp) > $half_supply
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
echo "trip_level $&middle" >> armed.dat
echo "comp_low $&low" >> armed.dat
echo "comp_high $&high" >> armed.dat
.endc
.end
