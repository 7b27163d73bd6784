* Demi-stretch charging source
.subckt ds_source VDDA VSSA VBP VBPC CAP SRC_CAP_B SRC_DUMP_B

* Mirror and cascode
* matched to the PMOS reference
XMPS SRCTAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
* centring finger
* SRCOUT follows CAP while charging and leaves with the source at the stop, which takes 2.5 % off
* the ratio (k = 14 C / (C + Cx)). The extra 3 um puts k back on 14 at tt on the extracted core.
XMPSK SRCTAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wide for headroom with CAP at 1.0 V at 1.62 V
* The drain leaves CAP at every stop and costs gain, so the four fingers share two drain strips.
XMPSC SRCOUT VBPC SRCTAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Steering switches
* low-Vt, else CAP near 0.5 V starves them
XMPSW CAP SRC_CAP_B SRCOUT VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSD SRCDUMP SRC_DUMP_B SRCOUT VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dump level
* The low-Vt diode holds the dump node within about 60 mV of VREF, so SRCOUT barely moves when
* the CAP switch closes, and the cascode source does not settle into the start of short intervals.
XMND SRCDUMP SRCDUMP VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ds_source
