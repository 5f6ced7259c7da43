* datasheet_supply_split: supply current of each block at the trimmed code, from a transient

* The top's wiring again, with a 0 V meter in each block's vdd. A test holds its
* instance lines to cells/dhavala_iq.spice apart from the metered vdd nodes.
.subckt dhavala_iq_metered vdd vss inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q pd trim0 trim1 trim2 trim3 iref

vmeter_bias vdd vdd_bias 0
vmeter_input vdd vdd_input 0
vmeter_int1 vdd vdd_int1 0
vmeter_int2 vdd vdd_int2 0
vmeter_output vdd vdd_output 0

xbias vdd_bias vss iref pd trim0 trim1 trim2 trim3 vbp vcasc vbst pdb bias

xinput vdd_input vss inp_i inn_i inp_q inn_q g1_ip g1_in g1_qp g1_qn vbp vcasc pd pdb vi_input

xint1 vdd_int1 vss g1_ip g1_in g1_qp g1_qn g2_in g2_ip g2_qn g2_qp vbp vbst vcasc pd pdb iq_integrator
xint2 vdd_int2 vss g2_ip g2_in g2_qp g2_qn g1_ip g1_in g1_qp g1_qn vbp vbst vcasc pd pdb iq_integrator

xoutput vdd_output vss g2_ip g2_in g2_qp g2_qn outp_i outn_i outp_q outn_q vbp vcasc pd pdb output_stage

.ends dhavala_iq_metered

* The fixture's sources and loads again around the metered top, because the fixture
* itself instantiates the plain top. A test holds these lines to benches/fixture.spice.
.param input_cm = {vdd/2}

vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

.param iref_ua = 10
.param iref_compliance = 0.2
bref vdd ref_meter i = {iref_ua * 1e-6} * min(1, max(0, (v(vdd) - v(ref_meter)) / {iref_compliance}))
vref_meter ref_meter iref 0

vpd pd_source 0 dc 0 pulse(0 0 1u 1n 1n 1 2)
rpd pd_source pd 1k

vtrim0 trim_source0 0 0
vtrim1 trim_source1 0 0
vtrim2 trim_source2 0 0
vtrim3 trim_source3 0 0
rtrim0 trim_source0 trim0 1k
rtrim1 trim_source1 trim1 1k
rtrim2 trim_source2 trim2 1k
rtrim3 trim_source3 trim3 1k

vcm cm 0 {input_cm}
vsource_ip source_ip cm dc 0 ac 0.5 0 sin(0 0 2e6 0 0 0)
vsource_in source_in cm dc 0 ac 0.5 180 sin(0 0 2e6 0 0 180)
vsource_qp source_qp cm dc 0 ac 0.5 -90 sin(0 0 2e6 0 0 -90)
vsource_qn source_qn cm dc 0 ac 0.5 90 sin(0 0 2e6 0 0 90)
rsource_ip source_ip inp_i 1k
rsource_in source_in inn_i 1k
rsource_qp source_qp inp_q 1k
rsource_qn source_qn inn_q 1k

xdut vdd 0 inp_i inn_i inp_q inn_q outp_i outn_i outp_q outn_q pd trim0 trim1 trim2 trim3 iref dhavala_iq_metered

cload_pi outp_i 0 1p
rload_pi outp_i 0 100k
cload_ni outn_i 0 1p
rload_ni outn_i 0 100k
cload_pq outp_q 0 1p
rload_pq outp_q 0 100k
cload_nq outn_q 0 1p
rload_nq outn_q 0 100k

.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames

* A transient, as in the supply bench, because a plain operating point can leave the
* wake latch in the wrong state. The post averages the last microsecond.
tran 10n 5u
let bias_a = i(v.xdut.vmeter_bias)
let input_a = i(v.xdut.vmeter_input)
let int1_a = i(v.xdut.vmeter_int1)
let int2_a = i(v.xdut.vmeter_int2)
let output_a = i(v.xdut.vmeter_output)
let iref_a = i(vref_meter)
let pins_a = -i(vcm)
let supply_a = -i(vsupply)
wrdata supply_split.txt bias_a input_a int1_a int2_a output_a iref_a pins_a supply_a
.endc

.end
