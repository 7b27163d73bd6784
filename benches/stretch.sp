Demi-stretch stretch factor and linearity
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice

.param tint=1n
.param tedge=100p
.param treset=3n
.param tstart=5n

.include $ROOT/benches/references.inc

* commands from bench edges through 50 Ohm
vreset reset_source 0 pwl(0 {vddd} {treset} {vddd} {treset+tedge} 0)
rreset reset_source reset_cap 50
vcharge charge_source 0 pwl(0 0 {tstart-tedge/2} 0 {tstart+tedge/2} {vddd}
+ {tstart+tint-tedge/2} {vddd} {tstart+tint+tedge/2} 0)
rcharge charge_source charge 50
vdischarge discharge_source 0 pwl(0 0 {tstart+tint-tedge/2} 0 {tstart+tint+tedge/2} {vddd})
rdischarge discharge_source discharge 50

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

* synchroniser flop as the load of comp
xload comp vddd 0 0 vddd vddd comp_q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option klu
save v(src_cap_b) v(comp) v(cap) v(vddd)
op
let supply = v(vddd)
set supply = "$&supply"
* Tighten reltol rather than the step. 100 ps steps at reltol 1e-4 land within 5 ps of 10 ps
* steps, in a third of the time of 20 ps steps.
option reltol=1e-4
* end each run when the comparator falls
stop when v(comp) < 0.9
setplot const
let count = 21
let index = 0
shell rm -f stretch.dat
while index < count
  * Alter the commands in place, because alterparam and reset would read the netlist again
  let interval = 0.3e-9 + index * 0.2e-9
  let start_low = 4.95e-9
  let start_high = 5.05e-9
  let stop_low = 5e-9 + interval - 0.05e-9
  let stop_high = stop_low + 0.1e-9
  alter @vcharge[pwl] = [ 0 0 $&start_low 0 $&start_high $supply $&stop_low $supply $&stop_high 0 ]
  alter @vdischarge[pwl] = [ 0 0 $&stop_low 0 $&stop_high $supply ]
  * End off the nanosecond grid, where ngspice stalls on a 1e-23 s last step
  let tstop = 5e-9 + 15 * interval + 20.013e-9
  tran 100p $&tstop
  meas tran gate_on when v(src_cap_b)=0.9 fall=1
  meas tran gate_off when v(src_cap_b)=0.9 rise=1
  meas tran trip when v(comp)=0.9 fall=1
  let stretched = trip - (5e-9 + interval)
  let gate = gate_off - gate_on
  echo "$&interval $&gate $&stretched" >> stretch.dat
  setplot const
  let index = index + 1
end
.endc
.end
