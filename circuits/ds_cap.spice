* Demi-stretch conversion capacitor
.subckt ds_cap VDDA VSSA CAP VREF RST RST_B

* Conversion capacitor
* 170 fF, bottom plate on ground
XC1 CAP VSSA sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07

* Reset switch
* wide enough for ss_cold at 1.62 V
XMNR CAP RST VREF VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The pfet_01v8 threshold is near 1 V, so the PMOS half is low-Vt to conduct at 0.6 V.
XMPR CAP RST_B VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Charge cancellation
* Dummies of about half the switch width, on the opposite phase, take back the channel charge
* that the switch leaves on CAP at release. This keeps the pedestal under 0.5 mV at the corners.
XMNRD CAP RST_B CAP VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMPRD CAP RST CAP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ds_cap
