* Demi-stretch charging source
.subckt ds_source VDDA VSSA VBP VBPC CAP SRC_CAP_B SRC_DUMP_B

* Mirror and cascode
* matched to the PMOS reference
XMPS SRCTAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
* The cascode drain leaves CAP at every stop and costs gain, so it is kept narrow.
XMPSC SRCOUT VBPC SRCTAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering switches
* low-Vt, else CAP near 0.5 V starves them
XMPSW CAP SRC_CAP_B SRCOUT VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSD SRCDUMP SRC_DUMP_B SRCOUT VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dump level
* diode sets the dump level
XMND SRCDUMP SRCDUMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire load
cw_srcout SRCOUT VSSA 0.3f
cw_srcdump SRCDUMP VSSA 2f
.ends ds_source
