Demi-stretch model parameters from two conversions of the core
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice

.param tint=4n
.param tedge=100p
.param treset=3n
.param tstart=5n
.param trestore=85n

.include $ROOT/benches/references.inc

* commands from bench edges through 50 Ohm, with a second reset that restores CAP
vreset reset_source 0 pwl(0 {vddd} {treset} {vddd} {treset+tedge} 0
+ {trestore-tedge/2} 0 {trestore+tedge/2} {vddd})
rreset reset_source reset_cap 50
vcharge charge_source 0 pwl(0 0 {tstart-tedge/2} 0 {tstart+tedge/2} {vddd}
+ {tstart+tint-tedge/2} {vddd} {tstart+tint+tedge/2} 0)
rcharge charge_source charge 50
vdischarge discharge_source 0 pwl(0 0 {tstart+tint-tedge/2} 0 {tstart+tint+tedge/2} {vddd}
+ {trestore-tedge/2} {vddd} {trestore+tedge/2} 0)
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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option klu
shell rm -f model_core_*.dat
save v(cap) v(src_cap_b) v(snk_cap) v(comp) v(charge) v(discharge) v(reset_cap)

* convert a short and a long interval, whose difference gives the charge ratio
alterparam tint = 1n
reset
option reltol=1e-4
tran 20p 100.013n
wrdata model_core_short.dat v(cap) v(src_cap_b) v(snk_cap) v(comp) v(charge) v(discharge) v(reset_cap)

alterparam tint = 4n
reset
option reltol=1e-4
tran 20p 100.013n
wrdata model_core_long.dat v(cap) v(src_cap_b) v(snk_cap) v(comp) v(charge) v(discharge) v(reset_cap)
.endc
.end
