Demi-stretch stretch factor and linearity through the photon and clock ports
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/demi_stretch.spice
.include $ROOT/benches/references.inc

.param tedge=100p
.param tarm=1.2n

* clock, reset, arm and photon through 50 Ohm, with 100 ps edges
* The runs below give the clock only the edges that bear on the photon: the 6.05 ns edge that
* stops it, and the edge 4 ns earlier when the photon comes ahead of that one. The clock then
* stays high, because a later edge can no longer move the stop.
vclock clock_source 0 pwl(0 0 6n 0 6.1n {vddd})
rclock clock_source clk 50
* The reset stays closed through the search below and is released at 0.8 ns for the conversions.
vreset reset_source 0 pwl(0 {vddd} 1n {vddd})
rreset reset_source reset_in 50
varm arm_source 0 pwl(0 0 {tarm} 0 {tarm+tedge} {vddd})
rarm arm_source arm_in 50
* The photon's times are set by the runs below.
vphoton photon_source 0 pwl(0 0 5.5n 0 5.6n {vddd} 6.5n {vddd} 6.6n 0)
rphoton photon_source photon 50

* converter
xdut vdda 0 vddd 0 iref vref photon clk arm reset_cap stopped comp demi_stretch

* the logic's outputs and inputs as kit buffers
xarm_buffer arm_in 0 0 vddd vddd arm sky130_fd_sc_hd__buf_2
xreset_buffer reset_in 0 0 vddd vddd reset_cap sky130_fd_sc_hd__buf_2
xstopped_load stopped 0 0 vddd vddd stopped_load sky130_fd_sc_hd__buf_1
xcomp_load comp 0 0 vddd vddd comp_load sky130_fd_sc_hd__buf_1
cw_stopped stopped 0 5f
cw_comp comp 0 5f

.control
set num_threads=1
* Tighten the charge tolerance, which otherwise sets the error on CAP and scatters the
* stretched time of neighbouring intervals.
option klu reltol=3e-4 chgtol=1e-15
save v(vddd)
op
let half = v(vddd) / 2
let supply = v(vddd)
set half_supply = "$&half"
set supply_level = "$&supply"

* find the arming delay: the shortest photon lead on the 6.05 ns clock edge that still stops there
* Six halvings of 0.18 to 0.50 ns leave 5 ps, and the range holds the mismatch samples.
* Each trial stops at 7.5 ns, after the slowest stop. The reset stays closed, because CAP has
* no bearing on the decision. Every run ends off the nanosecond grid, where ngspice can stall
* on a last step of 1e-23 s.
setplot const
let search_low = 0.18e-9
let search_high = 0.50e-9
let caught = search_high
let missed = search_low
let trial = 0
delete all
save v(stopped)
stop when time > 7.5n
while trial < 6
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
echo "search_low $&search_low" > stretch.dat
echo "search_high $&search_high" >> stretch.dat
echo "arming_missed $&missed" >> stretch.dat
echo "arming_caught $&caught" >> stretch.dat

* space the intervals at most 0.2 ns apart from just above the arming delay to the top
* The top keeps 20 ps inside the range, whose end is 4 ns plus the arming delay.
setplot const
let first = caught + 10e-12
let top = missed + 3.98e-9
if top > 4.3e-9
  let top = 4.3e-9
end
let count = ceil((top - first) / 0.2e-9 - 1e-6) + 1
let pitch = (top - first) / (count - 1)
echo "intervals $&count" >> stretch.dat

* release the reset at 0.8 ns
alter @vreset[pwl] = [ 0 $supply_level 0.8e-9 $supply_level 0.9e-9 0 ]

* end each conversion once the comparator falls after the stop
delete all
save v(clk) v(photon) v(xdut.discharge) v(xdut.src_cap_b) v(comp)
stop when v(xdut.discharge) > $half_supply when v(comp) < $half_supply

* convert each interval, the photon ahead of the 6.05 ns edge
* Every run goes to a plot of its own, so the loop's vectors are kept in const. Steps of up to
* 1 ns on the linear discharge move the stretched times by less than 8 ps from 100 ps steps.
setplot const
let index = 0
while index < count
  setplot const
  destroy all
  let lead = first + index * pitch
  let photon_rise = 6.0e-9 - lead
  let photon_high = photon_rise + 0.1e-9
  let photon_fall = photon_rise + 1e-9
  let photon_low = photon_rise + 1.1e-9
  alter @vphoton[pwl] = [ 0 0 $&photon_rise 0 $&photon_high $supply_level $&photon_fall $supply_level $&photon_low 0 ]
  if lead > 4e-9
    alter @vclock[pwl] = [ 0 0 2e-9 0 2.1e-9 $supply_level 4e-9 $supply_level 4.1e-9 0 6e-9 0 6.1e-9 $supply_level ]
  else
    alter @vclock[pwl] = [ 0 0 6e-9 0 6.1e-9 $supply_level ]
  end
  tran 100p 150.013n 0 1n
  meas tran photon_edge when v(photon)=$half_supply rise=1

  * mark a photon that never stopped, a gate that never opened or a comparator that never fell
  set stop_text = "none none"
  if vecmax(v(xdut.discharge)) > $half_supply
    meas tran window_stop when v(xdut.discharge)=$half_supply rise=1
    meas tran stop_edge when v(clk)=$half_supply rise=last to=$&window_stop
    set stop_text = "$&stop_edge $&window_stop"
  end
  set gate_text = "none none"
  if vecmin(v(xdut.src_cap_b)) < $half_supply
    meas tran gate_on when v(xdut.src_cap_b)=$half_supply fall=1
    meas tran gate_off when v(xdut.src_cap_b)=$half_supply rise=1
    set gate_text = "$&gate_on $&gate_off"
  end
  set fall_text = "none"
  if v(comp)[length(v(comp)) - 1] < $half_supply
    meas tran fall when v(comp)=$half_supply fall=last
    set fall_text = "$&fall"
  end
  echo "conversion $&lead $&photon_edge $stop_text $gate_text $fall_text" >> stretch.dat
  let index = index + 1
end
.endc
.end
