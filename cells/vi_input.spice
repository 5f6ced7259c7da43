* dhavala-iq input V/I converter

* One input pin: resistor into an FVF current sensor, with an image copy for the
* PMOS mirror and a cascoded output copy. g_follower and g are one net in
* vi_input. They are separate pins so that the loop testbench can put its probe
* between the follower drain and the shunt gate.
.subckt vi_sensor vdd vss in g_follower g vbp vcasc pd pdb image out

* input resistor, 100 kohm
* Four segments spread the substrate capacitance along the line as in the serpentine.
xres_1 in r_1 vss sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm each, narrow so the distributed RC lag stays near 0.2 deg
xres_2 r_1 r_2 vss sky130_fd_pr__res_high_po w=0.69 l=52
xres_3 r_2 r_3 vss sky130_fd_pr__res_high_po w=0.69 l=52
xres_4 r_3 x vss sky130_fd_pr__res_high_po w=0.69 l=52

* FVF sensor
xsource g_follower vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit, I0
xfollower_1 g_follower vcasc x vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 follower units, x near 0.3 V for the shunt's Vdsat
xfollower_2 g_follower vcasc x vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfollower_3 g_follower vcasc x vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshunt_1 x g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 units, W/L = 1/5 for a gm/Id near 9 at tt instead of 19
xshunt_2 x g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt_3 x g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt_4 x g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshunt_5 x g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* resistor sink
* About 3 uA of the input resistor's DC current leaves x through a resistor, so
* that the shunt and its copies carry I0 plus 2 to 3 uA instead of I0 plus 6 uA
* (2.3 uA at tt in the block deck).
* Their noise sets the dynamic range at the cold, low-capacitance crossings, where
* the trim picks the lowest I0. A larger sink would starve the shunt at ss with the
* input common mode 0.1 V low.
xsink_1 x sink_mid vss sky130_fd_pr__res_high_po w=0.69 l=100 $ 97 kohm in two segments
xsink_2 sink_mid sink_off vss sky130_fd_pr__res_high_po w=0.69 l=100
xsink_switch sink_off pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the sink in power-down, a few kohm in series otherwise

* image copy
ximage_1 image_source g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 of 5 shunt units into a 1:1 PMOS mirror, r = 0.6
ximage_2 image_source g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ximage_3 image_source g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ximage_cascode_1 image vcasc image_source vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 follower units, as for the output copy
ximage_cascode_2 image vcasc image_source vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ximage_cascode_3 image vcasc image_source vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ximage_cascode_4 image vcasc image_source vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output copy, r = 0.6
xcopy_1 out_source g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 of 5 shunt units
xcopy_2 out_source g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_3 out_source g vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_1 out vcasc out_source vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 follower units at the followers' current density, so out_source sits at x
xcascode_2 out vcasc out_source vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_3 out vcasc out_source vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_4 out vcasc out_source vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phase lead
* The sensor loop and the PMOS mirror lag about 11 degrees at 2 MHz, because the
* long shunt units load g. This capacitor from the pin to g adds a zero at
* 1/(2 pi R C) near 12 MHz. With the bias cell the block deck reads -1.4, +1.6 and
* -3.4 degrees at 2 MHz at tt, ss_cold and ff_hot, and on g it also damps the FVF loop.
xlead in g sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF

* power-down
* x is left to float up to the mixer's common mode with the sink open, so the pin
* carries leakage only.
xoff g pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, L=0.5 for low leakage in operation

* wire estimates
cwire_x x vss 10f
cwire_g g vss 10f

.ends vi_sensor


.subckt vi_input vdd vss inp_i inn_i inp_q inn_q g1_ip g1_in g1_qp g1_qn vbp vcasc pd pdb

* sensors, NMOS copies into the opposite half
xsensor_ip vdd vss inp_i g_ip g_ip vbp vcasc pd pdb image_ip g1_in vi_sensor
xsensor_in vdd vss inn_i g_in g_in vbp vcasc pd pdb image_in g1_ip vi_sensor
xsensor_qp vdd vss inp_q g_qp g_qp vbp vcasc pd pdb image_qp g1_qn vi_sensor
xsensor_qn vdd vss inn_q g_qn g_qn vbp vcasc pd pdb image_qn g1_qp vi_sensor

* PMOS mirrors, 1:1
* One lvt device a side at W/L = 1/2 runs near a gm/Id of 4 at tt, against 12 for
* the three regular W=3 L=2 units it replaced. Its lower Vsg leaves the image
* cascode about 0.2 V of headroom at ss_cold, where a long regular pfet would not.
xdiode_ip image_ip image_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_ip g1_ip image_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_ip image_ip pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, L=0.5 for low leakage in operation

xdiode_in image_in image_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_in g1_in image_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_in image_in pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdiode_qp image_qp image_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_qp g1_qp image_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_qp image_qp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdiode_qn image_qn image_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_qn g1_qn image_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_qn image_qn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwire_inp_i inp_i vss 20f
cwire_inn_i inn_i vss 20f
cwire_inp_q inp_q vss 20f
cwire_inn_q inn_q vss 20f
cwire_g1_ip g1_ip vss 30f
cwire_g1_in g1_in vss 30f
cwire_g1_qp g1_qp vss 30f
cwire_g1_qn g1_qn vss 30f
cwire_image_ip image_ip vss 5f
cwire_image_in image_in vss 5f
cwire_image_qp image_qp vss 5f
cwire_image_qn image_qn vss 5f
cwire_vbp vbp vss 30f
cwire_vcasc vcasc vss 30f

.ends vi_input
