# dhavala-iq datasheet

dhavala-iq is a current-mode complex (polyphase) channel filter for the low-IF
receiver of a duty-cycled 2.4 GHz radio, on SKY130 at 1.8 V. It takes the mixer's
differential I and Q voltages, passes a 1 MHz channel centred at +2 MHz and rejects
the image channel at -2 MHz by about 36 dB at its centre. Positive frequency means
that Q lags I by 90 degrees. The filter is a second-order Butterworth lowpass
shifted to the IF, built from two complex integrators. Every integrator is a
flipped-voltage-follower (FVF) current-sensor cascode mirror with its capacitor on
the shunt device's gate (tau = C/gm), and the shift comes from cross-coupled I/Q
mirror copies of gain k = 4. There is no compensation node and no common-mode
feedback loop, so the filter is awake about 4 us after power-down is released.

Centre frequency and bandwidth both follow the unit current, which a 4-bit code
sets. The code is chosen once per part, at the supply that the part will run from,
and the shape holds from code to code.

## Block diagram

```
            +----------+  u   +---------+  x1  +---------+  x2  +--------------+
inp/inn_i --|          |----->|  iq     |----->|  iq     |----->|              |-- outp/outn_i
            | vi_input |      |  integ  |<-----|  integ  |      | output_stage |
inp/inn_q --|          |----->|  pair 1 |  x2  |  pair 2 |----->|              |-- outp/outn_q
            +----------+      +---------+      +---------+      +--------------+
                 ^                 ^                ^                  ^
                 +---- bias: iref, trim[3:0], pd, vbp, vcasc, wake boost
```

vi_input turns each pin's voltage into a current through a 100 kohm res_high_po
resistor into an FVF sensor. The two iq_integrator instances are one drawn cell. The
output stage copies the second integrator's state into 18 kohm res_high_po loads, so
the outputs are voltages near vss. The bias block holds the trim reference, the
trim DAC, the power-down switches and the wake boost.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp_i, inn_i, inp_q, inn_q | in | mixer outputs through 1 kohm at a common mode of vdd/2. Each pin has about 100 kohm to a low-impedance node inside, so it takes a DC current set by its common mode (see Electrical characteristics) |
| outp_i, outn_i, outp_q, outn_q | out | differential outputs, each a PMOS current into an 18 kohm load to vss, near 64 mV DC |
| pd | in | power-down, active high, CMOS levels |
| trim0 to trim3 | in | static trim code, trim3 the MSB |
| iref | in | 10 uA sunk from an external reference, opened inside in power-down |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply, vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference current into iref | | 10 | | uA |
| source resistance at each input pin | | 1 | | kohm |
| input common mode | vdd/2 - 0.1 | vdd/2 | vdd/2 + 0.1 | V |
| load at each output pin, to vss | | 1 pF and 100 kohm | | |
| trim code | 0 | | 15 | |

These are the specification's conditions, and every figure below was taken in them.
The input common mode was also run 0.2 V either side of vdd/2 (see Input).

## How the figures were made

Every figure comes from ngspice 45 with the SKY130 models, with Magic's
capacitance-only extraction of the drawn integrator pair in both instances and
vi_input, output_stage and bias as schematics with junction areas and estimated wire
loads. signoff prints such rows as "met on the schematic" because kind models has no
other word for them. The model's figures (run Y) are marked as such, and only the
mismatch spread plot uses them.

| run | what | cases |
|---|---|---|
| D | `signoff sim runs/datasheet.toml` (the response, noise_density, thd, wake, supply, group_delay, supply_rejection and thd_level benches), `make datasheet` | tt, ss_cold, ff_hot |
| X | `signoff sim runs/crossings.toml` (the ac, noise, thd and wake benches), `make crossings` | the eight crossings |
| M | `signoff sim runs/mismatch.toml ac --samples 100`, `make mismatch` | tt, seeds 1 to 100 |
| S | `signoff run signoff/dhavala_iq.toml --release`, as recorded under Results in the readme | tt, ss_cold, ff_hot |
| T | `signoff sim runs/mismatch.toml` with the wake, thd and supply benches, `make mismatch_transient`, as recorded in the design notes (Mismatch) | tt, seeds 1 to 20 |
| Y | the model, fitted by the model bench on 20 seeds, 10,000 draws, `make model_mismatch` | tt |

The corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistor and MIM
high) and ff_hot (ff, 1.98 V, 85 C, resistor and MIM low). The crossings are:

| crossing | process | vdd (V) | temperature (C) | resistor | MIM |
|---|---|---|---|---|---|
| ss_cold_low | ss | 1.62 | -40 | low | low |
| ff_hot_low_supply | ff | 1.62 | 85 | high | high |
| ff_cold_low | ff | 1.98 | -40 | low | low |
| ss_hot_high | ss | 1.62 | 85 | high | high |
| ff_cold_rhigh_clow | ff | 1.98 | -40 | high | low |
| ss_hot_rlow_chigh | ss | 1.62 | 85 | low | high |
| tt_rhigh_clow | tt | 1.8 | 27 | high | low |
| tt_rlow_chigh | tt | 1.8 | 27 | low | high |

Every bench starts with its own trim search, which steps the 16 codes and keeps the
one whose passband centre is nearest 2.0 MHz, so every figure is at the trimmed code.
The per-case figures of runs D, X and M are in the generated table
[datasheet/figures.md](datasheet/figures.md).

## Electrical characteristics

Typical is tt. Min and max are taken over the three corners and the eight crossings
where the run column names both D and X, and over the three corners alone where it
names D, M, S or T alone.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| **Response** | | | | | | |
| centre frequency after trim | midpoint of the -3 dB edges | 1.964 | 1.964 | 2.059 | MHz | D, X |
| -3 dB bandwidth | positive passband | 0.982 | 0.989 | 1.044 | MHz | D, X |
| image rejection at -2 MHz | | 35.6 | 36.1 | 36.1 | dB | D, X |
| image rejection over the image channel | worst of -2.5 to -1.5 MHz, at the 1.5 MHz edge | 29.9 | 31.2 | 31.2 | dB | D |
| image rejection at -2 MHz over mismatch | tt, 100 seeds, typ is the median | 26.8 | 34.1 | 36.1 | dB | M |
| differential gain at 2 MHz | complex tone, 1 V differential a channel | -14.81 | -14.33 | -13.95 | dB | D, X |
| peak differential gain | | -14.75 | -14.28 | -13.78 | dB | D |
| trim code kept | | 1 | 4 | 9 | | D, X |
| **Input** | | | | | | |
| input resistance, each pin | 1 kHz | 89.8 | 100.2 | 109.1 | kohm | D |
| input impedance, each pin | magnitude at 2 MHz | 89.0 | 98.6 | 106.1 | kohm | D |
| DC current into each input pin | common mode vdd/2 | 4.75 | 5.69 | 7.09 | uA | D |
| input pin current in power-down | pd high, worst pin | 0.0073 | 0.0089 | 0.049 | nA | D |
| reference level at the input | half-quiescent tone, peak differential a channel | 0.176 | 0.312 | 0.550 | V | D, X (a) |
| **Output** | | | | | | |
| DC level of each output pin | | 62.8 | 63.9 | 67.4 | mV | D |
| reference level at the output | rms, outp_i to outn_i | 23.8 | 42.3 | 71.5 | mV | D, X |
| THD at the reference level | real I output | -59.6 | -58.0 | -51.3 | dB | D, X |
| output noise, 1.5 to 2.5 MHz | rms, outp_i to outn_i | 67.4 | 96.4 | 128.8 | uV | D, X |
| output noise density at 2 MHz | outp_i to outn_i | 91.2 | 94.7 | 95.4 | nV/rtHz | D |
| dynamic range, an estimate from .noise | reference level over the noise above | 50.9 | 52.9 | 55.2 | dB | D, X |
| **Timing** | | | | | | |
| wake-up after pd falls | envelope within 1 %, worse of a 50 mV and the reference tone | 3.43 | 3.91 | 4.29 | us | D, X |
| wake-up after a 1 us supply ramp, pd low | from vdd reaching 1.62 V | 3.06 | 3.60 | 4.03 | us | D, X |
| bias start-up | within 2 % after pd falls or vdd ramps | 0.38 | 0.40 | 0.47 | us | S |
| worst FVF loop phase margin | | 85.1 | 85.2 | 85.5 | deg | S |
| integrator common-mode decay | to 1 % of a current step | 1.26 | 1.33 | 1.34 | us | S |
| **Supply** | | | | | | |
| supply current | trimmed code, iref included | 247.3 | 254.5 | 277.2 | uA | D |
| supply current over mismatch | tt, 20 seeds | 252.2 | | 274.7 | uA | T |
| power-down current | pd high, vdd and iref | 0.0007 | 0.0013 | 0.032 | uA | D |

(a) The tone_amplitude_v that each bench prints from its tone-level step, read from
the printout of `signoff sim` rather than from a table.

The specification's 300 uA supply limit applies at tt. The other corners are given
for the power budget, and the crossings were not run with the supply bench.

## Trim

The unit current is I0 = ptrim (16 + 2.7 code) / 24, where ptrim is a reference that
rises hot and with a high resistor corner. A step is about 10 % of I0 near the middle
of the table and moves fc by 5 to 6 % there, so the trim leaves fc within about 3 %
of 2.0 MHz. The table below gives fc at every code at the three corners (run D). The
codes chosen over all eleven cases are 1 to 9.

| code | tt (MHz) | ss_cold (MHz) | ff_hot (MHz) |
|---|---|---|---|
| 0 | 1.417 | 1.375 | 1.496 |
| 1 | 1.574 | 1.530 | 1.658 |
| 2 | 1.716 | 1.671 | 1.804 |
| 3 | 1.845 | 1.799 | 1.937 |
| 4 | **1.964** | 1.918 | **2.059** |
| 5 | 2.074 | **2.027** | 2.171 |
| 6 | 2.175 | 2.129 | 2.274 |
| 7 | 2.270 | 2.225 | 2.369 |
| 8 | 2.357 | 2.314 | 2.456 |
| 9 | 2.439 | 2.397 | 2.536 |
| 10 | 2.515 | 2.475 | 2.609 |
| 11 | 2.586 | 2.548 | 2.675 |
| 12 | 2.652 | 2.617 | 2.735 |
| 13 | 2.713 | 2.681 | 2.788 |
| 14 | 2.769 | 2.741 | edge above 3.5 MHz |
| 15 | edge above 3.5 MHz | 2.797 | edge above 3.5 MHz |

The code that each corner keeps is in bold. Where the upper -3 dB edge lies beyond
the 3.5 MHz sweep (code 15 at tt, codes 14 and 15 at ff_hot), no centre is given.

![fc against trim code](datasheet/trim.png)

The code must be chosen at the supply that the part will run from. At tt the code
kept at 1.8 V gives the following at the ends of the supply range (run D with
`--at vdd=1.62,1.98`):

| vdd (V) | code kept | fc at the kept code (MHz) | fc at code 4 (MHz) |
|---|---|---|---|
| 1.62 | 5 | 2.022 | 1.914 |
| 1.80 | 4 | 1.964 | 1.964 |
| 1.98 | 4 | 2.008 | 2.008 |

A part trimmed at 1.8 V and run at 1.62 V would sit at 1.914 MHz, 2.5 % lower, which
is close to the specification's 1.9 MHz.

## Responses

The plot gives the differential gain for a complex tone of 1 V differential on each
channel, positive tones as solid lines and image tones (plotted at negative
frequency) dashed, at each corner's trimmed code (run D).

![positive and image responses](datasheet/response.png)

Image rejection is not flat across the image channel. At an offset f it is the output
power for a tone at +f over that for a tone at -f, and it is lowest at the channel's
low edge (1.5 MHz), where the passband is 3 dB down and the image response is
highest. Over -2.5 to -1.5 MHz it is at least 29.9 dB at the three corners,
against 35.5 dB or more at -2 MHz. The crossings were not run with the image swept.

The group delay is taken from the phase of the positive part of the complex output,
(vI + j vQ)/2, against the complex input tone, which is the delay that a receiver
sees when it demodulates I and Q together. At 2 MHz it is 0.45 to 0.48 us, and over
1.5 to 2.5 MHz it spreads by 117 to 148 ns, with a peak on either side of the centre
as a Butterworth's has (run D).

![group delay over the channel](datasheet/group_delay.png)

## Input

Each input pin sees a 100 kohm res_high_po resistor into an FVF sensor whose input
node sits near 0.3 V, and a 133 fF lead capacitor to the sensor's G node. The pin
therefore takes a DC current that follows its common mode and the resistor corner
(4.8 to 7.1 uA at the three corners), and the mixer must be able to source it. The
input impedance is close to the resistor up to the channel, and at 2 MHz the lead
capacitor takes it down by 1 to 3 %. In power-down the resistor's path is opened, and
a pin draws leakage only (0.049 nA at ff_hot).

Moving the input common mode by 0.1 and 0.2 V either side of vdd/2 at the same code
moves fc by at most 0.16 %, image rejection at -2 MHz by at most 0.02 dB and the gain
at 2 MHz by at most 0.45 dB at the three corners (run D, small signal). Pair 1 only
sees the difference of the p and n sensors, so the common mode does not reach the
signal path. At 0.71 and 1.09 V, the ends of vdd/2 +- 0.1 V over the supply range,
THD at the reference level stays within 0.3 dB of its value at vdd/2 at every corner
(-56.0 dB at worst, at ff_hot, from run D with `--at input_cm=0.71,1.09`). The tested
range is therefore vdd/2 +- 0.2 V for the response and 0.71 to 1.09 V for THD.

## Output

The outputs are PMOS currents into 18 kohm loads to vss, in parallel with the
fixture's 100 kohm, so each pin sits near 64 mV and the differential signal swings
about it. The next stage must take a common mode this close to vss. The reference
level is the tone that swings the most driven integrator half to half its quiescent
current. THD and dynamic range are specified there, and the level follows I0, so it
moves with the corner and the code (23.8 to 71.5 mV rms at the output).

The plot steps a positive 2 MHz tone from the reference level in ten equal steps of
dB up to the level at which the pins reach vss or vdd (vdd peak differential at a
vdd/2 common mode). The gain at 2 MHz is 1 dB down at 0.63 V peak differential at
tt, 0.73 V at ss_cold and 0.68 V at ff_hot, 6.1 to 7.3 dB over the reference level,
which makes this the compression point. THD stays at -41.7 dB or less up to the
rails at every corner (run D), because the integrators limit first and the filter
takes their harmonics down, so it never reaches -40 dB in the input range.

![THD and gain compression against input level](datasheet/thd_level.png)

## Noise

The dynamic range is the reference level over the output noise integrated from 1.5 to
2.5 MHz, an estimate from .noise on the real I output (outp_i to outn_i). It assumes
a noiseless reference current and a noiseless supply. The benches feed iref from a
behavioural 10 uA source, which makes no noise, and an error in iref moves the trim
reference by about twice as much, so the reference for this block must be quiet
across the channel. The plot gives the output noise density at each corner's trimmed
code (run D).

![output noise density](datasheet/noise.png)

## Supply rejection

The plot refers each channel's differential output for ac ripple on vdd, with the
mixer sources quiet, to that channel's gain for a 2 MHz complex input tone. The
ripple takes the channel's shape on its way to the outputs, so the rejection is least
at 2 MHz, where the worse channel reads 38.4 to 40.1 dB at the three corners, and
about 100 dB at 10 kHz (run D). It comes from the drawn pair's unequal coupling of
vdd into its p and n halves, because the schematic pair reads no differential ripple
at all (design notes, Supply ripple reaches the outputs through the drawn pair). The
trim and pd drivers are held still, so ripple on those pins is not counted.

![supply rejection](datasheet/supply_rejection.png)

## Wake-up and power-down

In power-down every current source is off, the G nodes are held at vss and the iref
path is opened. When pd falls, a boost charges the eight G nodes until a replica half
reaches its quiescent current, then latches off, and the filter's envelope settles
as the Butterworth's does. A supply ramp with pd held low runs the same boost. The
plot gives the envelope of the 2 MHz tone at each corner (run D) for the three cases
of the wake bench: pd falling under a 50 mV tone and under the reference tone, timed
from pd's release, and a 1 us supply ramp with pd low and the reference tone, timed
from vdd reaching 1.62 V. The lower row repeats the upper one near the final value,
with the 1 % band that the wake-up time is taken from.

![wake-up envelope](datasheet/wake.png)

## Mismatch

Image rejection at -2 MHz over 100 fixed mismatch seeds at tt, each sample trimmed
(run M):

| samples | least (dB) | least of seeds 1 to 20 (dB) | median (dB) | mean over image power (dB) | greatest (dB) |
|---|---|---|---|---|---|
| 100 | 26.79 (seed 90) | 29.67 | 34.06 | 32.47 | 36.07 |

The specification asks for 22 dB over seeds 1 to 20, the set that the sign-off runs.
The model (run Y) takes the spread of its fitted coefficients from the model bench
on seeds 1 to 20 and draws 10,000 filters, each trimmed. Its median is 34.1 dB and
its 1st percentile 26.8 dB, against 34.1 and 27.1 dB for the 100 seeds, and one draw
in 10,000 falls under 22 dB (21.7 dB). The plot gives both, from
`build/mismatch/ac` and the model's `build/model/mismatch/draws.csv`.

![image rejection over mismatch](datasheet/image_rejection_spread.png)

## Area

Only the integrator pair is drawn: 162.6 um x 269.6 um (43,843 um2), used twice, so
87,686 um2 of drawn integrators. vi_input, output_stage and bias are not drawn, and
no area is given for them or for the whole filter.

![iq_integrator layout](iq_integrator_layout.png)

## Open items

- The figures that only run D gives (image rejection across the channel, input
  impedance and pin current, output level, the common-mode shifts, supply and
  power-down current, group delay, supply rejection, THD against level) were run at
  the three corners only, because
  `runs/datasheet.toml` holds the specification's corners. They are not known at the
  crossings.

The PNGs in `doc/datasheet/` and `doc/datasheet/figures.md` are generated by
`doc/datasheet.py` from the runs of `make datasheet`, `make mismatch` and
`make model_mismatch`. The layout
picture is generated by `make render`.
