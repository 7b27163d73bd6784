Demi-stretch jitter estimate from noise analyses
.include $ROOT/circuits/ds_core.spice
.include $ROOT/circuits/ds_comparator.spice

.subckt jitter_reference vdda iref vref
* IREF from a PMOS mirror, with the compliance of the on-chip feed
iref_set iref_gate 0 1u
xiref_diode iref_gate iref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiref_mirror iref iref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ciref iref 0 2p
vref_source vref_source 0 0.6
rref vref_source vref 200
cref vref 0 10p
.ends jitter_reference

vdda vdda 0 {vdd}

* reset phase for kT/C on CAP
xreset_reference vdda reset_iref reset_vref jitter_reference
vreset_on reset_on 0 {vdd}
vreset_off reset_off 0 0
xreset_core vdda 0 reset_iref reset_vref reset_cap reset_on reset_off reset_off reset_on reset_on reset_off
+ reset_vcmp_p reset_vcmp_n ds_core
xreset_load vdda 0 reset_cap reset_vref reset_vcmp_p reset_vcmp_n reset_load_out ds_comparator
vreset_probe reset_probe 0 dc 0 ac 1
rreset_probe reset_probe 0 1

* charge and discharge phases with CAP held by a source whose current is sensed
xhold_reference vdda hold_iref hold_vref jitter_reference
vsrc_cap_b src_cap_b 0 0
vsrc_dump_b src_dump_b 0 {vdd}
vsnk_cap snk_cap 0 0
vsnk_dump snk_dump 0 {vdd}
vhold_off hold_off 0 0
vhold_on hold_on 0 {vdd}
xhold_core vdda 0 hold_iref hold_vref hold_cap src_cap_b src_dump_b snk_cap snk_dump hold_off hold_on
+ hold_vcmp_p hold_vcmp_n ds_core
vhold hold_cap 0 dc 0.8 ac 1
hsense sense 0 vhold 1

* comparator at its trip point
xcomparator_reference vdda comparator_iref comparator_vref jitter_reference
xcomparator_core vdda 0 comparator_iref comparator_vref comparator_cap comparator_on comparator_off
+ comparator_off comparator_on comparator_on comparator_off comparator_vcmp_p comparator_vcmp_n ds_core
vcomparator_on comparator_on 0 {vdd}
vcomparator_off comparator_off 0 0
vcomparator comparator_in 0 dc 0.58 ac 1
xcomparator vdda 0 comparator_in comparator_vref comparator_vcmp_p comparator_vcmp_n comparator_out ds_comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f currents.dat

* reset phase
op
let supply_now = v(vdda)
set supply = "$&supply_now"
noise v(reset_cap) vreset_probe dec 20 1e3 1e11
setplot previous
wrdata reset_noise.dat onoise_spectrum
setplot const

* charge phase
op
let source_current = abs(i(vhold))
echo "source $&source_current" >> currents.dat
noise v(sense) vhold dec 20 1e3 1e11
setplot previous
wrdata source_noise.dat onoise_spectrum
setplot const

* discharge phase
alter vsrc_cap_b dc = $supply
alter vsrc_dump_b dc = 0
alter vsnk_cap dc = $supply
alter vsnk_dump dc = 0
alter vhold dc = 0.7
op
let sink_current = abs(i(vhold))
echo "sink $&sink_current" >> currents.dat
noise v(sense) vhold dec 20 1e3 1e11
setplot previous
wrdata sink_noise.dat onoise_spectrum
setplot const

* comparator trip point by bisection
let low = 0.5
let high = 0.62
let step = 0
while step < 45
  let middle = (low + high) / 2
  alter vcomparator dc = $&middle
  op
  if v(comparator_out) > $supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let threshold = 0.6 - middle
echo "threshold $&threshold" >> currents.dat
noise v(comparator_out) vcomparator dec 20 1e3 1e11
setplot previous
wrdata comparator_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
