* Demi-stretch converter
.include circuits/ds_core.spice
.include circuits/ds_comparator.spice
.include circuits/ds_arm_delay.spice
.include circuits/ds_window.spice
.include circuits/ds_drive.spice

.subckt demi_stretch VDDA VSSA VDDD VSSD IREF VREF PHOTON CLK ARM RESET_CAP STOPPED COMP

* analog blocks
xcore VDDA VSSA IREF VREF CAP SRC_CAP_B SRC_DUMP_B SNK_CAP SNK_DUMP RST RST_B VCMP_P VCMP_N ds_core
xcomparator VDDA VSSA CAP VREF VCMP_P VCMP_N CMP_OUT ds_comparator

* timing window and switch drivers
xwindow VDDD VSSD IREF PHOTON CLK ARM CHARGE DISCHARGE STOPPED ds_window
xdrive VDDD VSSD CHARGE DISCHARGE RESET_CAP CMP_OUT SRC_CAP_B SRC_DUMP_B SNK_CAP SNK_DUMP RST RST_B COMP ds_drive

* routes from the drivers to the core
cw_src_cap_b SRC_CAP_B VSSA 8f
cw_src_dump_b SRC_DUMP_B VSSA 8f
cw_snk_cap SNK_CAP VSSA 8f
cw_snk_dump SNK_DUMP VSSA 8f
cw_rst RST VSSA 8f
cw_rst_b RST_B VSSA 8f
cw_cmp_out CMP_OUT VSSA 5f
cw_cap CAP VSSA 3f
cw_charge CHARGE VSSD 4f
cw_discharge DISCHARGE VSSD 4f
.ends demi_stretch
