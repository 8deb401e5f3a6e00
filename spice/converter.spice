* seafoam-count converter: analog chain and conversion control (RTL through d_cosim)

.subckt converter VDDA VDDD VSS VIN VFORCE REFCLK EN TM WSEL1 WSEL0 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6
+ COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE TP

* analog chain
xvco VDDA VSS VIN VFORCE EN TM CLKOSC vco

* The oscillator clock first meets a real kit cell, so the shaper sees the
* load of the logic's first gate. The capacitor stands for the clock tree behind it.
xclkin CLKOSC VSS VSS VDDD VDDD CLKOSC_BUF sky130_fd_sc_hd__clkbuf_1
cclktree CLKOSC_BUF VSS 10f

* ivlng starts every input at 0 without an event, so a flop whose clock is
* idle never sees its reset. The logic gets a 1 ns power-on reset instead,
* after which its EN follows the pin.
benpor EN_POR VSS v = time < 1n ? {vdd_digital} : (time < 2n ? 0 : v(EN, VSS))

* inputs to the logic
ainputs [REFCLK EN_POR TM WSEL1 WSEL0 CLKOSC_BUF]
+ [refclk_d en_d tm_d wsel1_d wsel0_d clkosc_d] conv_ctrl_in
.model conv_ctrl_in adc_bridge in_low={0.5*vdd_digital} in_high={0.5*vdd_digital}
+ rise_delay=10p fall_delay=10p

* conversion control, compiled by rtl/Makefile.inc
* The port order follows the module, vectors most significant bit first.
acontrol [refclk_d en_d tm_d wsel1_d wsel0_d clkosc_d]
+ [count11_d count10_d count9_d count8_d count7_d count6_d
+  count5_d count4_d count3_d count2_d count1_d count0_d done_d tp_d window_d]
+ conv_ctrl_rtl
.model conv_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]
+ delay=400p

* outputs
aoutputs [count11_d count10_d count9_d count8_d count7_d count6_d
+  count5_d count4_d count3_d count2_d count1_d count0_d done_d tp_d window_d]
+ [COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+  DONE TP WINDOW] conv_ctrl_out
.model conv_ctrl_out dac_bridge out_low=0 out_high={vdd_digital} out_undef={0.5*vdd_digital}
+ t_rise=200p t_fall=200p

.ends converter
