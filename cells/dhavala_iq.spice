* dhavala_iq: current-mode polyphase channel filter, wiring only

.subckt dhavala_iq vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q pd trim0 trim1 trim2 trim3 iref

xbias vdd vss iref pd trim0 trim1 trim2 trim3 vbp vcasc vbst pdb bias

xinput vdd vss inp_i inn_i inp_q inn_q g1_ip g1_in g1_qp g1_qn vbp vcasc pd pdb vi_input

* leapfrog: x2 gets +g x1 (crossed halves), x1 gets -g x2 (straight halves)
xint1 vdd vss g1_ip g1_in g1_qp g1_qn g2_in g2_ip g2_qn g2_qp vbp vbst vcasc pd pdb iq_integrator
xint2 vdd vss g2_ip g2_in g2_qp g2_qn g1_ip g1_in g1_qp g1_qn vbp vbst vcasc pd pdb iq_integrator

xoutput vdd vss g2_ip g2_in g2_qp g2_qn outp_i outn_i outp_q outn_q vbp vcasc pd pdb output_stage

.ends dhavala_iq
