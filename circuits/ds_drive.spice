* Steering switch drivers
.subckt ds_drive VDDD VSSD CHARGE DISCHARGE RESET_CAP CMP_IN SRC_CAP_B SRC_DUMP_B SNK_CAP SNK_DUMP RST RST_B COMP

* tap the source start chain
* The CAP switch leads on both edges and the dump switch follows three stages later. At the start both
* are on for a moment while CAP sits at VREF, which only costs a fixed charge. A break at the start would
* park the gap charge on the mirror drain and hand it to CAP too slowly for short intervals.
* CHARGE carries only the start and DISCHARGE only the stop, each down its own chain, so no pulse
* as short as the interval passes through a gate before the switch drivers.
Xsrc_spare CHARGE VSSD VSSD VDDD VDDD src_spare sky130_fd_sc_hd__inv_1 $ loads CHARGE as the sink chain loads DISCHARGE
Xsrc_tap0 CHARGE VSSD VSSD VDDD VDDD src_tap0 sky130_fd_sc_hd__inv_2
Xsrc_tap1 src_tap0 VSSD VSSD VDDD VDDD src_tap1 sky130_fd_sc_hd__inv_2
Xsrc_tap2 src_tap1 VSSD VSSD VDDD VDDD src_tap2 sky130_fd_sc_hd__inv_2
Xsrc_tap3 src_tap2 VSSD VSSD VDDD VDDD src_tap3 sky130_fd_sc_hd__inv_2
Xsrc_tap4 src_tap3 VSSD VSSD VDDD VDDD src_tap4 sky130_fd_sc_hd__inv_2
Xsrc_tap5 src_tap4 VSSD VSSD VDDD VDDD src_tap5 sky130_fd_sc_hd__inv_2

* tap the source stop chain
* Three stages to the CAP switch against the start chain's four, because the nand's second input
* must fall at the stop. The source gate is then open for the interval less 20 to 75 ps over the
* corners and crossings, the same for every interval at one corner.
Xstop_tap0 DISCHARGE VSSD VSSD VDDD VDDD stop_tap0 sky130_fd_sc_hd__inv_2
Xstop_tap1 stop_tap0 VSSD VSSD VDDD VDDD stop_tap1 sky130_fd_sc_hd__inv_2
Xstop_tap2 stop_tap1 VSSD VSSD VDDD VDDD stop_tap2 sky130_fd_sc_hd__inv_2
Xstop_tap3 stop_tap2 VSSD VSSD VDDD VDDD stop_tap3 sky130_fd_sc_hd__inv_2
Xstop_tap4 stop_tap3 VSSD VSSD VDDD VDDD stop_tap4 sky130_fd_sc_hd__inv_2

* drive the source switches
Xsrc_cap src_tap3 stop_tap2 VSSD VSSD VDDD VDDD SRC_CAP_B sky130_fd_sc_hd__nand2_2 $ x2 evens rise and fall delay
Xsrc_dump src_tap5 stop_tap4 VSSD VSSD VDDD VDDD SRC_DUMP_B sky130_fd_sc_hd__and2_2

* tap the sink delay chain
* A single stage of separation is enough here because the two-stage gates add their own skew.
Xsnk_tap0 DISCHARGE VSSD VSSD VDDD VDDD snk_tap0 sky130_fd_sc_hd__inv_1
Xsnk_tap1 snk_tap0 VSSD VSSD VDDD VDDD snk_tap1 sky130_fd_sc_hd__inv_1
Xsnk_tap2 snk_tap1 VSSD VSSD VDDD VDDD snk_tap2 sky130_fd_sc_hd__inv_1
Xsnk_tap2_load snk_tap2 VSSD VSSD VDDD VDDD snk_spare sky130_fd_sc_hd__inv_1 $ matches tap1 load

* drive the sink switches
Xsnk_cap_gate snk_tap1 VDDD VSSD VSSD VDDD VDDD snk_cap_low sky130_fd_sc_hd__nand2_1
Xsnk_cap snk_cap_low VSSD VSSD VDDD VDDD SNK_CAP sky130_fd_sc_hd__inv_2     $ gate and wire load
Xsnk_dump_gate snk_tap2 snk_tap0 VSSD VSSD VDDD VDDD snk_dump_low sky130_fd_sc_hd__nand2_1
Xsnk_dump snk_dump_low VSSD VSSD VDDD VDDD SNK_DUMP sky130_fd_sc_hd__inv_2  $ gate and wire load

* split the reset
* RST goes through a nand2 with one input tied high, so its slow fall lines up with the rise of RST_B.
Xrst_split RESET_CAP VSSD VSSD VDDD VDDD reset_low sky130_fd_sc_hd__inv_1
Xrst_again reset_low VSSD VSSD VDDD VDDD reset_high sky130_fd_sc_hd__inv_2   $ drives inv_4
Xrst reset_low VDDD VSSD VSSD VDDD VDDD RST sky130_fd_sc_hd__nand2_2
Xrst_b reset_high VSSD VSSD VDDD VDDD RST_B sky130_fd_sc_hd__inv_4          $ one stage later, stronger

* square the comparator
Xcomp_in CMP_IN VSSD VSSD VDDD VDDD comp_low sky130_fd_sc_hd__inv_2         $ load the comparator expects
Xcomp comp_low VSSD VSSD VDDD VDDD COMP sky130_fd_sc_hd__inv_2
.ends
