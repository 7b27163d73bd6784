* Arming delay stage
.subckt ds_arm_delay VDDD VSSD VBN IN OUT

* copy the unit current onto a local line
* The switched stage never touches VBN, whose kicks would move the stretch factor.
XMNU PMIR VBN VSSD VSSD sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08 $ one feed unit, 1 uA
XMPD PMIR PMIR VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM NBIAS PMIR VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 6 uA
XMND NBIAS NBIAS VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* holds NBIAS through the kick of the tail
XCNB VSSD NBIAS VSSD VSSD sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* discharge the timing node
* Eleven units of the diode give about 55 uA into the MIM and about as much again of detector
* and drains. The switch sits under the current source, so the node shares no charge with a
* tail at ground. The MIM's size and the load on the clock path were fitted together over the
* locked corners and the crossings, because the detector's delay follows the process like a
* gate and the MIM's corner goes the same way.
XMNS NODE NBIAS TAIL VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=11 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNW TAIL IN VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP NODE IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge in the reset step
XCT NODE VSSD sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* detect the trip
* Standard-Vt devices of like threshold trip near VDDD/2 and follow the slow ramp closely. The
* kit inverter took 110 to 330 ps past its trip, more at the slow corners.
XMNO OUT NODE VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPO OUT NODE VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ds_arm_delay
