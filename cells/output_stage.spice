* dhavala-iq output stage, x2 copied into res_high_po loads

.subckt output_stage vdd vss g2_ip g2_in g2_qp g2_qn outp_i outn_i outp_q outn_q vbp vcasc pd pdb

* The PMOS mirror is lvt because a regular pfet diode drops about 1.25 V at ss_cold,
* which would leave the cascode under it in triode. vbp is not used here.

* I half p into outp_i
xcopy_ip_1 copy_ip g2_ip vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; two shunt units, so the copy's own noise is half the signal's share
xcopy_ip_2 copy_ip g2_ip vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcascode_ip_1 mirror_ip vcasc copy_ip vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; two follower units, copy Vds = X
xcascode_ip_2 mirror_ip vcasc copy_ip vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_ip_1 mirror_ip mirror_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 4 diodes to 3 sources, ratio 0.75
xdiode_ip_2 mirror_ip mirror_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_ip_3 mirror_ip mirror_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_ip_4 mirror_ip mirror_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_ip_1 outp_i mirror_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; overall 2 x 0.75 = 1.5
xsource_ip_2 outp_i mirror_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_ip_3 outp_i mirror_ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_outp_i outp_i vss vss sky130_fd_pr__res_high_po w=1.41 l=77  ; 18 kohm, pole above 8 MHz
xclamp_copy_ip copy_ip pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; small switch, L 0.5 for leakage
xclamp_mirror_ip mirror_ip pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; small switch, L 0.5 for leakage

* I half n into outn_i, sized as above
xcopy_in_1 copy_in g2_in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcopy_in_2 copy_in g2_in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcascode_in_1 mirror_in vcasc copy_in vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_in_2 mirror_in vcasc copy_in vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_in_1 mirror_in mirror_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_in_2 mirror_in mirror_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_in_3 mirror_in mirror_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_in_4 mirror_in mirror_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_in_1 outn_i mirror_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_in_2 outn_i mirror_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_in_3 outn_i mirror_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_outn_i outn_i vss vss sky130_fd_pr__res_high_po w=1.41 l=77
xclamp_copy_in copy_in pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_mirror_in mirror_in pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Q half p into outp_q, sized as above
xcopy_qp_1 copy_qp g2_qp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcopy_qp_2 copy_qp g2_qp vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcascode_qp_1 mirror_qp vcasc copy_qp vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_qp_2 mirror_qp vcasc copy_qp vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_qp_1 mirror_qp mirror_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_qp_2 mirror_qp mirror_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_qp_3 mirror_qp mirror_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_qp_4 mirror_qp mirror_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_qp_1 outp_q mirror_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_qp_2 outp_q mirror_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_qp_3 outp_q mirror_qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_outp_q outp_q vss vss sky130_fd_pr__res_high_po w=1.41 l=77
xclamp_copy_qp copy_qp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_mirror_qp mirror_qp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Q half n into outn_q, sized as above
xcopy_qn_1 copy_qn g2_qn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcopy_qn_2 copy_qn g2_qn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58
xcascode_qn_1 mirror_qn vcasc copy_qn vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_qn_2 mirror_qn vcasc copy_qn vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode_qn_1 mirror_qn mirror_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_qn_2 mirror_qn mirror_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_qn_3 mirror_qn mirror_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_qn_4 mirror_qn mirror_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_qn_1 outn_q mirror_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_qn_2 outn_q mirror_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_qn_3 outn_q mirror_qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_outn_q outn_q vss vss sky130_fd_pr__res_high_po w=1.41 l=77
xclamp_copy_qn copy_qn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_mirror_qn mirror_qn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cwire_g2_ip g2_ip vss 20f
cwire_g2_in g2_in vss 20f
cwire_g2_qp g2_qp vss 20f
cwire_g2_qn g2_qn vss 20f
cwire_copy_ip copy_ip vss 2f
cwire_copy_in copy_in vss 2f
cwire_copy_qp copy_qp vss 2f
cwire_copy_qn copy_qn vss 2f
cwire_mirror_ip mirror_ip vss 5f
cwire_mirror_in mirror_in vss 5f
cwire_mirror_qp mirror_qp vss 5f
cwire_mirror_qn mirror_qn vss 5f
cwire_outp_i outp_i vss 30f
cwire_outn_i outn_i vss 30f
cwire_outp_q outp_q vss 30f
cwire_outn_q outn_q vss 30f
cwire_vcasc vcasc vss 15f
cwire_pd pd vss 10f
cwire_pdb pdb vss 10f

.ends output_stage
