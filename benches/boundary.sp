Demi-stretch conversion across the arming boundary
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/circuits/ds_arm_delay.spice
.include $ROOT/circuits/ds_window.spice
.include $ROOT/benches/references.inc

.param tedge=100p
.param treset=1n
.param tarm=1.5n

* clock, reset, arm and photon from bench edges through 50 Ohm
* The clock stops low after the third edge, the last that can stop a photon here, so the
* long runs do not step through clock edges that nothing uses. It cuts a long run by 3.
vclock clock_source 0 pulse(0 {vddd} 2n {tedge} {tedge} 1.9n 4n 3)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 {vddd} {treset} {vddd} {treset+tedge} 0)
rreset reset_source reset_cap 50
varm arm_source 0 pwl(0 0 {tarm} 0 {tarm+tedge} {vddd})
rarm arm_source arm 50
* The photon's times are set by the runs below.
vphoton photon_source 0 pwl(0 0 5.5n 0 5.6n {vddd} 6.5n {vddd} 6.6n 0)
rphoton photon_source photon 50

* window, drivers, core and comparator as in demi_stretch
xwindow vddd 0 iref photon clk arm charge discharge stopped ds_window
xdrive vddd 0 charge discharge reset_cap cmp_out src_cap_b src_dump_b snk_cap snk_dump rst rst_b comp ds_drive
xcore vdda 0 iref vref cap src_cap_b src_dump_b snk_cap snk_dump rst rst_b vcmp_p vcmp_n ds_core
xcomparator vdda 0 cap vref vcmp_p vcmp_n cmp_out ds_comparator
cw_charge charge 0 4f
cw_discharge discharge 0 4f
cw_src_cap_b src_cap_b 0 8f
cw_src_dump_b src_dump_b 0 8f
cw_snk_cap snk_cap 0 8f
cw_snk_dump snk_dump 0 8f
cw_rst rst 0 8f
cw_rst_b rst_b 0 8f
cw_cmp_out cmp_out 0 5f
cw_cap cap 0 3f

* logic loads
xload comp vddd 0 0 vddd vddd comp_q sky130_fd_sc_hd__dfxtp_1
xstopped_load stopped 0 0 vddd vddd stopped_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
* Tighten the charge tolerance, which otherwise sets the error on CAP and scatters the
* stretched time of neighbouring photons by up to 40 ps.
option klu reltol=1e-4 chgtol=1e-15
save v(vddd)
op
let half = v(vddd) / 2
let supply = v(vddd)
set half_supply = "$&half"
set supply_level = "$&supply"

* find the boundary: the shortest photon lead on the 6.05 ns clock edge that still stops there
* Ten halvings of 0.1 to 0.9 ns leave 0.8 ps. Each trial stops at 8 ns, after the slowest stop
* edge, but is set up as a conversion, so that both see the same boundary. Every run ends off
* the nanosecond grid, where ngspice can stall on a last step of 1e-23 s.
setplot const
let search_low = 0.1e-9
let search_high = 0.9e-9
let caught = search_high
let missed = search_low
let trial = 0
delete all
save v(stopped)
stop when time > 8n
while trial < 10
  setplot const
  destroy all
  let lead = (caught + missed) / 2
  let photon_rise = 6.0e-9 - lead
  let photon_high = photon_rise + 0.1e-9
  let photon_fall = photon_rise + 1e-9
  let photon_low = photon_rise + 1.1e-9
  alter @vphoton[pwl] = [ 0 0 $&photon_rise 0 $&photon_high $supply_level $&photon_fall $supply_level $&photon_low 0 ]
  tran 100p 150.013n 0 1n
  if v(stopped)[length(v(stopped)) - 1] > $half_supply
    let caught = lead
  else
    let missed = lead
  end
  let trial = trial + 1
end
echo "search_low $&search_low" > boundary.dat
echo "search_high $&search_high" >> boundary.dat
echo "arming_missed $&missed" >> boundary.dat
echo "arming_caught $&caught" >> boundary.dat

* end each conversion once the comparator falls after the stop
delete all
save v(clk) v(photon) v(discharge) v(comp)
stop when v(discharge) > $half_supply when v(comp) < $half_supply

* convert photons in 10 ps steps, half a step off the boundary
* Every run goes to a plot of its own, so the loop's vectors are kept in const. Steps of up to
* 1 ns on the linear discharge keep the stretched times within 8 ps of 100 ps steps.
setplot const
let boundary = (caught + missed) / 2
let step = -10
while step < 10
  setplot const
  destroy all
  let lead = boundary - (step + 0.5) * 10e-12
  let photon_rise = 6.0e-9 - lead
  let photon_high = photon_rise + 0.1e-9
  let photon_fall = photon_rise + 1e-9
  let photon_low = photon_rise + 1.1e-9
  alter @vphoton[pwl] = [ 0 0 $&photon_rise 0 $&photon_high $supply_level $&photon_fall $supply_level $&photon_low 0 ]
  tran 100p 150.013n 0 1n
  meas tran photon_edge when v(photon)=$half_supply rise=1

  * mark a photon that never stopped, or a comparator that never fell, for the post-processing
  set stop_text = "none none"
  if vecmax(v(discharge)) > $half_supply
    meas tran window_stop when v(discharge)=$half_supply rise=1
    meas tran stop_edge when v(clk)=$half_supply rise=last to=$&window_stop
    set stop_text = "$&stop_edge $&window_stop"
  end
  set fall_text = "none"
  if v(comp)[length(v(comp)) - 1] < $half_supply
    meas tran fall when v(comp)=$half_supply fall=last
    set fall_text = "$&fall"
  end
  echo "step $&lead $&photon_edge $stop_text $fall_text" >> boundary.dat
  let step = step + 1
end
.endc
.end
