* Demi-stretch discharging sink
.subckt ds_sink VDDA VSSA VBN VBNC CAP SNK_CAP SNK_DUMP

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
* follower sets the dump level
XMND VDDA VDDA SNKDUMP VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ds_sink
