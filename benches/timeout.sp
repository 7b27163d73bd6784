Demi-stretch margin to the timeout at the top of the range
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/circuits/ds_arm_delay.spice
.include $ROOT/circuits/ds_window.spice
.include $ROOT/benches/references.inc

* the control section sets the photon and the charge window of the top of the range
.param tint=4.6n
.param tphoton=3n
.param tedge=100p
.param treset=3n
.param tstart=5n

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
xload comp vddd 0 0 vddd vddd comp_q sky130_fd_sc_hd__dfxtp_1

* clock to stop delay of the window
* A second window with its own driver load times the path from the stop clock edge to DISCHARGE,
* which the converter adds ahead of the bench command above.
* The clock stops low after its third edge, because only the window's runs use it, and its
* edges would otherwise set the time step of the long conversion.
vclock clock_source 0 pulse(0 {vddd} 2n 100p 100p 1.9n 4n 3)
rclock clock_source clk 50
varm arm_source 0 pwl(0 0 0.5n 0 0.6n {vddd})
rarm arm_source arm 50
vphoton photon_source 0 pwl(0 0 {tphoton} 0 {tphoton+0.1n} {vddd} {tphoton+1n} {vddd} {tphoton+1.1n} 0)
rphoton photon_source photon 50
xwindow vddd 0 iref photon clk arm window_charge window_discharge stopped ds_window
xwindow_load vddd 0 window_charge window_discharge 0 0 load_src_cap_b load_src_dump_b load_snk_cap
+ load_snk_dump load_rst load_rst_b load_comp ds_drive
xstopped_load stopped 0 0 vddd vddd stopped_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option klu
save v(cap) v(comp) v(clk) v(window_discharge) v(discharge) v(vddd) v(stopped)
op
let half = v(vddd) / 2
let supply = v(vddd)
set half_supply = "$&half"
set supply = "$&supply"

* find the arming delay: the shortest photon lead on the 2.05 ns clock edge that still stops there
* Seven halvings of 0.15 to 0.67 ns leave 4.1 ps, and the range holds the mismatch samples,
* which reach 0.45 ns at ss_cold. The clock has been low since the operating point, as it is
* for the 2 ns ahead of any edge, and ARM rises 0.7 ns ahead of the earliest photon. The stop
* settles by 3.0 ns at the slowest corner, so each trial ends at 3.5 ns, which the 20 ps step
* makes half as long as a trial on the next edge. The photon source is altered in place rather
* than through alterparam and reset, which would read the netlist again for every trial.
setplot const
let search_low = 0.15e-9
let search_high = 0.67e-9
let caught = search_high
let missed = search_low
let step = 0
while step < 7
  let lead = (caught + missed) / 2
  let photon_start = 2.0e-9 - lead
  let photon_top = photon_start + 0.1e-9
  let photon_end = photon_start + 1e-9
  let photon_low = photon_start + 1.1e-9
  alter @vphoton[pwl] = [ 0 0 $&photon_start 0 $&photon_top $supply $&photon_end $supply $&photon_low 0 ]
  tran 20p 3.513n
  if v(stopped)[length(v(stopped)) - 1] > $half_supply
    let caught = lead
  else
    let missed = lead
  end
  let step = step + 1
end
echo "search_low $&search_low" > timeout.dat
echo "search_high $&search_high" >> timeout.dat
echo "arming_missed $&missed" >> timeout.dat
echo "arming_delay $&caught" >> timeout.dat

* time the window from the clock edge to DISCHARGE with a photon that has long settled
* A photon on the boundary found above would leave the decision latch resolving and the stop late.
let photon_start = 6.0e-9 - caught - 2e-9
let photon_top = photon_start + 0.1e-9
let photon_end = photon_start + 1e-9
let photon_low = photon_start + 1.1e-9
alter @vphoton[pwl] = [ 0 0 $&photon_start 0 $&photon_top $supply $&photon_end $supply $&photon_low 0 ]
tran 20p 7.513n
meas tran clock_edge when v(clk)=$half_supply rise=2
meas tran window_stop when v(window_discharge)=$half_supply rise=1
echo "clock_edge $&clock_edge" >> timeout.dat
echo "window_stop $&window_stop" >> timeout.dat

* convert the top of the range, 4 ns plus that delay, from bench edges
* The default reltol moves the comparator's fall by about 0.1 ns from a run at 1e-4, in a third
* of the time, which the margin of several nanoseconds allows.
let start_low = 4.95e-9
let start_high = 5.05e-9
let stop_low = 5e-9 + 4e-9 + caught - 0.05e-9
let stop_high = stop_low + 0.1e-9
alter @vcharge[pwl] = [ 0 0 $&start_low 0 $&start_high $supply $&stop_low $supply $&stop_high 0 ]
alter @vdischarge[pwl] = [ 0 0 $&stop_low 0 $&stop_high $supply ]
stop when v(comp) < $half_supply
tran 100p 90.013n
meas tran stop_command when v(discharge)=$half_supply rise=1
meas tran trip when v(comp)=$half_supply fall=1
meas tran cap_peak max v(cap)
echo "stop_command $&stop_command" >> timeout.dat
echo "trip $&trip" >> timeout.dat
echo "cap_peak $&cap_peak" >> timeout.dat
.endc
.end
