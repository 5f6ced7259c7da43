Design review
=============

The plan was read against the specification before any circuit was drawn, and each
case was worked through at typical and at the corners. A second, independent reading
followed, with the first cut's own choices (G-node injection, coupling scheme, unit
devices) in front of it, and a third set of cases came from a later reading of the
plan. Each row gives the failing case, its severity, the fix or the reason for none,
and the run that covers it. Run results are in ``doc/design_notes.md``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - X-node excess phase: about 150 fF on X at gm1 of 60 uS puts a pole near 64 MHz,
       and the k = 4 couplings turn its 1.8 degrees of lag into a fall of d from 0.70 to 0.58.
     - serious
     - Couplings land on the partner's G node, not on X, so X carries only the
       follower and the shunt drain (X pole near 300 MHz) and the copies are gated by G
       directly. The lag that remained was in the long-channel copies themselves (see
       the second review, item 1).
     - ``ac`` bench (bandwidth at codes 0 and 15 printed), ``loop`` bench
   * - 2
     - THD in moderate inversion at gm/Id of 13: a half-quiescent swing moves the shunt
       gm by far more than the square-law estimate.
     - serious
     - Measured first at typical: -57.6 dB at tt and -56.5 dB at ff_hot. No fallback needed.
     - ``thd`` bench at every corner
   * - 3
     - Trim range short at a crossing (0.60 to 1.35 times I0 reaches only 1.27 times gm).
     - serious
     - Table widened to I0 = 2.4 uA x (0.55 + 0.065 code), see the third set, case 1.
     - ``ac`` bench at the corners; crossings run outside CI
   * - 4
     - Wake boost by a fixed delay moves 30 % or more over corners.
     - serious
     - Boost ended by a replica half in bias at a fraction of its quiescent shunt
       current, latched until the next power-down.
     - ``wake`` and ``startup`` benches at every corner
   * - 5
     - Input common-mode current (about 7 uA a resistor) would shift the integrators by
       up to 40 % if a single sensor copy were used.
     - serious
     - Pair 1 gets only r (Is_p - Is_n): a PMOS copy of one sensor against an NMOS copy
       of the other.
     - ``ac`` and ``thd`` at input common mode 0.8 and 1.0 V, run outside CI
   * - 6
     - Common mode latches: with NMOS copies beside fixed PMOS sources every coupling
       is a sink in common mode, and the common-mode matrix has eigenvalues at +3.41 and
       +1.99 w_u.
     - serious
     - Every coupling is an NMOS copy of one half against a PMOS copy of the source
       pair's common mode, so it carries no common mode at all.
     - ``wake`` bench at every corner, which prints two G levels at 5 us; no k-branch
       imbalance is seeded there, and only the ``ac`` bench runs the 20 mismatch seeds
   * - 7
     - Follower cut-off at the THD tone when couplings land on X.
     - serious
     - Removed by G-node injection: the follower carries only I0 + x, so no 3 I0 bias
       is needed.
     - ``thd`` bench
   * - 8
     - No headroom for cascoded copies into X near 0.2 V.
     - serious
     - Copies drain into G nodes near 0.65 to 0.74 V; X sits at 0.25 to 0.29 V at code 7 (bias block deck).
     - operating points in the block decks
   * - 9
     - Supply recount: 56.4 I0 in the integrators and about 290 uA in all.
     - serious
     - Recounted for the chosen scheme: about 56 I0 in both integrators (140 uA at
       code 7); the supply bench reads 244.9 uA in all at tt.
     - ``supply`` bench at the code its own search picks
   * - 10
     - Output pole at 3.2 MHz with a 100 kohm load against the pin's 100 kohm.
     - moderate
     - 18 kohm res_high_po loads, pole near 9 MHz with the pin load.
     - ``ac`` bench; output stage block deck
   * - 11
     - Flicker and mismatch at short L, k = 4 multiplies copy offsets.
     - serious
     - Shunts and copies at L = 3 um, W x L of 10.5 um2; PMOS at L = 2 um or more.
     - ``noise`` bench; ``ac`` over 20 seeds
   * - 12
     - vi_input FVF loops with 27 to 38 degrees of phase margin, and iref drawing
       10 uA in power-down.
     - moderate
     - A 53 fF lead capacitor from each pin to its sensor's G node; a series switch
       opens iref in power-down.
     - ``loop`` bench; ``supply`` bench counts vdd and iref

Second review, with the first cut's choices
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PMOS-mirrored copies in the differential path of every coupling lag 5 to 7
       degrees at 2 MHz; the k = 4 gain turns that into a bandwidth of 0.86 to 0.89 MHz
       and 1.1 to 1.4 dB of peaking.
     - serious
     - The PMOS copy carries only the source pair's common mode; the differential
       signal goes through NMOS copies gated by G. Adopted before the first netlist ran.
     - ``ac`` bench bandwidth at every corner
   * - 2
     - vbp charged from vdd by I0 alone reaches 2 % in 1.3 to 2.4 us with 2 pF on the
       line, over the 1 us start-up row.
     - serious
     - bias drives vbp from four PMOS-unit diodes at 4 I0 and vbst from its own 8 I0
       DAC copy; the block deck settles vbp in 0.41 to 0.65 us.
     - ``startup`` bench at every corner, vdd ramp and pd release
   * - 3
     - Ending the boost at 90 % of I0 leaves about 5 ns for the latch and driver; a
       replica 20 % off leaves G 100 mV out and wake over 5 us at ss_cold.
     - serious
     - The replica is a full-size half with the integrator's shunt and a capacitor
       matched to a half's; it tracked a stand-in half within 1 % in the bias block
       deck. Wake-up in the sign-off run is 3.49 to 3.71 us.
     - ``wake`` bench at every corner
   * - 4
     - Dynamic range about 48 to 49 dB with the kit's measured noise densities (2.36 x
       4kT gm for the NMOS unit); the input copies carry the resistors' DC current.
     - serious
     - Measured: 50.4 dB at tt and 49.4 dB at ff_hot at first. vi_input's image path
       was made 1:1 and the output copy doubled, which gives 51.3, 51.5 and 50.4 dB at
       tt, ss_cold and ff_hot. The margin at ff_hot is thin.
     - ``noise`` bench at every corner
   * - 5
     - Headroom of NMOS cascodes into PMOS diodes at ss_cold (27 mV above Vdsat), and
       shunt margin of 77 mV at ff_hot.
     - moderate
     - Output mirror in pfet_01v8_lvt; integrator image branches removed by item 1;
       X moved to 0.25 to 0.29 V by bias.
     - block decks' Vds - Vdsat prints

Third set of cases
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The old trim table cannot bring fc down to 2 MHz when cold with low
       capacitance: gm follows I0 to about the 0.65 power, so code 0 gives 0.756 of
       nominal gm, and a fast process adds 3 %.
     - serious
     - Table I0 = 2.4 uA x (0.55 + 0.065 code), code 7 nominal. At ff, -40 C,
       1.98 V with res and cap low the search picks code 0 at 1.946 MHz. The top end
       is now the short one: ss at 85 C with res and cap high needs code 15 and reaches
       1.902 MHz, a thin margin recorded in the design notes.
     - ``make crossings`` (four crossings, recorded in the design notes)
   * - 2
     - The THD fallback (I0 = 3 uA, C = 8 pF) exceeds the 300 uA supply row.
     - moderate
     - Not needed: THD is -57.6 dB at tt and -56.5 dB at ff_hot with I0 near 2.4 uA and C near 11 pF.
     - ``thd`` and ``supply`` benches
