* Demi-stretch ramp comparator
.subckt ds_comparator VDDA VSSA INP VREF VCMP_P VCMP_N OUT

* divide VREF for the threshold
* A short top unit and 29 equal units give THRESHOLD = 0.98 VREF (VREF - 12 mV) and the
* cascode bias at about 0.68 VREF. A ratio of like resistors holds the preset through the
* res_high_po corners. The preset must clear the reset pedestal and 3 sigma of offset at ff_hot
* (armed bench), and each millivolt costs about 0.25 ns of the margin to the timeout.
* The divider draws 2 uA from VREF, so that THRESHOLD recovers from a kick of the tail with a
* time constant of about 7 ns. With 1 uA (13 ns) the kick of the first reset after start still
* held the first frame 0.2 mV low (history bench at tt).
XRDIV1 VREF THRESHOLD VSSA sky130_fd_pr__res_high_po w=0.35 l=5.87
XRDIV2 THRESHOLD DIVIDER2 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV3 DIVIDER2 DIVIDER3 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV4 DIVIDER3 DIVIDER4 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV5 DIVIDER4 DIVIDER5 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV6 DIVIDER5 DIVIDER6 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV7 DIVIDER6 DIVIDER7 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV8 DIVIDER7 DIVIDER8 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV9 DIVIDER8 DIVIDER9 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV10 DIVIDER9 CASCODE_BIAS VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV11 CASCODE_BIAS DIVIDER11 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV12 DIVIDER11 DIVIDER12 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV13 DIVIDER12 DIVIDER13 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV14 DIVIDER13 DIVIDER14 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV15 DIVIDER14 DIVIDER15 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV16 DIVIDER15 DIVIDER16 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV17 DIVIDER16 DIVIDER17 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV18 DIVIDER17 DIVIDER18 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV19 DIVIDER18 DIVIDER19 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV20 DIVIDER19 DIVIDER20 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV21 DIVIDER20 DIVIDER21 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV22 DIVIDER21 DIVIDER22 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV23 DIVIDER22 DIVIDER23 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV24 DIVIDER23 DIVIDER24 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV25 DIVIDER24 DIVIDER25 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV26 DIVIDER25 DIVIDER26 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV27 DIVIDER26 DIVIDER27 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV28 DIVIDER27 DIVIDER28 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV29 DIVIDER28 DIVIDER29 VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4
XRDIV30 DIVIDER29 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=10.4

* hold the threshold
* The tail swings at the crossing and pulls THRESHOLD through the reference gate. 1 pF
* against the 6.9 kOhm of the divider keeps that under about 1 mV.
XCTHRESHOLD THRESHOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias the tail
* Five 4 uA units of VCMP_P. The first stage sets most of the delay, and its cascode and load
* nodes settle with the pair current. Three units left about 2 ns in it at ss, 1.62 V, 85 C.
XMTAIL1 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL2 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL3 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL4 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL5 TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compare in wells that follow the gates
* Low-Vt, because a standard PMOS needs more than 1 V of gate drive at ss_cold. 40 um2 each
* sets the offset. Each device sits in its own n-well driven by a copy of its gate, so INP
* does not charge the gate-to-well capacitance (about 70 fF), and the wide short shape keeps
* the channel charge small. The reference well must not follow INP, or THRESHOLD would move.
XMINP DRAIN_INP INP TAIL WELL_INP sky130_fd_pr__pfet_01v8_lvt w=100 l=0.4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMREF DRAIN_REF THRESHOLD TAIL WELL_REF sky130_fd_pr__pfet_01v8_lvt w=100 l=0.4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* drive the input well
* Four 4 uA units. After a conversion the well must follow CAP back from the undershoot within
* the two reset clocks, or it pulls CAP through the gate after the reset opens (history bench).
* With three units the well was still 0.4 mV short when the reset opened at ff_hot.
XMWELLINP WELL_INP VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWELLINP2 WELL_INP VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWELLINP3 WELL_INP VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWELLINP4 WELL_INP VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide and short to keep the well within reach of its source with INP at 0.9 V and VDDA at 1.62 V
XMFOLLOWINP VSSA INP WELL_INP WELL_INP sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* drive the reference well
* The reference well only holds a DC level, so its follower is a half-width copy at half the
* current. The same finger width and current density keep the two wells level at the
* crossing, because their difference reaches the pair through the body effect. Keep two
* separate units, because one 8 um device gave a different current and moved the trip 1 mV.
XMWELLREF WELL_REF VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWELLREF2 WELL_REF VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFOLLOWREF VSSA THRESHOLD WELL_REF WELL_REF sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* holds the static well against the tail swing
XCWELLREF WELL_REF VSSA sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* cascode the pair drains
* Gates on about 0.68 VREF leave the pair 0.18 to 0.21 V across its drain at every corner and
* keep its 25 fF of drain junction off the load nodes.
XMCASINP LOAD_INP CASCODE_BIAS DRAIN_INP DRAIN_INP sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=2.9 as=8.7 pd=20.58 ps=61.74
XMCASREF LOAD_REF CASCODE_BIAS DRAIN_REF DRAIN_REF sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=2.9 as=8.7 pd=20.58 ps=61.74

* load the first stage
* About 28 kOhm. With 34 kOhm the whole tail current on one side during the charge phase drove
* that load too far, and short intervals then tripped 0.16 ns sooner than long ones at ff_hot.
XRLOADINP LOAD_INP VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=30
XRLOADREF LOAD_REF VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=30

* amplify in the second stage
* three 4 uA units of VCMP_P
XMSECONDTAIL1 SECOND_TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSECONDTAIL2 SECOND_TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSECONDTAIL3 SECOND_TAIL VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Low-Vt with the well at VDDA, whose body effect lifts SECOND_TAIL above the mirror at
* ff_hot. At 4.8 um2 each adds about 1 mV sigma at the input, second only to the pair.
XMSECOND MIRROR LOAD_INP SECOND_TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSECONDREF STAGE2 LOAD_REF SECOND_TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Shorter than 2/1 for a faster MIRROR node. Each device adds about 0.7 mV sigma at the input.
XMMIRROR MIRROR MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMIRROROUT STAGE2 MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* About 75 kOhm across the mirror, so that STAGE2 tracks MIRROR instead of sitting at a
* rail while INP rests above the threshold.
XRSECOND STAGE2 MIRROR VSSA sky130_fd_pr__res_high_po w=0.35 l=80

* square up against the mirror level
* Copies of the mirror diode on STAGE2 and on MIRROR, so that SHARP switches where STAGE2
* crosses MIRROR at every corner. The 2/0.5 loads keep SHARP_REF above 0.35 V at ss_cold,
* where 1/1 loads left the reference copy at the edge of triode.
XMSHARP SHARP STAGE2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSHARPREF SHARP_REF MIRROR VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSHARPLOAD SHARP_REF SHARP_REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSHARPLOADOUT SHARP SHARP_REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer the output
* minimum size
XMBUF1N OUT_BAR SHARP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBUF1P OUT_BAR SHARP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drives inv_2 and wire
XMBUF2N OUT OUT_BAR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBUF2P OUT OUT_BAR VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Well load
* n-well to substrate of each pair well, about 12 um by 12 um
XDWELLINP VSSA WELL_INP sky130_fd_pr__model__parasitic__diode_pd2nw area=150 perim=50
XDWELLREF VSSA WELL_REF sky130_fd_pr__model__parasitic__diode_pd2nw area=150 perim=50
.ends ds_comparator
