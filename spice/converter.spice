* seafoam-count converter: analog chain and conversion control (RTL through d_cosim)

.subckt converter VDDA VDDD VSS VIN VFORCE REFCLK EN TM WSEL1 WSEL0 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6
+ COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE TP
+ TRIM_GAIN15 TRIM_GAIN14 TRIM_GAIN13 TRIM_GAIN12 TRIM_GAIN11 TRIM_GAIN10 TRIM_GAIN9 TRIM_GAIN8
+ TRIM_GAIN7 TRIM_GAIN6 TRIM_GAIN5 TRIM_GAIN4 TRIM_GAIN3 TRIM_GAIN2 TRIM_GAIN1 TRIM_GAIN0
+ TRIM_OFFSET11 TRIM_OFFSET10 TRIM_OFFSET9 TRIM_OFFSET8 TRIM_OFFSET7 TRIM_OFFSET6
+ TRIM_OFFSET5 TRIM_OFFSET4 TRIM_OFFSET3 TRIM_OFFSET2 TRIM_OFFSET1 TRIM_OFFSET0
+ CONT SEQ1 SEQ0 TSEL

* analog chain
xvco VDDA VSS VIN VFORCE EN TM CLKOSC TSEL vco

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

* trim codes, CONT and TSEL, static while EN is high
atrim [TRIM_GAIN15 TRIM_GAIN14 TRIM_GAIN13 TRIM_GAIN12 TRIM_GAIN11 TRIM_GAIN10 TRIM_GAIN9 TRIM_GAIN8
+  TRIM_GAIN7 TRIM_GAIN6 TRIM_GAIN5 TRIM_GAIN4 TRIM_GAIN3 TRIM_GAIN2 TRIM_GAIN1 TRIM_GAIN0
+  TRIM_OFFSET11 TRIM_OFFSET10 TRIM_OFFSET9 TRIM_OFFSET8 TRIM_OFFSET7 TRIM_OFFSET6
+  TRIM_OFFSET5 TRIM_OFFSET4 TRIM_OFFSET3 TRIM_OFFSET2 TRIM_OFFSET1 TRIM_OFFSET0 CONT TSEL]
+ [gain15_d gain14_d gain13_d gain12_d gain11_d gain10_d gain9_d gain8_d
+  gain7_d gain6_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d
+  offset11_d offset10_d offset9_d offset8_d offset7_d offset6_d
+  offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d cont_d tsel_d] conv_ctrl_in
.model conv_ctrl_in adc_bridge in_low={0.5*vdd_digital} in_high={0.5*vdd_digital}
+ rise_delay=10p fall_delay=10p

* conversion control, compiled by rtl/Makefile.inc
* The port order follows the module, vectors most significant bit first.
acontrol [refclk_d en_d tm_d wsel1_d wsel0_d clkosc_d
+  gain15_d gain14_d gain13_d gain12_d gain11_d gain10_d gain9_d gain8_d
+  gain7_d gain6_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d
+  offset11_d offset10_d offset9_d offset8_d offset7_d offset6_d
+  offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d cont_d tsel_d]
+ [count11_d count10_d count9_d count8_d count7_d count6_d
+  count5_d count4_d count3_d count2_d count1_d count0_d done_d tp_d window_d seq1_d seq0_d]
+ conv_ctrl_rtl
.model conv_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp"]
+ delay=400p

* outputs
aoutputs [count11_d count10_d count9_d count8_d count7_d count6_d
+  count5_d count4_d count3_d count2_d count1_d count0_d done_d tp_d window_d seq1_d seq0_d]
+ [COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+  DONE TP WINDOW SEQ1 SEQ0] conv_ctrl_out
.model conv_ctrl_out dac_bridge out_low=0 out_high={vdd_digital} out_undef={0.5*vdd_digital}
+ t_rise=200p t_fall=200p

.ends converter
