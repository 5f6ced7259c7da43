* iq_integrator: one complex lossy integrator, I and Q each a pseudo-differential pair of FVF mirrors

* Every coupling into a G node is an NMOS copy of one half against a PMOS copy of
* its pair's common mode, so it carries r (x_cm - x_half): no DC and no common
* mode, and the common mode of every integrator decays at its natural loss.
* Ratios that must be exact (k, the common-mode copies) are repeated instances of
* one geometry, because the kit's ngspice bins follow total width and even nf
* fingers of one width do not scale. The fractional ratios have widths fitted at
* tt. The leapfrog ratio stays within 1 % at ss_cold and ff_hot; the loss-cancel
* copy moves about 10 %, which moves d by about 0.02.

.subckt iq_integrator vdd vss g_ip g_in g_qp g_qn lf_ip lf_in lf_qp lf_qn vbp vbst vcasc pd pdb

* half ip
* PMOS unit, I0 into G
xsource_ip g_ip vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wake boost, 6 I0 until the replica in bias is awake
xboost_ip g_ip vbst vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32
* follower, carries I0 + x only because every coupling lands on G
xfollower_ip g_ip vcasc x_ip vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* shunt: gm near 34 uS at 2.5 uA; L=3 keeps the copies' channel-charge lag near 0.3
* degrees at 2 MHz (L=6 gave 1.3, which the k = 4 gain turns into a loss error)
xshunt_ip x_ip g_ip vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
* 10.2 pF of MIM plus about 0.5 pF of gates, drains and wiring (10.7 pF in a fit
* of one integrator's response) gives tau near 0.32 us
xcap_ip_0 g_ip vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_ip_1 g_ip vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_ip_2 g_ip vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_ip_3 g_ip vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
* G to vss in power-down
xclamp_ip g_ip pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half in
xsource_in g_in vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_in g_in vbst vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32
xfollower_in g_in vcasc x_in vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshunt_in x_in g_in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcap_in_0 g_in vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_in_1 g_in vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_in_2 g_in vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_in_3 g_in vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xclamp_in g_in pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half qp
xsource_qp g_qp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_qp g_qp vbst vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32
xfollower_qp g_qp vcasc x_qp vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshunt_qp x_qp g_qp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcap_qp_0 g_qp vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_qp_1 g_qp vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_qp_2 g_qp vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_qp_3 g_qp vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xclamp_qp g_qp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half qn
xsource_qn g_qn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_qn g_qn vbst vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=13.74 ps=18.32
xfollower_qn g_qn vcasc x_qn vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshunt_qn x_qn g_qn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcap_qn_0 g_qn vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_qn_1 g_qn vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_qn_2 g_qn vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcap_qn_3 g_qn vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xclamp_qn g_qn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* common-mode image of I: both halves copied at 1 into a PMOS diode, 2 (I0 + x_cm)
* Twice the state puts this pole near 14 MHz (hand count) with the k images on the
* line. It only has to stay well above k/tau for the common mode to decay.
xcmcopy_ip ncm_ip g_ip vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcmcasc_ip cm_i vcasc ncm_ip vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmcopy_in ncm_in g_in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcmcasc_in cm_i vcasc ncm_in vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmdiode_i cm_i cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmoff_i cm_i pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* common-mode image of Q
xcmcopy_qp ncm_qp g_qp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcmcasc_qp cm_q vcasc ncm_qp vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmcopy_qn ncm_qn g_qn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcmcasc_qn cm_q vcasc ncm_qn vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmdiode_q cm_q cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmoff_q cm_q pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross couplings, k = 4: I gets -k x_Q, Q gets +k x_I
* four shunt copies against two diode copies, cascode sized as 4 followers so its
* source sits at the X level
xkcopy_ip_0 nk_ip g_qp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_ip_1 nk_ip g_qp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_ip_2 nk_ip g_qp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_ip_3 nk_ip g_qp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcasc_ip g_ip vcasc nk_ip vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkimage_ip_0 g_ip cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkimage_ip_1 g_ip cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkcopy_in_0 nk_in g_qn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_in_1 nk_in g_qn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_in_2 nk_in g_qn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_in_3 nk_in g_qn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcasc_in g_in vcasc nk_in vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkimage_in_0 g_in cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkimage_in_1 g_in cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkcopy_qp_0 nk_qp g_in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_qp_1 nk_qp g_in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_qp_2 nk_qp g_in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_qp_3 nk_qp g_in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcasc_qp g_qp vcasc nk_qp vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkimage_qp_0 g_qp cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkimage_qp_1 g_qp cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkcopy_qn_0 nk_qn g_ip vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_qn_1 nk_qn g_ip vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_qn_2 nk_qn g_ip vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcopy_qn_3 nk_qn g_ip vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xkcasc_qn g_qn vcasc nk_qn vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkimage_qn_0 g_qn cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkimage_qn_1 g_qn cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loss cancel 0.226 from the opposite half, set so that d = 0.714 at 2 MHz after
* output conductance and the residual copy lag
xlcopy_ip nl_ip g_in vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=3 ad=0.278 as=0.278 pd=2.5 ps=2.5
xlcasc_ip g_ip vcasc nl_ip vss sky130_fd_pr__nfet_01v8 w=0.86 l=1 ad=0.25 as=0.25 pd=2.3 ps=2.3
xlimage_ip g_ip cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=4 ad=0.319 as=0.319 pd=2.78 ps=2.78
xlcopy_in nl_in g_ip vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=3 ad=0.278 as=0.278 pd=2.5 ps=2.5
xlcasc_in g_in vcasc nl_in vss sky130_fd_pr__nfet_01v8 w=0.86 l=1 ad=0.25 as=0.25 pd=2.3 ps=2.3
xlimage_in g_in cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=4 ad=0.319 as=0.319 pd=2.78 ps=2.78
xlcopy_qp nl_qp g_qn vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=3 ad=0.278 as=0.278 pd=2.5 ps=2.5
xlcasc_qp g_qp vcasc nl_qp vss sky130_fd_pr__nfet_01v8 w=0.86 l=1 ad=0.25 as=0.25 pd=2.3 ps=2.3
xlimage_qp g_qp cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=4 ad=0.319 as=0.319 pd=2.78 ps=2.78
xlcopy_qn nl_qn g_qp vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=3 ad=0.278 as=0.278 pd=2.5 ps=2.5
xlcasc_qn g_qn vcasc nl_qn vss sky130_fd_pr__nfet_01v8 w=0.86 l=1 ad=0.25 as=0.25 pd=2.3 ps=2.3
xlimage_qn g_qn cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=4 ad=0.319 as=0.319 pd=2.78 ps=2.78

* leapfrog outputs: lf_ip carries (5/7)(x_cm - x_ip), the top picks the sign
* With both leapfrog gains at 5/7 the pole pair sits at -d +- j 0.714, Butterworth,
* and both instances of this cell are the same.
xfcopy_ip nf_ip g_ip vss vss sky130_fd_pr__nfet_01v8 w=2.63 l=3 ad=0.763 as=0.763 pd=5.84 ps=5.84
xfcasc_ip lf_ip vcasc nf_ip vss sky130_fd_pr__nfet_01v8 w=2.15 l=1 ad=0.62 as=0.62 pd=4.88 ps=4.88
xfimage_ip lf_ip cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=2 ad=0.623 as=0.623 pd=4.88 ps=4.88
xfcopy_in nf_in g_in vss vss sky130_fd_pr__nfet_01v8 w=2.63 l=3 ad=0.763 as=0.763 pd=5.84 ps=5.84
xfcasc_in lf_in vcasc nf_in vss sky130_fd_pr__nfet_01v8 w=2.15 l=1 ad=0.62 as=0.62 pd=4.88 ps=4.88
xfimage_in lf_in cm_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=2 ad=0.623 as=0.623 pd=4.88 ps=4.88
xfcopy_qp nf_qp g_qp vss vss sky130_fd_pr__nfet_01v8 w=2.63 l=3 ad=0.763 as=0.763 pd=5.84 ps=5.84
xfcasc_qp lf_qp vcasc nf_qp vss sky130_fd_pr__nfet_01v8 w=2.15 l=1 ad=0.62 as=0.62 pd=4.88 ps=4.88
xfimage_qp lf_qp cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=2 ad=0.623 as=0.623 pd=4.88 ps=4.88
xfcopy_qn nf_qn g_qn vss vss sky130_fd_pr__nfet_01v8 w=2.63 l=3 ad=0.763 as=0.763 pd=5.84 ps=5.84
xfcasc_qn lf_qn vcasc nf_qn vss sky130_fd_pr__nfet_01v8 w=2.15 l=1 ad=0.62 as=0.62 pd=4.88 ps=4.88
xfimage_qn lf_qn cm_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.15 l=2 ad=0.623 as=0.623 pd=4.88 ps=4.88

.ends iq_integrator
