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

Every figure below comes from `signoff run signoff/dhavala_iq.toml` on the schematic
(transistor netlists with junction areas and estimated wire loads; no block is drawn
yet), at tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot
(ff, 1.98 V, 85 C, res and cap low). Each corner picks its own trim code.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| centre frequency (MHz) | 1.9 to 2.1 | 1.974 | 1.982 | 1.968 | met |
| bandwidth (MHz) | 0.95 to 1.05 at tt, 0.9 to 1.1 | 0.999 | 0.992 | 1.000 | met |
| image rejection at -2 MHz (dB) | 25 or more | 36.0 | 35.7 | 36.3 | met |
| image rejection, worst of 20 mismatch seeds at tt (dB) | 22 or more | 26.0 | | | met |
| wake-up to 1 % of the tone's envelope (us) | 5 or less | 3.54 | 3.71 | 3.49 | met |
| supply current at the trimmed code (uA) | 300 or less at tt | 244.9 | | | met |
| power-down current, vdd and iref (uA) | 2 or less | 0.0009 | 0.0006 | 0.029 | met |
| THD at the half-quiescent tone (dB) | -40 or less | -57.6 | -58.6 | -56.5 | met |
| dynamic range, an estimate from .noise (dB) | 50 or more | 51.3 | 51.5 | 50.4 | met |
| worst FVF loop phase margin (deg) | 60 or more | 79.8 | 79.4 | 82.1 | met |
| bias start-up to 2 % (us) | 1 or less | 0.73 | 0.82 | 0.57 | met |
| model centre frequency against the transistors (%) | 3 or less | | | | not built |

The stretch rows read 51.3 dB of dynamic range (56 wanted) and 36.0 dB of image
rejection (33 wanted) at tt. What is still open is listed in `signoff/pending`, which
CI prints.

## How it works

Each complex integrator holds four FVF halves (I and Q, each a pseudo-differential
pair). Every coupling current lands on the partner half's G node, where the follower
and the shunt's gate meet, so the follower carries only I0 + x and the X node barely
moves. A coupling is an NMOS copy of one source half against a PMOS copy of the
source pair's common mode. It carries r (x_cm - x_half), which holds no DC and no
common mode, so the common mode of every integrator decays at its natural loss and
the slow PMOS mirrors never sit in the differential path.

The coefficients below come from a fit of one integrator's AC response to
1/(s/w_u + d - j k) in a scratch deck with ideal bias sources at tt (schematic), which
is not kept in the repository.

| coefficient | value | made by |
|---|---|---|
| w_u | about 2 pi x 0.5 MHz at the chosen code | shunt gm (about 34 uS at 2.5 uA) over 10.2 pF of MIM plus about 0.5 pF of gates and wiring |
| k | 4 | four shunt-sized copies (L = 3 um, short enough that their channel lag stays near 0.3 degrees) |
| d | 0.714 at 2 MHz | natural loss of 1 less a loss-cancel copy of 0.226 from the opposite half |
| g12, g21 | 0.714 each | leapfrog copies; the top wires pair 1 to pair 2 crossed (+g) and pair 2 back straight (-g), so one integrator cell serves both |

The unit current is I0(code) = 2.4 uA x (0.55 + 0.065 code), with trim3 the MSB and
code 7 near nominal. In power-down every current source is off, the G nodes are
pulled to vss and the iref path is opened. After pd falls, bias runs six extra PMOS
units into every G node until a full-size replica half's shunt current, copied 1.4
times, overtakes one PMOS unit (71 % of I0 statically, 90 to 99 % once the comparator
and latch delays are counted, in the bias block deck), then latches the boost off.

## Ports

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| inp_i, inn_i, inp_q, inn_q | in | mixer outputs through 1 kohm, common mode vdd/2; each pin takes about 6.6 uA into a 100 kohm res_high_po (vi_input block deck) |
| outp_i, outn_i, outp_q, outn_q | out | each into 1 pF and 100 kohm to vss; about 73 mV DC at tt (output_stage block deck), differential gain set by 18 kohm loads |
| pd | in | power-down, active high |
| trim0 to trim3 | in | static trim code, trim3 the MSB |
| iref | in | 10 uA from the bench's reference; the pin floats to that reference in power-down |

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block (`vi_input`, `iq_integrator`, `output_stage`, `bias`) and the top `dhavala_iq`, which only wires them |
| `benches/` | plain ngspice decks, one a bench, around a shared fixture (1 kohm sources, 1 pF and 100 kohm loads, the reference and real pd edges); `benches/block/` holds each block's own deck |
| `dhavala_iq/` | the measurement code (passband, image rejection, THD, envelope settling, noise, loop gain) and the state-space model |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs, written by `make cases`; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `runs/` | corners outside the locked set, for `make crossings` |
| `doc/` | the design review and the design notes |

## Running

The project needs the `signoff` command (the project's sign-off; only a last line
of SIGNOFF PASS is signed off), ngspice 45, the SKY130 kit under `$PDK_ROOT`, and
Python 3.11 with numpy and pytest, which both commands below install.

```
make ac      # the whole filter's ac bench at tt: fc, bandwidth, image rejection and trim code
make test    # the measurement code's tests
```

`make bench BENCH=thd CORNER=ss_cold` runs any bench at any corner, and `make signoff`
runs the whole sign-off. `make crossings` and `make common_mode` run the cases outside
CI, whose results are recorded in `doc/design_notes.md`. CI (`.ci/run`) runs the tests,
prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`.
