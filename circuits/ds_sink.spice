* Demi-stretch discharging sink
.subckt ds_sink VDDA VSSA VBN VBNC VCMP_P CAP SNK_CAP SNK_DUMP

* Unit and cascode
* one unit of the feed array
XMNS SNKTAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.25 l=16 ad=0.94 as=0.94 pd=7.08 ps=7.08
* matches the feed cascode density
XMNSC SNKOUT VBNC SNKTAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering switches
* minimum size, 1 uA only
XMNSW CAP SNK_CAP SNKOUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNSD SNKDUMP SNK_DUMP SNKOUT VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Dump level
* SNKOUT joins CAP at the stop from the dump level, and the charge that its 8 fF bring costs
* stretched time. A follower from VDDA put the dump near VDDA - 0.7 V, which cost 2.5 ns of
* stretched time at 1.62 V and 5.4 ns at 1.98 V. A low-Vt PMOS source follower with its gate on
* VSSA holds the dump at 0.53 to 0.87 V over the corners, near the bottom of CAP's range, and
* follows VDDA only through its body.
XMNDB SNKDUMP VCMP_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 uA
XMND SNKDUMP VSSA VSSA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ds_sink
