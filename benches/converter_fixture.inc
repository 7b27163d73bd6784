* Converter fixture of the convert, history and power benches

.include $ROOT/benches/references.inc

* clock at 250 MHz and photons through 50 Ohm, 100 ps edges
vclock clock_source 0 pulse(0 {vddd} 2n 100p 100p 1.9n 4n)
rclock clock_source clk 50
rphoton photon_source photon 50
* release the reset between two clock edges
vreset reset_source 0 pwl(0 0 12n 0 12.1n {vddd})
rreset reset_source reset_in 50

* converter
xdut vdda 0 vddd 0 iref vref photon clk arm reset_cap stopped comp demi_stretch

* control logic through d_cosim, behind kit buffers
xclock_buffer clk 0 0 vddd vddd clock_logic sky130_fd_sc_hd__buf_2
xreset_buffer reset_in 0 0 vddd vddd reset_logic sky130_fd_sc_hd__buf_2
alogic_in [clock_logic reset_logic stopped comp] [din0 din1 din2 din3] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
acontrol [din3 din2 din1 din0] [dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] control
.model control d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ds_control.vvp"] delay=10p)
alogic_out [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8]
+ [arm reset_cap code0 code1 code2 code3 code4 valid overflow] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=10p t_fall=10p)

* register loads on the code outputs
xcode0 code0 0 0 vddd vddd code0_load sky130_fd_sc_hd__buf_1
xcode1 code1 0 0 vddd vddd code1_load sky130_fd_sc_hd__buf_1
xcode2 code2 0 0 vddd vddd code2_load sky130_fd_sc_hd__buf_1
xcode3 code3 0 0 vddd vddd code3_load sky130_fd_sc_hd__buf_1
xcode4 code4 0 0 vddd vddd code4_load sky130_fd_sc_hd__buf_1
xvalid valid 0 0 vddd vddd valid_load sky130_fd_sc_hd__buf_1
xoverflow overflow 0 0 vddd vddd overflow_load sky130_fd_sc_hd__buf_1
