* quiet integrators whose leapfrog outputs land on each place's G, for the ac runs

* Their small DC error moves the shunts' operating point and so w_u: without them the
* model read fc 1.6 % high at ff_hot. They stay out of the noise runs, where their
* noise would land on G twice.
xquiet_a vdd 0 qa_ip qa_in qa_qp qa_qn a_ip a_in a_qp a_qn vbp vbst vcasc pd pdb iq_integrator
xquiet_b vdd 0 qb_ip qb_in qb_qp qb_qn b_in b_ip b_qn b_qp vbp vbst vcasc pd pdb iq_integrator
