* Bench supplies and references

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference current
* IREF comes from a PMOS mirror, which gives it the compliance of the on-chip feed. An ideal
* source would drive the pin to hundreds of volts while the bias loop is still dead.
iref_set iref_gate 0 1u
xiref_diode iref_gate iref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiref_mirror iref iref_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ciref iref 0 2p

* reference voltage through 200 Ohm
vref_source vref_source 0 0.6
rref vref_source vref 200
cref vref 0 10p
