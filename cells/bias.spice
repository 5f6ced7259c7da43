* dhavala-iq bias: reference, trim DAC, bias lines, power-down and wake boost

.subckt bias vdd vss iref pd trim0 trim1 trim2 trim3 vbp vcasc vbst pdb

* pdb driver, about 0.5 pF of switch gates
xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpdb pdb vss 20f $ wire estimate

* reference input
* The series switch is a pfet in its own well, tied to the pin. An nfet with its
* source on nref runs out of gate drive at ss_cold, and a well on vdd would be
* forward biased when the pin floats up to a bench rail above vdd in power-down.
* It is lvt so that the pin sits about 0.15 V above nref at ss_cold. A standard pfet
* needs its own Vsg at 10 uA and held the pin at 1.26 V at ss_cold, which left less
* than the 0.5 V that a cascoded reference needs. L = 1 keeps its power-down leakage
* near 10 nA hot.
xiref_switch nref pd iref iref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pin about 0.87 V at ss_cold
xnref_clamp nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 16 DAC units at 0.625 uA, moderate inversion for matching
xref_diode1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode3 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode4 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode5 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode6 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode7 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode8 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode9 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode10 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode11 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode12 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode13 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode14 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode15 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_diode16 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
cnref nref vss 30f $ wire estimate

* temperature share
* The trim reference is a fixed current less Vbe/R. The shunt's gm/Id falls with
* temperature and the MIM rises with the res corner, so both want an I0 that rises
* hot and with the res corner, and a subtracted Vbe/R does both.
xshare_sink pnp_bias nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one unit, 0.625 uA into the PNP
xshare_diode pnp_bias pnp_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_pullup pnp_bias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshare_source vbe_level pnp_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_level vbe_level vbe_level emitter vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so that the PMOS above keeps 0.2 V at ss_cold
xshare_pnp1 vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xshare_pnp2 vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xshare_pnp3 vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xshare_pnp4 vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xshare_clamp vbe_level pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three followers at the level device's density, so that the resistor sees Vbe
xshare_follower1 share_gate vbe_level share_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_follower2 share_gate vbe_level share_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_follower3 share_gate vbe_level share_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_resistor1 share_source share_r1 vss sky130_fd_pr__res_high_po w=0.69 l=165 $ four segments, about 290 kohm in all
xshare_resistor2 share_r1 share_r2 vss sky130_fd_pr__res_high_po w=0.69 l=165
xshare_resistor3 share_r2 share_r3 vss sky130_fd_pr__res_high_po w=0.69 l=165
xshare_resistor4 share_r3 vss vss sky130_fd_pr__res_high_po w=0.69 l=165
* The follower drains into an lvt diode, wide for a low Vsg, to keep 0.13 V across the
* followers at ss_cold with 0.8 V on the resistor.
xshare_mirror share_gate share_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshare_copy ptrim share_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshare_gate_pullup share_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cshare_source share_source vss 10f $ wire estimate

* trim reference
* ptrim carries 7 nref units less the Vbe/R share (2.2 uA at tt, 1.2 to 2.9 uA over
* the corners and crossings), copied 1:1 into 6 DAC units.
xtrim_sink1 ptrim nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim_sink2 ptrim nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim_sink3 ptrim nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim_sink4 ptrim nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim_sink5 ptrim nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim_sink6 ptrim nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim_sink7 ptrim nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim_diode ptrim ptrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim_pullup ptrim pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim_copy ntrim ptrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim_diode1 ntrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xntrim_diode2 ntrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xntrim_diode3 ntrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xntrim_diode4 ntrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xntrim_diode5 ntrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xntrim_diode6 ntrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xntrim_clamp ntrim pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cntrim ntrim vss 30f $ wire estimate

* trim inverters
xtrim0_inv_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_inv_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_inv_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1_inv_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_inv_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2_inv_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_inv_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim3_inv_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit gate lines
* The DAC is switched at its gates, so that its drains stay on vbp and every
* branch sees the same Vds.
xbit0_pass ntrim trim0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit0_clamp bit0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cbit0 bit0 vss 10f $ wire estimate
xbit1_pass ntrim trim1 bit1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1_clamp bit1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cbit1 bit1 vss 10f $ wire estimate
xbit2_pass ntrim trim2 bit2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_clamp bit2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cbit2 bit2 vss 10f $ wire estimate
xbit3_pass ntrim trim3 bit3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_clamp bit3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cbit3 bit3 vss 10f $ wire estimate

* vbp DAC
* The DAC sinks 4 I0 from the vbp diode in units of ntrim/6: a base of 16 units and
* binary bits of 2.7 to 21.6 units by area (W = 4.05 devices), so I0 = ntrim x (16 + 2.7 code) / 24
* by area. The kit's width bins make a W = 4.05 unit carry about 3.1 base units, so the
* simulated law is nearer (16 + 3.1 code) / 24, and the trim search reads fc, not the law.
* The table has to span the MIM corner and the resistor corner apart, because the
* Vbe/R share follows the resistor while fc follows the MIM. Over the locked corners
* and the crossings with the extracted pair the needed I0 spans 2.9 to 1, and the
* table spans 3.9 to 1 at tt, so a step is about 8 % of I0 near its middle (bias block
* deck) and 3.8 % of fc between codes 7 and 8 (the datasheet's trim table).
xvbp_base1 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base2 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base3 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base4 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base5 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base6 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base7 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base8 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base9 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base10 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base11 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base12 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base13 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base14 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base15 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_base16 vbp ntrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbp_bit0_1 vbp bit0 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit1_1 vbp bit1 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit1_2 vbp bit1 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit2_1 vbp bit2 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit2_2 vbp bit2 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit2_3 vbp bit2 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit2_4 vbp bit2 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit3_1 vbp bit3 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit3_2 vbp bit3 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit3_3 vbp bit3 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit3_4 vbp bit3 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit3_5 vbp bit3 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit3_6 vbp bit3 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit3_7 vbp bit3 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68
xvbp_bit3_8 vbp bit3 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=4 ad=1.1745 as=1.1745 pd=8.68 ps=8.68

* vbp diode, four PMOS units at 4 I0 so that the 2 pF line settles within 0.7 us
xvbp_diode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbp_diode2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbp_diode3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbp_diode4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbp_pullup vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbp vbp vss 50f $ wire estimate

* vcasc current, 1.25 uA from two units into one PMOS unit, mirrored to 5 uA
xfix_sink1 fix_gate nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfix_sink2 fix_gate nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfix_diode fix_gate fix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix_pullup fix_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_source1 vcasc fix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix_source2 vcasc fix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix_source3 vcasc fix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfix_source4 vcasc fix_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cfix_gate fix_gate vss 10f $ wire estimate

* vcasc generator
* The fixed 5 uA runs into one long nfet diode, so that the X level is its Vgs less a
* follower's Vgs at I0, with no resistor in it. The diode is in strong inversion and
* the follower in moderate inversion, so the X level rises hot, as the shunt's Vdsat
* does (about 0.24 V cold to 0.30 V hot at the chosen codes).
xcasc_diode vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcasc_clamp vcasc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvcasc vcasc vss 50f $ wire estimate

* power-on hold
* While vdd is too low for the PMOS bias, the comparator node has no pull-up and
* reads as a trip, which set the latch during a supply ramp with pd low. The latch
* is held clear until a PMOS unit on vbp outruns one nref unit, which is after the
* comparator's own reference has pulled cmp high.
xalive_source alive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xalive_sink alive nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xalive_clamp alive pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xalive_delay alive vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 20 ns behind cmp
xdead_n dead alive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdead_p dead alive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost latch, set by the replica comparator and cleared by pd or dead
xtrip_n trip cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrip_p trip cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_b_na done_b trip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_b_nb done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_b_pa xdone_b_stack trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_b_pb done_b done xdone_b_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_na done pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_nb done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_nc done dead vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_pa xdone_stack pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_pc xdone_stack2 dead xdone_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_pb done done_b xdone_stack2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_hold done vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdone_b_lift done_b vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* The boost is released from a buffered done, so that the comparator is reset only
* after the latch has settled. Without the buffer the latch drops the set at ss_cold.
xdone_inv_n done_inv done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_inv_p done_inv done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_buf_n done_buf done_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdone_buf_p done_buf done_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_na boost_on done_buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_nb boost_on pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_pa xboost_stack done_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_pb boost_on pd xboost_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_inv_n boost_off boost_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost_inv_p boost_off boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbst driver
* 32 nref units (20 uA) into eight PMOS units, so that every boost unit carries
* 2.5 uA whatever the code. A boost that followed I0 was slowest cold with low
* capacitance, where the trim picks the lowest I0. It is switched at its gates,
* because a drain switch kicks nref (and vbp) by about 20 mV at the end of the boost.
xvbst_base_pass nref boost_on vbst_base vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvbst_base_clamp vbst_base boost_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cvbst_base vbst_base vss 10f $ wire estimate
xvbst_base1 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base2 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base3 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base4 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base5 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base6 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base7 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base8 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base9 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base10 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base11 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base12 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base13 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base14 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base15 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base16 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base17 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base18 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base19 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base20 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base21 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base22 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base23 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base24 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base25 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base26 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base27 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base28 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base29 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base30 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base31 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_base32 vbst vbst_base vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbst_diode1 vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbst_diode2 vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbst_diode3 vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbst_diode4 vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbst_diode5 vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbst_diode6 vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbst_diode7 vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbst_diode8 vbst vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbst_pullup vbst boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the boost within 10 ns
cvbst vbst vss 50f $ wire estimate

* wake replica, one integrator half at full size
* Its PMOS unit on vbp hangs on a switched copy of vbp, so that the replica is
* off once the boost has ended and costs no current.
xrep_gate_pass vbp boost_on vbp_rep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrep_gate_pullup vbp_rep boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrep_source g_rep vbp_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_boost1 g_rep vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_boost2 g_rep vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_boost3 g_rep vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_boost4 g_rep vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_boost5 g_rep vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_boost6 g_rep vbst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_cap g_rep vss sky130_fd_pr__cap_mim_m3_1 w=71.96 l=71.96 $ 10.4 pF, a half's 10.7 pF less the replica's own gates
xrep_follower g_rep vcasc x_rep vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_shunt x_rep g_rep vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=3 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ the integrator's shunt
xrep_g_clamp g_rep boost_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_x_clamp x_rep pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cg_rep g_rep vss 30f $ wire estimate
cx_rep x_rep vss 20f $ wire estimate

* replica comparator
* The copy is 1.4 times the shunt, so it trips statically at 71 % of I0. The
* comparator and latch delay then end the boost at 89 to 103 % of I0 (bias block deck at
* tt, ss_cold and ff_hot).
xcmp_copy cmp g_rep vss vss sky130_fd_pr__nfet_01v8 w=4.9 l=3 ad=1.421 as=1.421 pd=10.38 ps=10.38
xcmp_reference cmp vbp_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_pullup cmp boost_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
