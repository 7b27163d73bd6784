* Demi-stretch analog core
.include circuits/ds_bias.spice
.include circuits/ds_source.spice
.include circuits/ds_sink.spice
.include circuits/ds_cap.spice

.subckt ds_core VDDA VSSA IREF VREF CAP SRC_CAP_B SRC_DUMP_B SNK_CAP SNK_DUMP RST RST_B VCMP_P VCMP_N

* The IREF pin is the VBN line.
XBIAS VDDA VSSA IREF VBNC VBP VBPC VCMP_P VCMP_N ds_bias
XSRC VDDA VSSA VBP VBPC CAP SRC_CAP_B SRC_DUMP_B ds_source
XSNK VDDA VSSA IREF VBNC VCMP_P CAP SNK_CAP SNK_DUMP ds_sink
XCAP VDDA VSSA CAP VREF RST RST_B ds_cap
.ends ds_core
