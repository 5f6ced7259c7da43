# dhavala-iq

dhavala-iq is a current-mode polyphase channel filter on SKY130 for the low-IF
receiver of a duty-cycled 2.4 GHz radio. It passes a 1 MHz channel centred at +2 MHz
and rejects the image at -2 MHz. Every integrator is a flipped-voltage-follower (FVF)
current-sensor cascode mirror with its capacitor on the shunt device's gate, so
tau = C/gm, and the shift to the IF comes from cross-coupled I/Q copies of gain
k = 4. There is no compensation node and no common-mode feedback loop, so the filter
is awake a few microseconds after power-down is released.

```
            +----------+  u   +---------+  x1  +---------+  x2  +--------------+
inp/inn_i --|          |----->|  iq     |----->|  iq     |----->|              |-- outp/outn_i
            | vi_input |      |  integ  |<-----|  integ  |      | output_stage |
inp/inn_q --|          |----->|  pair 1 |  x2  |  pair 2 |----->|              |-- outp/outn_q
            +----------+      +---------+      +---------+      +--------------+
                 ^                 ^                ^                  ^
                 +---- bias: iref, trim[3:0], pd, pdb, vbp, vcasc, wake boost
```

## Results

Every figure below comes from `signoff run signoff/dhavala_iq.toml --release` with
the drawn integrator pair extracted by Magic (capacitance only) in both instances and
the other three blocks as schematics with junction areas and estimated wire loads.
signoff's own tables call these rows "met on the schematic", because kind models has
no other word for them. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), and each
corner picks its own trim code (4, 5 and 4).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| centre frequency (MHz) | 1.9 to 2.1 | 1.964 | 2.027 | 2.059 | met |
| bandwidth (MHz) | 0.95 to 1.05 at tt, 0.9 to 1.1 | 0.989 | 1.009 | 1.044 | met |
| image rejection at -2 MHz (dB) | 25 or more | 36.1 | 35.5 | 35.8 | met |
| image rejection, worst of 20 mismatch seeds at tt (dB) | 22 or more | 29.7 | | | met |
| wake-up to 1 % of the tone's envelope, worse of 50 mV and the half-quiescent tone (us) | 5 or less | 3.91 | 3.86 | 3.43 | met |
| supply current at the trimmed code (uA) | 300 or less at tt | 254.5 | | | met |
| power-down current, vdd and iref (uA) | 2 or less | 0.0013 | 0.0007 | 0.032 | met |
| THD at the half-quiescent tone (dB) | -40 or less | -58.0 | -59.6 | -56.0 | met |
| dynamic range, an estimate from .noise (dB) | 50 or more | 52.9 | 53.2 | 52.6 | met |
| worst FVF loop phase margin (deg) | 60 or more | 85.2 | 85.1 | 85.5 | met |
| bias start-up to 2 % of I0 (us) | 1 or less | 0.40 | 0.47 | 0.38 | met |
| model centre frequency against the transistors, at the model's code (%) | 3 or less | 0.26 | 0.29 | 0.26 | met |

The same run prints figures that no locked row judges. The wake-up from a supply
ramp with pd held low reads 3.60, 3.63 and 3.06 us after vdd reaches 1.62 V, and the
common mode of each integrator decays to 1 % of a current step in 1.26 to 1.34 us.
The stretch rows read 52.9 dB of dynamic range (56 wanted, missed) and 36.1 dB of
image rejection (33 wanted) at tt. Both planted circuit faults were caught.

Longer records are make targets, run outside CI on the same drawn pair and recorded
in `doc/design_notes.md`: 100 mismatch seeds at tt (`make mismatch`, worst image
rejection 26.8 dB, median 34.1 dB), the 20 CI seeds on the transient benches
(`make mismatch_transient`), eight crossings of the specification's ranges
(`make crossings`, every row met, fc 1.964 to 2.059 MHz with codes 1 to 9 over the
crossings and corners) and the model's records below. `signoff/pending` lists what
is open, and CI prints it.

## How it works

Each complex integrator holds four FVF halves (I and Q, each a pseudo-differential
pair). Every coupling current lands on the partner half's G node, where the follower
and the shunt's gate meet, so the follower carries only I0 + x and the X node barely
moves. A coupling is an NMOS copy of one source half against a PMOS copy of the
source pair's common mode. It carries r (x_cm - x_half), which holds no DC and no
common mode, so the common mode of every integrator decays at its natural loss and
the slow PMOS mirrors never sit in the differential path.

The coefficients below are the model bench's fit at tt, code 4, in `signoff run --release` (extracted pair,
first integrator, I half; the other halves are within about 1 %).

| coefficient | fitted | made by |
|---|---|---|
| w_u | 2 pi x 0.493 MHz | shunt gm (35.2 uS at 2.62 uA) over 11.36 pF at G (10.2 pF of MIM, the rest gates, wiring and m4 over the MIM) |
| k | 3.97, lag 1.1 ns (0.8 degrees at 2 MHz) | four shunt-sized copies (L = 3 um) and their cascode |
| d | 0.769, 0.714 at 2 MHz once the k lag is counted | natural loss of 1 less a loss-cancel copy of 0.226 from the opposite half |
| g12, g21 | 0.718 each, lag 1.8 ns | leapfrog copies; the top wires pair 1 to pair 2 crossed (+g) and pair 2 back straight (-g), so one integrator cell serves both |

The unit current is set by a trim reference, ptrim, which is seven iref/16 units
less a PNP's Vbe across a res_high_po resistor. The subtracted share falls as the
die heats, so ptrim rises where the shunts' gm/Id falls. The 4-bit table is
I0 = ptrim (16 + 2.7 code) / 24, with trim3 the MSB, and the code is chosen per part
at its operating supply. The table spans 2.9 to 1 in I0 because the resistor and the
MIM have separate corners: the share follows the resistor while fc follows the MIM.
A step is about 10 % of I0 near the middle of the table, which moves fc by about 5 %.

The followers' gates sit on vcasc, a fixed 5 uA into one long nfet diode, so the X
level of every FVF is that diode's Vgs less a follower's Vgs at I0. It holds 0.24 to
0.30 V at the chosen codes and rises hot with the shunts' Vdsat, with no resistor in
it, so the shunts stay in saturation at the large I0 that a high MIM corner needs.

In power-down every current source is off, the G nodes are pulled to vss and the
iref path is opened. After pd falls, or after the supply comes up with pd low, bias
runs six boost units (2.5 uA each, from 32 fixed iref units) into every G node until
a full-size replica half's shunt current, copied 1.4 times, overtakes one PMOS unit,
then latches the boost off. A dead signal holds the latch clear until vbp can carry
current, so a supply ramp with pd low always runs the boost.

## Model

`dhavala_iq/model.py` is a state-space model of the whole filter whose states are
the four differential G voltages and the two outputs. Each G row is the current
balance at that node, c s v = u - gm d v -+ k gm' (1 - s tk) v' plus the leapfrog
current -g gm (1 - s tf) v of the other integrator, with its own gm, c, loss d, k,
leapfrog gain g and copy lags for every I and Q half of each integrator, a
transconductance for each half of the input converter, a gain and pole for each half
of the output stage, and the noise density of every block.

Nothing in it is typed in. The model bench (`[[bench]] model`, a command that signoff
runs at every corner) simulates each block in its place with the netlists signoff
hands it, so the drawn pair is fitted from its extracted netlist: test currents into
an integrator's G with the input converter or the output stage on it, the input
converter into sources at the G level, and the output stage driven from such sources
(`benches/model/`). The G rows are linear in their parameters, so each half is a
least-squares solve over 1 to 3 MHz (0.01 % misfit on the G rows, 1.3 % on the output stage's one-pole fit, which the bench prints as model_fit_residual_pct). The shunt's gm and I0 come from
a probe device at the half's G and X levels. The bench fits all 16 codes, picks the
code whose model fc is nearest 2 MHz, runs the whole transistor filter's ac at that
code and prints `fc_error_pct` with the model's and the transistors' bandwidth and
image rejection.

| figure, `signoff run signoff/dhavala_iq.toml --release`, bench model | tt | ss_cold | ff_hot |
|---|---|---|---|
| code | 4 | 5 | 4 |
| fc, model / transistors (MHz) | 1.959 / 1.964 | 2.021 / 2.027 | 2.054 / 2.059 |
| bandwidth, model / transistors (MHz) | 0.991 / 0.989 | 1.012 / 1.009 | 1.044 / 1.044 |
| image rejection, model / transistors (dB) | 36.08 / 36.08 | 35.54 / 35.55 | 35.83 / 35.83 |
| dynamic range, model / noise bench (dB) | 52.8 / 52.9 | 53.2 / 53.2 | 52.5 / 52.6 |

Outside CI the model runs two long records (`doc/design_notes.md`). Its fc at every
code stays within 0.9 % of the ac bench's at the three corners and the eight
crossings, and it picks the same code in every case (`make model_trim`). Over 10,000
draws with the spreads of the 20 CI seeds (`make model_mismatch`), its image
rejection has a median of 34.1 dB and a 1st percentile of 26.8 dB, against 34.1 and
27.1 dB over the 100 transistor seeds of `make mismatch`, and one draw in 10,000
falls under 22 dB.

The model's dynamic range integrates its output noise density over 1.5 to 2.5 MHz
and takes the tone that swings the most driven shunt to half its I0, as the noise
bench does. The integrator's G noise is referred to equal densities in its I and Q
halves, because near the passband either half's noise reaches both G voltages.

## Layout

The integrator pair is drawn by `layout/iq_integrator.tcl`, a Magic script that
places the kit's device generators and paints the wiring, and `make layout` writes
the cell to `build/layout/`. It is 162.6 um x 269.6 um (43,843 um2): two stacks of
transistor rows under a 4 x 4 array of 35.5 um MIM units. Each half's shunt shares a
common-centroid row with the copies that its G node drives, the sources, boosts and
common-mode images are common-centroid across the four halves, and the MIM array is a
Latin square in which every half has one unit in each row and column. The floorplan,
matching patterns and extracted figures are in `doc/layout.md`.

![iq_integrator layout](doc/iq_integrator_layout.png)

## Ports

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| inp_i, inn_i, inp_q, inn_q | in | mixer outputs through 1 kohm, common mode vdd/2 (0.8 and 1.0 V were run at tt); each pin takes about 6 uA into a 100 kohm res_high_po, and leakage only in power-down (vi_input block deck) |
| outp_i, outn_i, outp_q, outn_q | out | each into 1 pF and 100 kohm to vss; about 61 mV DC at tt (output_stage block deck), differential gain set by 18 kohm loads |
| pd | in | power-down, active high |
| trim0 to trim3 | in | static trim code, trim3 the MSB |
| iref | in | 10 uA from the bench's reference; the pin floats to that reference in power-down. Any error in iref moves ptrim by about twice as much, and the trim takes it up |

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block (`vi_input`, `iq_integrator`, `output_stage`, `bias`) and the top `dhavala_iq`, which only wires them |
| `benches/` | plain ngspice decks, one a bench, around a shared fixture (1 kohm sources, 1 pF and 100 kohm loads, the reference and real pd edges); `benches/block/` holds each block's own deck and `benches/model/` the model bench's block runs |
| `dhavala_iq/` | the measurement code (passband, image rejection, THD, envelope settling, noise, loop gain, the datasheet's figures), the state-space model, its fit and bench, and the model's long records |
| `tests/` | tests of the measurement code and the model; `tests/cases/` holds their inputs, written by `make cases`; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (`dhavala_iq.toml` for the whole filter, `iq_integrator.toml` for the drawn pair), their locked limits and the pending list |
| `layout/` | the Magic script that draws iq_integrator and the script that renders `doc/iq_integrator_layout.png` |
| `runs/` | configurations outside CI: the crossings (`make crossings`), the long mismatch records (`make mismatch`, `make mismatch_transient`, `make model_mismatch`) and the datasheet's runs (`make datasheet`) |
| `doc/` | the datasheet (`doc/datasheet.md`, with its generated figure table and plots in `doc/datasheet/` and their script `doc/datasheet.py`), the design review, the design notes, the layout notes and the layout picture |

## Running

The project needs the `signoff` command, which is its sign-off: only a last line of
SIGNOFF PASS is signed off. It also needs ngspice 45, Magic (with netgen and KLayout,
which signoff runs for DRC and LVS), the SKY130 kit under `$PDK_ROOT`, and Python 3.11
with numpy, pytest and matplotlib, which the make targets install.

```
make layout  # draws the integrator pair into build/layout/
make ac      # the whole filter's ac bench at tt: fc, bandwidth, image rejection and trim code
make test    # the measurement code's tests
```

`make bench BENCH=thd CORNER=ss_cold` runs any bench at any corner, and `make signoff`
runs the whole filter's sign-off. `make crossings`, `make common_mode`, `make mismatch`,
`make mismatch_transient`, `make model`, `make model_mismatch` (after `make mismatch`)
and `make model_trim` run the records outside CI (`JOBS=4` by default), whose results
are in `doc/design_notes.md`. `make datasheet` runs the datasheet's simulations and
redraws its plots (it installs matplotlib, and its spread plot reads the records of
`make mismatch` and `make model_mismatch`), and `make render` redraws the layout
picture. CI
(`.ci/run`) runs the tests, draws the layout, prints `signoff/pending` and runs
`signoff run` on every configuration in `signoff/`. That run also plants two circuit
faults in a copy of the project, and each must fail its row: the leapfrog sign slip
(bandwidth_typical) and one k copy missing in each Q half (image_rejection). A MIM
unit strapped to the wrong G node is the layout fault of `iq_integrator`, and LVS
catches it. `signoff run --release` on both configurations ended with these last
lines:

```
SIGNOFF PASS dhavala_iq: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS iq_integrator: 6 passed; not applicable: lef, rebuilt, goals
```

Only SIGNOFF PASS is signed off, and `signoff/pending` is empty.
