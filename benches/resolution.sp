Demi-stretch resolution of the decision latch and the comparator synchroniser
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/circuits/ds_arm_delay.spice
.include $ROOT/circuits/ds_window.spice
.include $ROOT/benches/references.inc

.param tedge=100p

* core as the window's bias, with the current dumped and CAP held at VREF
xcore vdda 0 iref vref cap vddd 0 0 vddd vddd 0 vcmp_p vcmp_n ds_core
cvcmp_p vcmp_p 0 10f
cvcmp_n vcmp_n 0 10f

* arming and flop reset, over by 60 ps
varm arm_source 0 pwl(0 0 10p 0 60p {vddd})
rarm arm_source arm 50

* comparator synchroniser, both flops, on a buffered clock with its edge at 0.45 ns
* The asynchronous reset of ds_control maps each flop onto sky130_fd_sc_hd__dfrtp_1.
* The flop resolves first and the window's photon comes 0.6 ns or more after the flop's clock,
* because a neighbour's edges move the time steps and would add femtoseconds of noise to each
* boundary. At ss_cold a flop within 0.1 ps of its boundary still resolves when the window
* decides, so there the window's nearest points carry some of that noise.
vflop_clock flop_clock_source 0 pulse(0 {vddd} 0.4n {tedge} {tedge} 1.9n 4n)
rflop_clock flop_clock_source flop_clock_in 50
xflop_clock flop_clock_in 0 0 vddd vddd flop_clock sky130_fd_sc_hd__buf_1
vdata data_source 0 pwl(0 0 0.3n 0 0.35n {vddd})
rdata data_source data_in 50
xdata data_in 0 0 vddd vddd data sky130_fd_sc_hd__buf_2
xsync0 flop_clock data arm 0 0 vddd vddd sync0 sky130_fd_sc_hd__dfrtp_1
xsync1 flop_clock sync0 arm 0 0 vddd vddd sync1 sky130_fd_sc_hd__dfrtp_1
cw_sync0 sync0 0 2f

* window with a driver as its load, clock edge at 1.6 ns
* The photon's corners count from 0.8 ns, so that alter keeps them on a 1 fs grid in six digits.
vclock clock_source 0 pulse(0 {vddd} 1.55n {tedge} {tedge} 1.9n 4n)
rclock clock_source clk 50
vphoton photon_source 0 pwl(0 0 0.4n 0 0.5n {vddd}) td=0.8n
rphoton photon_source photon 50
xwindow vddd 0 iref photon clk arm charge discharge stopped ds_window
xwindow_load vddd 0 charge discharge 0 0 load_src_cap_b load_src_dump_b load_snk_cap
+ load_snk_dump load_rst load_rst_b load_comp ds_drive
xstopped_load stopped 0 0 vddd vddd stopped_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(clk) v(discharge) v(xwindow.decision) v(flop_clock) v(sync0) v(vddd)
op
let half = v(vddd) / 2
set half_supply = "$&half"
let high = v(vddd)
set high_level = "$&high"

* run settings
* A 10 ps maximum step and a reltol of 1e-4 keep the settled delays within 1 ps of runs with a
* 1 ps step and a reltol of 1e-5, so a 1 ps change of delay is resolved. The operating point of
* each run goes straight to gmin stepping, which it needs anyway.
option reltol=1e-4 noopiter

* find both boundaries by halving the leads
* Leads count in fs. 18 halvings of 262.144 ps leave exactly 1 fs, against 10 fs at the nearest
* point. Each run holds both elements, and ends 1 ns after the window's clock edge, when the
* decision latch has settled, which ends the run before the stop reaches the drivers.
setplot const
let femto = 1e-15
let latch_low = 200000
let latch_high = latch_low + 262144
let flop_low = -70000
let flop_high = flop_low + 262144
let latch_caught = latch_high
let latch_missed = latch_low
let flop_caught = flop_high
let flop_missed = flop_low
let latch_lead = 0
let flop_lead = 0
let photon_start = 0
let photon_end = 0
let data_start = 0
let data_end = 0
let step = 0
while step < 18
  let latch_lead = (latch_caught + latch_missed) / 2
  let flop_lead = (flop_caught + flop_missed) / 2
  let photon_start = (750000 - latch_lead) * femto
  let photon_end = (850000 - latch_lead) * femto
  let data_start = (425000 - flop_lead) * femto
  let data_end = (475000 - flop_lead) * femto
  alter @vphoton[pwl] = [ 0 0 $&photon_start 0 $&photon_end $high_level ]
  alter @vdata[pwl] = [ 0 0 $&data_start 0 $&data_end $high_level ]
  tran 1p 2.6n 0 10p
  let latch_end = v(xwindow.decision)[length(v(xwindow.decision)) - 1]
  let flop_end = v(sync0)[length(v(sync0)) - 1]
  set latch_end_level = "$&latch_end"
  set flop_end_level = "$&flop_end"
  setplot const
  if $latch_end_level > $half_supply
    let latch_caught = latch_lead
  else
    let latch_missed = latch_lead
  end
  if $flop_end_level > $half_supply
    let flop_caught = flop_lead
  else
    let flop_missed = flop_lead
  end
  destroy all
  let step = step + 1
end
let latch_low_s = latch_low * femto
let latch_high_s = latch_high * femto
let latch_missed_s = latch_missed * femto
let latch_caught_s = latch_caught * femto
let flop_low_s = flop_low * femto
let flop_high_s = flop_high * femto
let flop_missed_s = flop_missed * femto
let flop_caught_s = flop_caught * femto
echo "latch_search $&latch_low_s $&latch_high_s $&latch_missed_s $&latch_caught_s" > resolution.dat
echo "flop_search $&flop_low_s $&flop_high_s $&flop_missed_s $&flop_caught_s" >> resolution.dat

* step away from each boundary on the side that resolves high
* The last offset is the far point that gives the settled delay.
compose offsets values 10 30 100 300 1000 3000 10000 30000 200000
let point = 0
let offset = 0
let latch_delay = 0
let flop_delay = 0
while point < length(offsets)
  let offset = offsets[point]
  let latch_lead = latch_caught + offset
  let flop_lead = flop_caught + offset
  let photon_start = (750000 - latch_lead) * femto
  let photon_end = (850000 - latch_lead) * femto
  let data_start = (425000 - flop_lead) * femto
  let data_end = (475000 - flop_lead) * femto
  alter @vphoton[pwl] = [ 0 0 $&photon_start 0 $&photon_end $high_level ]
  alter @vdata[pwl] = [ 0 0 $&data_start 0 $&data_end $high_level ]
  let latch_lead = latch_lead * femto
  let flop_lead = flop_lead * femto
  tran 1p 3.2n 0 10p
  if v(discharge)[length(v(discharge)) - 1] > $half_supply
    meas tran clock_edge when v(clk)=$half_supply rise=1
    meas tran stop_edge when v(discharge)=$half_supply rise=1
    let latch_delay = stop_edge - clock_edge
    echo "latch_point $&latch_lead $&latch_delay" >> resolution.dat
  else
    echo "latch_missed $&latch_lead" >> resolution.dat
  end
  if v(sync0)[length(v(sync0)) - 1] > $half_supply
    meas tran flop_edge when v(flop_clock)=$half_supply rise=1
    meas tran q_edge when v(sync0)=$half_supply rise=1
    let flop_delay = q_edge - flop_edge
    echo "flop_point $&flop_lead $&flop_delay" >> resolution.dat
  else
    echo "flop_missed $&flop_lead" >> resolution.dat
  end
  setplot const
  destroy all
  let point = point + 1
end
.endc
.end
