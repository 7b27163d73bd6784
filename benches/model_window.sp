Demi-stretch model parameters of the timing window
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_drive.spice
.include $ROOT/circuits/ds_arm_delay.spice
.include $ROOT/circuits/ds_window.spice
.include $ROOT/benches/references.inc

.param tphoton=3n

* core for the arming delay's bias, switches at rest
xcore vdda 0 iref vref cap core_src_cap_b core_src_dump_b core_snk_cap core_snk_dump core_rst core_rst_b
+ vcmp_p vcmp_n ds_core
vsource_cap core_src_cap_b 0 {vdd}
vsource_dump core_src_dump_b 0 0
vsink_cap core_snk_cap 0 0
vsink_dump core_snk_dump 0 {vdd}
vreset core_rst 0 {vdd}
vreset_b core_rst_b 0 0

* clock, arm and photon through 50 Ohm
vclock clock_source 0 pulse(0 {vddd} 2n 100p 100p 1.9n 4n)
rclock clock_source clk 50
varm arm_source 0 pwl(0 0 1n 0 1.1n {vddd})
rarm arm_source arm 50
vphoton photon_source 0 pwl(0 0 {tphoton} 0 {tphoton+0.1n} {vddd} {tphoton+1n} {vddd} {tphoton+1.1n} 0)
rphoton photon_source photon 50

* window with its driver and the logic's input as loads
xwindow vddd 0 iref photon clk arm charge discharge stopped ds_window
xdrive vddd 0 charge discharge 0 0 src_cap_b src_dump_b snk_cap snk_dump rst rst_b comp ds_drive
cw_src_cap_b src_cap_b 0 8f
cw_src_dump_b src_dump_b 0 8f
cw_snk_cap snk_cap 0 8f
cw_snk_dump snk_dump 0 8f
xstopped_load stopped 0 0 vddd vddd stopped_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option klu
shell rm -f model_window.dat
save v(clk) v(photon) v(charge) v(discharge) v(stopped) v(vddd)
op
let half = v(vddd) / 2
set half_supply = "$&half"

* find the arming delay: the shortest photon lead on the 6.05 ns clock edge that still stops there
* Six halvings of 0.1 to 0.9 ns leave 12.5 ps, and each trial ends after the stop flop settles.
setplot const
let search_low = 0.1e-9
let search_high = 0.9e-9
let caught = search_high
let missed = search_low
let step = 0
while step < 6
  let lead = (caught + missed) / 2
  let photon_start = 6.0e-9 - lead
  alterparam tphoton = $&photon_start
  reset
  tran 10p 7.513n
  if v(stopped)[length(v(stopped)) - 1] > $half_supply
    let caught = lead
  else
    let missed = lead
  end
  let step = step + 1
end
echo "search_low $&search_low" > model_window.dat
echo "search_high $&search_high" >> model_window.dat
echo "arming_missed $&missed" >> model_window.dat
echo "arming_delay $&caught" >> model_window.dat

* time the window's delays with a photon that settles 2 ns before the edge
alterparam tphoton = 3.95e-9
reset
tran 10p 12.013n
let half = v(vddd)[0] / 2
meas tran photon_edge when v(photon)=$&half rise=1
meas tran charge_edge when v(charge)=$&half rise=1
meas tran clock_edge when v(clk)=$&half rise=2
meas tran discharge_edge when v(discharge)=$&half rise=1
meas tran charge_end when v(charge)=$&half fall=1
meas tran stopped_edge when v(stopped)=$&half rise=1
echo "photon_edge $&photon_edge" >> model_window.dat
echo "charge_edge $&charge_edge" >> model_window.dat
echo "clock_edge $&clock_edge" >> model_window.dat
echo "discharge_edge $&discharge_edge" >> model_window.dat
echo "charge_end $&charge_end" >> model_window.dat
echo "stopped_edge $&stopped_edge" >> model_window.dat
.endc
.end
