* Demi-stretch ramp comparator
.subckt ds_comparator VDDA VSSA INP VREF VCMP_P VCMP_N OUT

* threshold reference
* about 20 kOhm at tt, carries the VCMP_N copy
XRREF VREF THRESHOLD VSSA sky130_fd_pr__res_high_po w=0.35 l=19.15
* 1 uA copy of VCMP_N
XMREFSINK THRESHOLD VCMP_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail current
* six 4 uA units of VCMP_P
XMTAIL1 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL2 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL3 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL4 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL5 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL6 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* The pair is low-Vt because a standard PMOS needs more than 1 V of gate drive
* at ss_cold, which leaves no room for the tail at a 0.58 V input. Area is set by offset.
XMINP DRAIN_INP INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMTHRESHOLD DRAIN_REF THRESHOLD TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* keep-alive currents
* The cascode sources must never float, or their decay while INP is high would make
* the delay depend on the peak level. A 1 uA copy of VCMP_P holds each one.
XMKEEPINP DRAIN_INP VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKEEPREF DRAIN_REF VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes
* The gates sit at VSSA and the wells at the sources, so the pair drains stay at one
* level. The cascodes keep the swing of STAGE1 off INP.
XMCASINP STAGE1 VSSA DRAIN_INP DRAIN_INP sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCASREF MIRROR VSSA DRAIN_REF DRAIN_REF sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* load mirror
* long enough for matching
XMMIRROR MIRROR MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMMIRROROUT STAGE1 MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* low clamp on STAGE1
* Holds STAGE1 near 0.35 V while INP is high, so it has less to climb at the crossing.
* It burns up to the tail current in that state.
XMCLAMP VDDA DRAIN_REF STAGE1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* low-Vt for an early trip
XMSTAGE2 STAGE2_CASCODE STAGE1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate at VDDA, removes Miller load
XMSTAGE2CAS STAGE2 VDDA STAGE2_CASCODE VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 4 uA unit
XMSTAGE2LOAD STAGE2 VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output buffer
* minimum size
XMBUF1N OUT_BAR STAGE2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBUF1P OUT_BAR STAGE2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives inv_2 and wire
XMBUF2N OUT OUT_BAR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBUF2P OUT OUT_BAR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends ds_comparator
