Demi-stretch core stretch factor
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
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

* the core alone, its switches driven as in demi_stretch
xcore vdda 0 iref vref cap src_cap_b src_dump_b snk_cap snk_dump rst rst_b vcmp_p vcmp_n ds_core
xdrive vddd 0 charge discharge reset_cap 0 src_cap_b src_dump_b snk_cap snk_dump rst rst_b comp ds_drive
cw_src_cap_b src_cap_b 0 8f
cw_src_dump_b src_dump_b 0 8f
cw_snk_cap snk_cap 0 8f
cw_snk_dump snk_dump 0 8f
cw_rst rst 0 8f
cw_rst_b rst_b 0 8f

* comparator input stage as load
* In the converter the comparator's input pair and tail hang off CAP and VCMP_P. Without them CAP
* peaks near 0.92 V instead of 0.81 V at tt, and k reads about 1.5 % low.
vthreshold threshold 0 {0.6 - 0.02}
xtail tail vcmp_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput 0 cap tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xreference 0 threshold tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option klu
save v(cap)
let count = 9
let index = 0
shell rm -f core.dat core_*.dat
while index < count
  let window = 0.3e-9 + index * 0.5e-9
  * End off the nanosecond grid, where ngspice stalls on a 1e-23 s last step
  let tstop = 5e-9 + 16 * window + 25.013e-9
  alterparam tint = $&window
  reset
  tran 20p $&tstop
  wrdata core_{$&index}.dat v(cap)
  echo "$&index $&window" >> core.dat
  let index = index + 1
end
.endc
.end
