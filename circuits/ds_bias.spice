* Demi-stretch bias generator
.subckt ds_bias VDDA VSSA IREF VBNC VBP VBPC VCMP_P VCMP_N

* Reference unit
* The IREF pin doubles as the VBN line for the feed array and the sink.
* unit 52 um2, gm/Id near 9.4
XMNR REFTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
* long cascode for gain
XMNRC IREF VBNC REFTAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Feed array
* fourteen separate units for independent draws
XMNF1 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF2 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF3 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF4 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF5 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF6 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF7 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF8 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF9 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF10 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF11 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF12 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF13 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
XMNF14 FEEDTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
* same density as the sink cascode
XMNFC VBP VBNC FEEDTAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference
* The matched pair is low-Vt because the standard pfet needs about 1.3 V of
* gate drive at ss_cold, which leaves the feed cascodes no headroom.
* 960 um2 for matching, W/L of 15 keeps Vdsat under 0.22 V at every corner
XMPR PREFTAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
* equal to the source cascode, four fingers
* Its Vsd is the mirror's Vsg less the mirror's Vsd, which is smallest at ff_hot, so its Vdsat is kept low.
XMPRC VBP VBPC PREFTAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS cascode bias
* four units of current
XMNPB VBPC IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 m=4 ad=0.94 as=0.94 pd=7.08 ps=7.08
* cascode replica, same L and current density as XMPSC
XMPPB VBPC VBPC PBIASMID VDDA sky130_fd_pr__pfet_01v8_lvt w=5.71 l=0.5 ad=1.66 as=1.66 pd=12 ps=12
* triode drop sets the mirror Vsd
* L sets the split of headroom between mirror and cascode. At 1.5 um both keep 50 mV above Vdsat
* with CAP at 1.0 V across the supply and temperature range (headroom bench).
XMPPA PBIASMID VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode bias
* This branch hangs from VBPC rather than VBP, so a dead VBNC lifts IREF,
* turns on the VBPC branch and restarts the loop.
* sized for about 1 uA with VBPC at its wide-swing level, which sets the NMOS units near 0.3 V
XMPNB VBNC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.73 as=0.73 pd=5.58 ps=5.58
* long diode sets unit Vds
XMNNB VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Comparator PMOS bias
* four units give 4 uA
XMNCP CMPPTAIL IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 m=4 ad=0.94 as=0.94 pd=7.08 ps=7.08
* shields VBN from comparator kicks
XMNCPC VCMP_P VBNC CMPPTAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference diode for the comparator
XMPCP VCMP_P VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Comparator NMOS bias
* 1/14 of the reference at its own length
XMPCN CMPNTAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8.57 l=8 ad=2.49 as=2.49 pd=17.72 ps=17.72
* shields VBP from comparator kicks
XMPCNC VCMP_N VBPC CMPNTAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference diode for the comparator
XMNCN VCMP_N VCMP_N VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decoupling
XCDN VSSA IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDNC VSSA VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDP VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* VBPC sits near mid-rail, so a MIM plate is used instead of a MOS gate
XCDPC VBPC VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ds_bias
