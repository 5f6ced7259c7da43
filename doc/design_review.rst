Design review
=============

The plan was read against the specification before any circuit was drawn, and each
case was worked through at typical and at the corners. A second, independent reading
followed, with the first cut's own choices (G-node injection, coupling scheme, unit
devices) in front of it, and a third set of cases came from a later reading of the
plan. A fourth set came with the corners, mismatch and the drawn integrator pair,
and its last rows come from an independent reading of the new trim law, the
power-on hold and the floorplan by a reviewer who had no part in them. Each row
gives the failing case, its severity, the fix or the reason for none, and the run
that covers it. Run results are in ``doc/design_notes.md``.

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
     - The k, leapfrog and loss-cancel copies drain into G nodes near 0.65 to 0.74 V. The
       common-mode copies drain into their common-mode diode instead, a PMOS Vgs below
       vdd, and their cascodes hold the least headroom of the signal path. X sits at 0.25
       to 0.29 V at code 7 (bias block deck).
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

Fourth set: corners, mismatch and the drawn pair
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The old trim table ran out at both ends: ss, 85 C, 1.62 V, res and cap high took
       code 15 at 1.902 MHz, and ff, -40 C, 1.98 V, low took code 0.
     - serious
     - Trim reference ptrim, seven nref units less a PNP's Vbe over a res_high_po resistor,
       so that I0 rises hot. The table is I0 = ptrim (16 + 2.7 code) / 24 (see rows 2 and
       3).
     - ``make crossings``, recorded in the design notes
   * - 2
     - Dynamic range was never run at the crossings; at the cold, low-capacitance ones the
       trim picks the lowest I0 and the first run read 48.8 and 49.1 dB.
     - serious
     - A sink takes about 3 uA of the input resistor's current off vi_input's shunt and
       copies, and those devices and the PMOS image mirror run at a lower gm/Id. With the
       drawn pair every crossing reads 50.9 dB or more.
     - ``noise`` bench in ``make crossings``
   * - 3
     - Wake-up at ff, -40 C was 4.57 us, the closest of all to 5 us, because the boost
       followed I0.
     - moderate
     - vbst comes from 32 nref units, 2.5 uA a boost unit at every code.
     - ``wake`` bench at every corner and crossing
   * - 4
     - With pd low while vdd ramps the boost latch powered up done, so no boost ran and the
       G nodes reached 2 % about 3.1 us after the ramp.
     - serious
     - A dead signal holds the latch clear until a PMOS unit on vbp outruns one nref unit,
       with 53 fF on done and done_b.
     - ``wake`` bench (``wake_ramp_us``, timed from vdd reaching 1.62 V)
   * - 5
     - The wake bench used a 50 mV tone, 0.17 of the half-quiescent tone, and the overshoot
       that sets the 1 % time is larger at the full tone (3.70 against 3.54 us at tt).
     - moderate
     - Both levels are timed and ``wake_us`` is the worse.
     - ``wake`` bench; post tests with either level worse
   * - 6
     - The loop bench showed four of the twelve FVF loops and read the sensor nodes' C at 5
       GHz, where 2 to 6 % of loss remained. The replica's loop and the integrators' common
       mode were not shown.
     - serious
     - All eight G-node loops, the four sensors through a G-X two-port, the wake replica
       held in its boost, and a common-mode current step into every pair, timed to 1 %.
       ``loop.return_ratio`` refuses a top octave that is not a capacitor to 1 %.
     - ``loop`` bench at every corner; loop known-answer and refusal tests
   * - 7
     - Start-up was judged by vbp and vcasc to 2 % of their voltage, about 23 % of I0.
     - serious
     - Probe devices read the current each line sets, judged to 2 % of I0, timed from vdd
       reaching 1.62 V or pd falling.
     - ``startup`` bench at every corner
   * - 8
     - ``signoff sim`` read the power-down current at tt (0.00085 uA) as not measured.
     - minor
     - ``powerdown_ua`` is listed in the supply bench's ``as_printed``.
     - ``supply`` bench
   * - 9
     - A mutation run of the measurement code left 19 of 52 slips uncaught.
     - moderate
     - Tests with unequal I and Q, a settling THD record, sloped noise, known phase margins
       and each bench's post on a known table; each was run once against its slip.
     - ``make test``
   * - 10
     - The worst image rejection of 100 seeds at tt was 23.3 dB, 1.3 dB over the 22 dB
       limit.
     - serious
     - A one-sigma threshold shift of every device in turn put half the mismatch image in
       the first integrator's common-mode diodes and copies and 30 to 40 % in vi_input's
       image path. One attempt (doubled common-mode devices) was counted and dropped for
       its supply; with the vi_input changes and the drawn pair the 100 seeds read 26.4 dB
       worst, while their mean moved by no more than the estimate's spread.
     - ``make mismatch``, recorded in the design notes
   * - 11
     - The tone level read the shunts' gm and Id by device name, which the extracted pair
       does not have, so THD and dynamic range gave no value with the drawn pair.
     - serious
     - Bench probes of the shunt's geometry follow each half's G and X through unity-gain
       copies.
     - ``noise``, ``thd`` and ``wake`` benches with the drawn pair
   * - 12
     - Magic counts metal4 over metal3 under every MIM top plate, about 440 fF on each G
       node, which the MIM model already holds.
     - minor
     - Left in. It makes the extracted netlist about 4 % slow, and the trim absorbs it.
     - ``ac`` bench codes with the drawn pair
   * - 13
     - Independent reading: the resistor and the MIM have separate corners. With the resistor high and
       the MIM low at ff, -40 C, 1.98 V the table took code 0 at 2.436 MHz, and with the
       resistor low and the MIM high at ss, 85 C, 1.62 V code 15 at 1.846 MHz, because
       ptrim follows the resistor and fc the MIM.
     - serious
     - The four opposite passive corners are crossings now, and the table spans 2.9 to 1
       with steps of 10 % of I0 near its middle. Every case lands within 1.961 to 2.057 MHz
       except ss, 85 C, 1.62 V with the resistor low and the MIM high, which peaks at 1.906
       MHz (code 13) with -39.9 dB of THD because the shunts leave saturation there. Open:
       a reference and an X level free of the resistor.
     - ``make crossings``; listed in ``signoff/pending``
   * - 14
     - Independent reading: the drawn pair moved ss, 85 C, res and cap high to code 15 with the table
       of the schematic.
     - moderate
     - The table's base is set for the extracted pair.
     - ``ac`` bench in ``make crossings`` with the drawn pair
   * - 15
     - Independent reading: I0 at a fixed code moves 8.4 % from 1.62 to 1.98 V (ss, -40 C, block
       deck), about 4 % of fc.
     - minor
     - None in the circuit: the trim is chosen at the operating supply. The datasheet will
       say so.
     - bias block deck
   * - 16
     - Independent reading, no fault found: brown-out dips to 0.3 to 1.4 V for 5 us, pd pulses of 1 to
       300 ns, non-monotonic and 100 us supply ramps (bias block deck), and the floorplan's
       centroids, orientations, MIM Latin square and G coupling (8 fF of net I-Q coupling
       against 11.3 pF).
     - none
     - No change.
     - bias block deck; extracted netlist

Fifth set: the signed-off filter, its benches and a new user's path
-------------------------------------------------------------------

A design review of the signed-off filter, an audit of the benches and the measurement
code, and a run through the project as a new user would make it found the cases
below. The tuning rows that came with them stand in ``signoff/pending`` until the
tuning is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fixture fed iref from a fixed 1.8 V rail whatever vdd was. At ss_cold the pin
       sits 0.36 V under a 1.62 V supply, and in the ramp cases iref flowed while vdd
       was still 0 V.
     - moderate
     - iref comes from vdd through a source whose current falls to zero over its last
       0.2 V, as a PMOS mirror's would, so it ramps with vdd. The supply bench prints
       the pin's headroom (``iref_headroom_v``), and the README and datasheet give the
       compliance that a reference needs.
     - ``supply`` bench at every corner; ``wake`` and ``startup`` ramp cases
   * - 2
     - The README said an iref error moves ptrim about twice as much. It is 4.4 uA over
       ptrim: 2.0 at tt, 2.3 at ss_cold and 3.6 at the least ptrim of the crossings, so
       about 27 % low takes ptrim to zero there.
     - moderate
     - Corrected, and the trimmed filter was run at iref 7 to 13 uA at tt and ss_cold.
       The datasheet gives the usable range.
     - ``make reference``; bias block deck for ptrim
   * - 3
     - At a fixed code fc moves from 2.027 MHz at -40 C to 1.905 MHz at 85 C and 1.865
       MHz at 85 C and 1.62 V (tt, code 4), so a part trimmed once at room temperature
       leaves the 1.9 to 2.1 MHz row hot at low supply.
     - serious
     - None in this filter. The datasheet's drift table gives fc at the code held from
       27 C and 1.8 V over temperature and supply at tt, ss and ff, with the rule for
       choosing the code again. Automatic frequency tuning will re-choose it on chip.
     - ``make drift``
   * - 4
     - A mutation run of 74 single slips in the measurement code left 25 alive.
     - moderate
     - A case for each group, with known answers: the model's tone level and noise
       density against closed forms, an ac table off quadrature with unequal I and Q
       and its peak away from 2 MHz, an image at the wrong frequency, a wake envelope
       with offset and overshoot, a fifth harmonic, a loop crossing unity twice, a lossy
       top, unequal fits, a tie in the trim pick and the garbled files.
     - ``make test``
   * - 5
     - The model fitted the second integrator's noise only and gave it to both.
     - moderate
     - The first integrator's G noise is fitted from its own .noise run.
     - ``model`` bench
   * - 6
     - Two trim searches each stepped all 16 codes, so every sample of every bench paid
       for 16 AC sweeps.
     - moderate
     - One search: a bisection over the monotonic code table and a last check of the
       neighbours, in ngspice, that every bench includes. It took 4 or 5 sweeps and
       kept the same code as the old search at the three corners and over the 20 seeds
       (24 of 24 cases, the same image rejection to every printed digit).
     - ``ac`` bench over the corners and 20 seeds, against the previous commit
   * - 7
     - The supply bench left out the current that the input resistors draw from the
       mixer's common mode (22.7 uA at tt, 28.4 uA at ff_hot).
     - minor
     - Printed as ``mixer_cm_ua`` and given as a requirement on the mixer in the README
       and the datasheet.
     - ``supply`` bench
   * - 8
     - The THD and noise benches read the I channel only, while the rows' texts name no
       channel.
     - moderate
     - Both benches measure I and Q and keep the worse. Wake reads the complex envelope,
       which the row names.
     - ``thd`` and ``noise`` benches; tests with each channel the worse
   * - 9
     - The trim search printed ``peak_db``, ``edge_low`` and ``edge_high`` without units,
       and ``wake.sp`` printed two G levels that nothing read.
     - minor
     - ``search_peak_db``, ``search_peak_hz``, ``search_edge_low_hz``,
       ``search_edge_high_hz``, ``trim_code`` and ``trim_sweeps``; the G probes went.
     - every bench's printout
   * - 10
     - The bias block deck stopped on a timestep error, its ``replica_q_us`` failed and
       its DAC law error read 24 %; the vi_input and output_stage decks ran on ideal
       stand-ins for the bias block.
     - moderate
     - Causes and fixes in the design notes. Every block deck runs the bias cell, fed as
       the fixture feeds it.
     - block decks at tt, ss_cold and ff_hot
   * - 11
     - Found by the mended bias deck: a W = 4.05 bit unit carries about 3.1 base units
       against the 2.7 it is drawn for, so I0 runs up to 11.9 % over the drawn law at
       code 15 (tt).
     - minor
     - The law as simulated is written beside the drawn one in the cell and the README.
       No row reads the law, because the trim search reads fc.
     - bias block deck
   * - 12
     - Documents had gone stale: the layout notes' fc, two output levels (61 and 63.9
       mV), a 46 mV margin that now reads 106.5 mV, and this review's row 8 on where
       the copies drain.
     - moderate
     - Every table of figures is written from its run by ``doc/results.py`` (README,
       layout notes) or ``doc/datasheet.py`` (datasheet), each figure in one place. The
       notes and row 8 are corrected.
     - ``make results``, ``make datasheet``
   * - 13
     - ``make bench BENCH=wake CORNER=typ`` emptied the last wake results and then
       failed; ``make render`` needed PYTHON_EXE set.
     - minor
     - ``make bench`` checks its names first and writes to ``build/bench/BENCH/CORNER``;
       PYTHON_EXE has a default.
     - ``make bench`` with a wrong corner
   * - 14
     - A new user could not find the datasheet, read "kind models has no other word for
       them", and did not learn that the decks run through signoff or what to include
       in a deck of their own.
     - minor
     - The README links the datasheet at its top, explains the wording, and gives the
       include list, which ran here in plain ngspice.
     - the README's include list, run in plain ngspice
   * - 15
     - The layout picture's pin labels overlapped and covered the scale bar; the wake plot
       clipped its first 2 us and showed one case of three; the spread plot's labels were
       terse; group delay, supply rejection and THD against level were missing.
     - minor
     - Redrawn, and the three curves added to the datasheet's runs.
     - ``make datasheet``, ``make render``

Sixth set: the supply count, the reference's compliance, the model bench and a receiver designer's figures
-----------------------------------------------------------------------------------------------------------

A design review of the landed filter, an audit of the benches' cost and of the tests,
and a run made as a new user would found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 32 16

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - ``supply_ua`` came from the vdd source alone. Each input pin's 100 kohm resistor
       carries about 6 uA from the mixer's common mode into the filter's vss, 22.7 uA at
       tt and 28.4 uA at ff_hot, so the row read 9 % low.
     - major
     - ``supply_ua`` and ``powerdown_ua`` count vdd, iref and the four pins, and
       ``mixer_cm_ua`` stays as its own figure. The row reads 277.2 uA at tt against the
       specification's 300 uA.
     - supply bench; ``tests/test_decks.py`` runs its measurement lines on a known circuit
   * - 2
     - No split of the supply by block, which the third-order budget needs.
     - moderate
     - A datasheet bench meters each block's vdd in a copy of the top's wiring and
       closes the parts on the whole. A test fails if the copy drifts from the top.
     - ``supply_split`` in ``runs/datasheet.toml``; ``tests/test_datasheet_sections.py``
   * - 3
     - The iref series switch, a standard pfet, held the pin at 1.264 V at ss_cold,
       0.356 V under the supply, where a cascoded PMOS reference needs about 0.5 V.
     - major
     - An lvt switch of W = 8, L = 1. The pin sits 0.747 V under the supply at ss_cold
       and at the worst crossing, and power-down stays 0.042 uA at ff_hot. nref and every
       code are unchanged.
     - supply bench at the corners and in ``make crossings``; ``make reference``
   * - 4
     - The model bench at ss_cold was CI's long pole, one ngspice process solving 160
       operating points from scratch with gmin stepping.
     - moderate
     - Later points start from a nodeset of the one before, and the codes run as four
       processes. The fitted parameters move by 8.1e-7 of their value at most. The first
       cut held three circuits a process and ran the sign-off out of memory, so each
       process now holds one.
     - model bench; the runs in ``doc/design_notes.md``
   * - 5
     - ``model_bench.py`` had no test: ``50 *`` for ``100 *`` in ``fc_error_pct`` and
       exchanged positive and image powers passed, and its dynamic range read channel 0
       only.
     - moderate
     - The figure arithmetic is a set of functions with known-answer cases, and the
       dynamic range takes the worse of I and Q.
     - ``tests/test_model_bench.py``
   * - 6
     - ``psrr_least_db`` was tested with Q worse only, a replica bias tolerance of 0.4
       passed, ``records.trim`` had no test, ``corners.worst`` was called nowhere, and
       the decks' own arithmetic (tone rms, the supply's sign and scale) had none.
     - moderate
     - Cases with the worst at either end, tolerance cases either side of 5 %, a trim
       record case, every worst pick through ``corners.worst``, and the decks'
       measurement lines in include files that tests run in plain ngspice.
     - ``tests/test_measure.py``, ``tests/test_records.py``, ``tests/test_datasheet.py``,
       ``tests/test_decks.py``
   * - 7
     - With 5 pF on each output pin the passband peak moved from 2.10 to 1.79 MHz,
       and the datasheet gave only the fixture's load.
     - moderate
     - The datasheet gives the output resistance, the response against 0.5 to 10 pF at
       the code trimmed in 1 pF, the largest load at which every row holds, and the
       output common mode that the next stage must take.
     - ``output_load`` in ``runs/datasheet.toml``
   * - 8
     - No input-referred noise or noise figure, no selectivity beyond the channel, and
       no logic levels for the trim pins.
     - minor
     - Datasheet sections from benches of their own. The trim pins' bit line is fully on
       only from 1.24 V at ss_cold, above 0.7 vdd, and the datasheet gives that level.
     - ``input_noise``, ``selectivity``, ``trim_levels`` in ``runs/datasheet.toml``
   * - 9
     - ``make setup`` failed on a distribution's python3 ("externally-managed-environment").
     - major
     - The packages go into ``build/venv``, which every make target and CI put first on
       PATH, and CI installs the venv module where it is missing.
     - ``make test`` under a plain PATH with the distribution's python3
   * - 10
     - The README placed only the schematic pair, its recipe left tables in the
       project's root, and ``make bench BENCH=response`` was refused.
     - minor
     - The README places the extracted pair and runs the recipe from ``build/plain``,
       and ``make bench`` takes the datasheet's benches.
     - the README's recipe, run in plain ngspice
   * - 11
     - Two typed figures were wrong: the trim table's span (2.9 to 1 where the bias deck
       gives 3.9 to 1) and the step in fc (5 to 6 % where the table gives 3.8 %).
     - minor
     - Both sentences are written from their runs, by ``doc/results.py`` from the bias
       block deck and by ``doc/datasheet.py`` from the trim table.
     - ``make results``, ``make datasheet``
   * - 12
     - Found while running the records: two make targets started together each redrew
       the layout, and one deleted the GDS under the other's simulations.
     - minor
     - Benches and records depend on the GDS file, which is drawn only when it is
       missing or older than its script. ``make layout`` still always redraws it.
     - the Makefile
   * - 13
     - Found after the reference switch: a new device model in bias redraws every
       later device's mismatch at the same seed. The new draws read 23.57 dB worst over
       the 20 sign-off seeds and over 100 seeds, and the model's 10,000 draws put 6
       under 22 dB.
     - moderate
     - None here. The switch cannot move the integrators' matching, and the old cell
       with its draws shifted reads 25.70 dB worst over 100 seeds, so the margin itself
       is thin. It is widened with the mismatch and headroom work that follows.
     - ``make mismatch``, ``make model_mismatch``
