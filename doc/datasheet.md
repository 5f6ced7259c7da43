# dhavala-iq datasheet

dhavala-iq is a current-mode complex (polyphase) channel filter for the low-IF
receiver of a duty-cycled 2.4 GHz radio, on SKY130 at 1.8 V. It takes the mixer's
differential I and Q voltages, passes a 1 MHz channel centred at +2 MHz and rejects
the image channel at -2 MHz. Positive frequency means that Q lags I by 90 degrees.
The filter is a second-order Butterworth lowpass shifted to the IF, built from two
complex integrators. Every integrator is a flipped-voltage-follower (FVF)
current-sensor cascode mirror with its capacitor on the shunt device's gate
(tau = C/gm), and the shift comes from cross-coupled I/Q mirror copies of gain k = 4.
There is no compensation node and no common-mode feedback loop, so the filter is
awake a few microseconds after power-down is released.

Centre frequency and bandwidth both follow the unit current, which a 4-bit code
sets, and the shape holds from code to code. The code is chosen per part at the
supply that the part runs from, and chosen again when the temperature has moved
(see Trim).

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
| inp_i, inn_i, inp_q, inn_q | in | mixer outputs through 1 kohm at a common mode of vdd/2. Each pin has about 100 kohm to a low-impedance node inside, so it sinks a DC current that the mixer's common mode must source (see Input) |
| outp_i, outn_i, outp_q, outn_q | out | differential outputs, each a PMOS current into an 18 kohm load to vss, so the DC level sits near vss (see Output) |
| pd | in | power-down, active high, CMOS levels |
| trim0 to trim3 | in | static trim code, trim3 the MSB, CMOS levels (see Trim pins) |
| iref | in | 10 uA from a source fed from vdd, opened inside in power-down. The pin sits a Vgs below vdd, so the source needs the compliance given under Input |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply, vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference current into iref, from vdd | | 10 | | uA |
| source resistance at each input pin | | 1 | | kohm |
| input common mode | vdd/2 - 0.1 | vdd/2 | vdd/2 + 0.1 | V |
| load at each output pin, to vss | | 1 pF and 100 kohm | | |
| trim code | 0 | | 15 | |

These are the specification's conditions, and every figure below was taken in them
unless its section says otherwise. The benches feed iref from a source whose current
falls to zero over its last 0.2 V below vdd, as a PMOS mirror's would, and which
ramps with vdd.

## How the figures were made

Every figure comes from ngspice 45 with the SKY130 models, with Magic's
capacitance-only extraction of the drawn integrator pair in both instances and
vi_input, output_stage and bias as schematics with junction areas and estimated wire
loads. Every table of figures in this datasheet is written by `doc/datasheet.py` from
the runs below, so the tables and the runs cannot disagree.

| run | what | cases |
|---|---|---|
| D | `signoff sim runs/datasheet.toml` (the response, noise_density, thd, wake, supply, group_delay, supply_rejection, thd_level, output_load, input_noise, selectivity, trim_levels and supply_split benches), `make datasheet` | tt, ss_cold, ff_hot |
| X | `signoff sim runs/crossings.toml` (the ac, noise, thd and wake benches), `make crossings` | the eight crossings |
| M | `signoff sim runs/mismatch.toml ac --samples 100`, `make mismatch` | tt, seeds 1 to 100 |
| R | `signoff sim runs/drift.toml ac`, `make drift` and `make reference` | tt, ss and ff at 27 C and 1.8 V, held over temperature and supply; tt and ss_cold over iref |
| S | `signoff run signoff/dhavala_iq.toml`, whose rows are in the README's results table | tt, ss_cold, ff_hot |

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

Every bench starts with its own trim search, which keeps the code whose passband
centre is nearest 2.0 MHz, so every figure is at the trimmed code. The per-case
figures behind the table below are in [datasheet/figures.md](datasheet/figures.md).

## Electrical characteristics

Typical is tt. Min and max are taken over the three corners and the eight crossings
where the run column names D and X, and over the three corners where it names D
alone. Bias start-up, the FVF loops' phase margin and the model's agreement are
sign-off rows, and their figures are in the README's results table.

<!-- characteristics: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| **Response** |  |  |  |  |  |  |
| centre frequency after trim | midpoint of the -3 dB edges | 1.964 | 1.964 | 2.059 | MHz | D, X |
| -3 dB bandwidth | positive passband | 0.982 | 0.989 | 1.044 | MHz | D, X |
| image rejection at -2 MHz |  | 35.5 | 36.1 | 36.1 | dB | D, X |
| image rejection over the image channel | worst of -2.5 to -1.5 MHz | 29.9 | 31.2 | 31.2 | dB | D |
| differential gain at 2 MHz | complex tone, 1 V differential a channel | -14.81 | -14.33 | -13.95 | dB | D, X |
| peak differential gain |  | -14.75 | -14.28 | -13.78 | dB | D |
| group delay at 2 MHz | positive part of the complex output | 0.452 | 0.481 | 0.481 | us | D |
| group delay spread over the channel | 1.5 to 2.5 MHz | 117 | 148 | 148 | ns | D |
| trim code kept |  | 1 | 4 | 9 |  | D, X |
| **Input** |  |  |  |  |  |  |
| input resistance, each pin | 1 kHz | 89.8 | 100.2 | 109.1 | kohm | D |
| input impedance, each pin | magnitude at 2 MHz | 89.0 | 98.6 | 106.1 | kohm | D |
| DC current into each input pin | common mode vdd/2 | 4.75 | 5.69 | 7.09 | uA | D |
| current from the mixer's common mode | all four pins, to be sourced by the mixer | 19.0 | 22.7 | 28.4 | uA | D |
| input pin current in power-down | pd high, worst pin | 0.0073 | 0.0089 | 0.049 | nA | D |
| reference level at the input | half-quiescent tone, peak differential a channel | 0.176 | 0.312 | 0.550 | V | D, X |
| input level at 1 dB gain compression | peak differential a channel | 0.63 | 0.63 | 0.73 | V | D |
| iref pin below vdd | 10 uA, the compliance a reference needs | 0.747 | 1.038 | 1.287 | V | D, X |
| **Output** |  |  |  |  |  |  |
| DC level of each output pin |  | 62.8 | 63.9 | 67.4 | mV | D |
| reference level at the output | rms, outp_i to outn_i | 23.8 | 42.3 | 71.5 | mV | D, X |
| THD at the reference level | worse of I and Q | -59.5 | -57.8 | -51.3 | dB | D, X |
| worst THD up to the rails | real I output, inputs up to the rails | -44.7 | -44.7 | -41.7 | dB | D |
| output noise, 1.5 to 2.5 MHz | rms, the worse channel | 67.4 | 96.3 | 128.8 | uV | D, X |
| output noise density at 2 MHz | outp_i to outn_i | 91.2 | 94.7 | 95.4 | nV/rtHz | D |
| dynamic range, an estimate from .noise | reference level over the noise, worse channel | 50.9 | 52.9 | 55.2 | dB | D, X |
| supply rejection at 2 MHz | worse channel, referred to the 2 MHz gain | 38.4 | 39.5 | 40.1 | dB | D |
| **Timing** |  |  |  |  |  |  |
| wake-up after pd falls | envelope within 1 %, worse of a 50 mV and the reference tone | 3.43 | 3.91 | 4.29 | us | D, X |
| wake-up after a 1 us supply ramp, pd low | from vdd reaching 1.62 V | 3.06 | 3.60 | 4.02 | us | D, X |
| **Supply** |  |  |  |  |  |  |
| supply current | trimmed code, vdd, iref and the four input pins | 207.9 | 277.2 | 386.8 | uA | D, X |
| power-down current | pd high, vdd, iref and the four input pins | 0.00068 | 0.0013 | 0.042 | uA | D |
<!-- end of characteristics -->

The specification's 300 uA supply limit applies at tt. The other corners are given
for the power budget.

## Trim

The unit current is I0 = ptrim (16 + 2.7 code) / 24 as drawn (about 3.1 units a
step as simulated), where ptrim is a reference that rises hot and with a high
resistor corner. Every step adds the same current to a growing I0, so the steps in fc
shrink up the table.

<!-- trim step: generated by doc/datasheet.py from its runs; edit the script, not this block -->
A step moves fc by up to 11.3 % at the bottom of the table and by 1.9 % near its top (run D, all three corners). Beside the code that each corner keeps a step is 5.0 to 6.4 %, so the trim leaves fc within about half of that, 3.2 %, of 2.0 MHz.
<!-- end of trim step -->

The table gives fc at every code at the three corners (run D), with the code that
each corner keeps in bold.

<!-- trim table: generated by doc/datasheet.py from its runs; edit the script, not this block -->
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
| 14 | 2.769 | 2.741 | edge beyond 3.5 MHz |
| 15 | edge beyond 3.5 MHz | 2.797 | edge beyond 3.5 MHz |
<!-- end of trim table -->

![fc against trim code](datasheet/trim.png)

A code chosen once drifts with temperature and supply. The table holds, for each
process, the code kept at 27 C and 1.8 V and gives fc at that code over temperature
and supply (run R, `make drift`). The slow and fast processes carry the passive
corners of ss_cold and ff_hot.

<!-- drift: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| temperature (C) | vdd (V) | tt, code 4 (MHz) | ss, code 5 (MHz) | ff, code 4 (MHz) |
|---|---|---|---|---|
| -40 | 1.62 | 1.958 | 2.027 | 1.895 |
| -40 | 1.8 | 2.027 | 2.094 | 1.971 |
| -40 | 1.98 | 2.088 | 2.150 | 2.041 |
| 27 | 1.62 | 1.914 | 1.918 | 1.967 |
| 27 | 1.8 | 1.964 | 1.966 | 2.023 |
| 27 | 1.98 | 2.008 | 2.006 | 2.073 |
| 85 | 1.62 | 1.865 | 1.835 | 1.974 |
| 85 | 1.8 | 1.905 | 1.873 | 2.019 |
| 85 | 1.98 | 1.941 | 1.906 | 2.059 |

Held at its code, fc moves about 27 C and 1.8 V at these rates: tt -0.050 % a degree and +13.3 % a volt, ss -0.090 % a degree and +12.4 % a volt, ff +0.019 % a degree and +14.4 % a volt. It leaves 1.9 to 2.1 MHz at tt at 85 C and 1.62 V (1.865 MHz), ss at -40 C and 1.98 V (2.150 MHz), ss at 85 C and 1.62 V (1.835 MHz), ss at 85 C and 1.8 V (1.873 MHz), ff at -40 C and 1.62 V (1.895 MHz).
<!-- end of drift -->

<!-- drift rule: generated by doc/datasheet.py from its runs; edit the script, not this block -->
The trim leaves fc up to 2.9 % from 2 MHz over the corners and crossings, so a held code has 2.1 % of room to the 1.9 to 2.1 MHz row. That is 23 C of temperature or 0.14 V of supply at the steepest rates above. A code must therefore be chosen at the supply that the part runs from, and chosen again whenever the die temperature has moved by more than 23 C, or less when the supply has moved too, since the code was chosen.
<!-- end of drift rule -->

The trim reference is a difference of iref and a Vbe/R share, so an error in iref
moves ptrim by 2 to 3.6 times as much and the trim takes it up. The table gives the
code kept and the figures at that code for iref from 7 to 13 uA at tt and ss_cold
(run R, `make reference`).

<!-- reference: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| iref (uA) | tt: code, fc (MHz), image rejection (dB) | ss_cold: code, fc (MHz), image rejection (dB) |
|---|---|---|
| 7 (-30 %) | 15, 1.950, 36.2 | 15, 1.749, 36.6 |
| 8 (-20 %) | 10, 2.010, 35.9 | 12, 2.019, 35.6 |
| 9 (-10 %) | 6, 1.958, 36.1 | 7, 1.976, 35.8 |
| 10 (+0 %) | 4, 1.964, 36.1 | 5, 2.027, 35.5 |
| 11 (+10 %) | 3, 2.020, 35.8 | 3, 1.988, 35.7 |
| 12 (+20 %) | 2, 2.034, 35.7 | 2, 2.010, 35.6 |
| 13 (+30 %) | 1, 2.008, 35.8 | 1, 1.987, 35.7 |

The centre frequency, bandwidth and image rejection rows hold from 8 to 13 uA (-20 to +30 %) at both corners, with the code chosen again at each current.
<!-- end of reference -->

## Responses

The plot gives the differential gain for a complex tone of 1 V differential on each
channel, positive tones as solid lines and image tones (plotted at negative
frequency) dashed, at each corner's trimmed code (run D).

![positive and image responses](datasheet/response.png)

Image rejection is not flat across the image channel. At an offset f it is the output
power for a tone at +f over that for a tone at -f, and it is lowest at the channel's
low edge (1.5 MHz), where the passband is 3 dB down and the image response is
highest. The crossings were not run with the image swept.

The group delay is taken from the phase of the positive part of the complex output,
(vI + j vQ)/2, against the complex input tone, which is the delay that a receiver
sees when it demodulates I and Q together. Over the channel it has a peak on either
side of the centre, as a Butterworth's has (run D).

![group delay over the channel](datasheet/group_delay.png)

## Selectivity

The filter is a second-order complex bandpass, so the channels next to the wanted
one are rejected far less than its image is. The plot gives the gain for a complex
tone from -10 to +10 MHz against the gain at +2 MHz, at each corner's trimmed code
(run D). Negative frequencies are image tones, in which Q leads I, and the positive
and image sweeps meet at DC.

![selectivity from -10 to +10 MHz](datasheet/selectivity.png)

We name each 1 MHz channel by its centre, and the wanted channel runs from 1.5 to
2.5 MHz. The adjacent channels are centred at +1 and +3 MHz, and the alternate
channels at 0 and +4 MHz, so the lower alternate holds DC. Each of them has an image
at the same distance on the other side of zero (-1, -3 and -4 MHz), and the wanted
channel's own image is centred at -2 MHz. A channel's rejection is the least
attenuation anywhere in its 1 MHz, against the gain at +2 MHz, and the attenuation at
its centre is given beside it. The least attenuation of an adjacent channel is small
because its edge touches the wanted channel's -3 dB edge.

<!-- selectivity: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| centre (MHz) | channel (MHz) | which | least attenuation (dB) | attenuation at the centre (dB) |
|---|---|---|---|---|
| -4 | -4.5 to -3.5 | image of the upper alternate | 41.9 / 41.2 / 41.6 | 43.5 / 42.7 / 43.2 |
| -3 | -3.5 to -2.5 | image of the upper adjacent | 38.2 / 37.6 / 37.9 | 40.1 / 39.5 / 39.9 |
| -2 | -2.5 to -1.5 | image of the wanted channel | 33.7 / 33.2 / 33.5 | 36.1 / 35.5 / 35.8 |
| -1 | -1.5 to -0.5 | image of the lower adjacent | 27.7 / 27.4 / 27.6 | 30.9 / 30.5 / 30.8 |
| 0 | -0.5 to 0.5 | lower alternate, DC at its centre | 18.7 / 18.7 / 19.0 | 23.7 / 23.6 / 23.8 |
| +1 | 0.5 to 1.5 | lower adjacent | 2.5 / 3.3 / 3.5 | 11.6 / 12.1 / 12.4 |
| +3 | 2.5 to 3.5 | upper adjacent | 3.7 / 2.4 / 1.5 | 13.3 / 11.5 / 11.0 |
| +4 | 3.5 to 4.5 | upper alternate | 20.0 / 18.4 / 18.3 | 25.0 / 23.5 / 23.6 |

Each cell reads tt / ss_cold / ff_hot (run D). The gain at +2 MHz that the attenuation is taken against is -14.33 / -14.81 / -13.95 dB.
<!-- end of selectivity -->

## Input

Each input pin sees a 100 kohm res_high_po resistor into an FVF sensor whose input
node sits near 0.3 V, and a 133 fF lead capacitor to the sensor's G node. The pin
therefore sinks a DC current that follows its common mode and the resistor corner,
and the mixer's common mode must source the four pins' sum (the current from the
mixer's common mode in the table). The input impedance is close to the resistor up to
the channel, and at 2 MHz the lead capacitor takes it down by a few percent. In
power-down the resistor's path is opened, and a pin draws leakage only.

The reference must hold 10 uA with the iref pin as far below vdd as the table's
"iref pin below vdd" gives at its least, which is at ss_cold and the cold crossing
with low supply. The pin sits a diode's Vgs above vss behind an lvt switch, so a
cascoded PMOS mirror in the radio's bias block, which needs about 0.5 V, keeps both
its devices in saturation.

Pair 1 only sees the difference of the p and n sensors, so the input common mode
does not reach the signal path. The response was run with the common mode 0.1 and
0.2 V either side of vdd/2 at the same code, and THD at 0.71 and 1.09 V, the ends of
vdd/2 +- 0.1 V over the supply range (run D, figures.md). The tested range is
therefore vdd/2 +- 0.2 V for the response and 0.71 to 1.09 V for THD.

## Trim pins

Each trim pin drives two gates in bias: its bit's inverter (trim0_inv_n and
trim0_inv_p for trim0), whose output clamps the bit's DAC gate line to vss, and the
pass switch that joins that line to the DAC's reference. The trim levels run sweeps
one pin at a time from vss to vdd through the fixture's 1 kohm driver, with the other
pins at the trimmed code, and reads the inverter's output and the gate line (run D).
VIL and VIH are the inputs at which the inverter's gain is -1, and the switching
point is where its output equals its input. The pass switch carries the full gate
level only once the pin is well above the switching point, so the table also gives
the pin level from which the gate line stays within 1 mV of its level with the pin at
vdd. A 1 must be driven above the higher of that level and VIH.

<!-- trim pins: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| trim0 to trim3 | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdd (V) | 1.80 | 1.62 | 1.98 |
| VIL, the lowest of the four pins (V) | 0.682 | 0.612 | 0.727 |
| switching point (V) | 0.737 | 0.637 | 0.833 |
| VIH, the highest of the four pins (V) | 0.782 | 0.660 | 0.917 |
| DAC gate line within 1 mV of full from (V) | 1.024 | 1.222 | 0.948 |
| input current at vss or vdd, the greater (fA) | 0 | 0 | 0 |
| input capacitance at 1 MHz (fF) | 5.7 | 5.8 | 5.6 |

At every corner a pin below 0.61 V reads as 0, and a pin above 1.22 V reads as 1 with its DAC bit fully on (run D).
<!-- end of trim pins -->

A pin draws gate current only, and the kit's models carry no gate tunnelling
(igcmod and igbmod are 0), so the current in the table is the solver's floor rather
than a leakage figure. The capacitance is taken from an ac run at the trimmed code.
The pins are static, so drive them from vdd and vss (CMOS levels) and leave none
floating. The four inverters and pass switches are sized alike, and the gate lines
differ only in the DAC units that they drive.

## Output

The outputs are PMOS currents into 18 kohm loads to vss, in parallel with the
fixture's 100 kohm, so the differential signal swings about a DC level near vss and
the next stage must take a common mode this close to vss. The reference level is the
tone that swings the most driven integrator half to half its quiescent current. THD
and dynamic range are specified there, and the level follows I0, so it moves with the
corner and the code.

The plot steps a positive 2 MHz tone from the reference level in ten equal steps of
dB up to the level at which the pins reach vss or vdd. THD never reaches -40 dB in
that range, because the integrators limit first and the filter takes their harmonics
down, so the compression point is given as the input level at 1 dB of gain
compression (run D).

![THD and gain compression against input level](datasheet/thd_level.png)

## Output load

Each output pin is a PMOS current into an 18 kohm res_high_po load, so the pin's
resistance is about that of the load and its capacitance is small. With the
fixture's 1 pF and 100 kohm the output pole sits well above the channel, but every
picofarad added to a pin pulls it down towards the channel and tilts the passband.
The output load run keeps the code that the trim search chose in the fixture's 1 pF
and steps the capacitance on all four pins from 0.5 to 10 pF, as in a part trimmed
in a standard load (run D). The 100 kohm stays on every pin. The rows held are the
specification's rows that the response judges: fc within 1.9 to 2.1 MHz, bandwidth
within 0.9 to 1.1 MHz and image rejection at -2 MHz of 25 dB or more. Each cell of
the first table reads tt / ss_cold / ff_hot, and the trim load is in bold.

<!-- output load: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| load on each pin (pF) | fc (MHz) | -3 dB bandwidth (MHz) | image rejection at -2 MHz (dB) | gain at 2 MHz (dB) | rows held |
|---|---|---|---|---|---|
| 0.5 | 1.967 / 2.032 / 2.062 | 0.988 / 1.008 / 1.042 | 36.1 / 35.5 / 35.8 | -14.21 / -14.67 / -13.85 | every corner |
| **1** | 1.964 / 2.027 / 2.059 | 0.989 / 1.009 / 1.044 | 36.1 / 35.5 / 35.8 | -14.33 / -14.81 / -13.95 | every corner |
| 1.5 | 1.959 / 2.021 / 2.054 | 0.991 / 1.011 / 1.046 | 36.1 / 35.5 / 35.8 | -14.52 / -15.03 / -14.11 | every corner |
| 2 | 1.953 / 2.013 / 2.048 | 0.994 / 1.013 / 1.050 | 36.1 / 35.5 / 35.8 | -14.77 / -15.33 / -14.32 | every corner |
| 2.5 | 1.945 / 2.004 / 2.042 | 0.997 / 1.014 / 1.054 | 36.1 / 35.5 / 35.8 | -15.08 / -15.67 / -14.57 | every corner |
| 3 | 1.938 / 1.996 / 2.034 | 0.997 / 1.014 / 1.056 | 36.1 / 35.5 / 35.8 | -15.42 / -16.06 / -14.87 | every corner |
| 4 | 1.923 / 1.979 / 2.020 | 0.992 / 1.011 / 1.051 | 36.1 / 35.5 / 35.8 | -16.19 / -16.91 / -15.53 | every corner |
| 5 | 1.910 / 1.963 / 2.007 | 0.989 / 1.009 / 1.046 | 36.1 / 35.5 / 35.8 | -17.01 / -17.80 / -16.26 | every corner |
| 7 | 1.888 / 1.940 / 1.984 | 0.985 / 1.008 / 1.040 | 36.1 / 35.5 / 35.8 | -18.65 / -19.55 / -17.75 | misses at tt (fc) |
| 10 | 1.865 / 1.918 / 1.962 | 0.984 / 1.009 / 1.036 | 36.1 / 35.5 / 35.8 | -20.86 / -21.86 / -19.84 | misses at tt (fc) |

The rows hold at every corner from the trim load up to 5 pF on each pin. At 7 pF the run misses at tt (fc 1.888).

| output pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code, chosen in 1 pF | 4 | 5 | 4 |
| output resistance (kohm) | 17.94 | 19.66 | 15.94 |
| output capacitance at 2 MHz (fF) | 40 | 42 | 39 |
| pole with 1 pF and 100 kohm (MHz) | 10.06 | 9.30 | 11.14 |
| DC level above vss (mV) | 63.9 | 67.4 | 62.8 |
<!-- end of output load -->

The output resistance is the pin's own, with the fixture's 100 kohm and 1 pF taken
out of the impedance that an ac current at outp_i sees. The load mostly moves the
passband down and lowers the gain at 2 MHz, while the image rejection at -2 MHz does
not change, since the pole acts on a tone and its image alike. A part that drives
more than the largest load above should be trimmed in its own load, because the
trim search reads fc at the pins. The next stage's input must take a common mode at
the DC level in the table, only tens of millivolts above vss, with the differential
signal swinging about it (the reference level at the output is in the
characteristics table), and its own input resistance counts against the 100 kohm.

## Noise

The dynamic range is the reference level over the output noise integrated from 1.5 to
2.5 MHz, an estimate from .noise on each channel, of which the worse is given. It
assumes a noiseless reference current and a noiseless supply. The benches feed iref
from a behavioural source, which makes no noise, and an error in iref moves the trim
reference by 2 to 3.6 times as much, so the reference for this block must be quiet
across the channel. The plot gives the output noise density at each corner's trimmed
code (run D).

![output noise density](datasheet/noise.png)

The noise can also be referred to the input. The input noise run (run D) runs .noise
on each channel's differential output with the fixture's 1 kohm source resistors in
place, and ngspice gives each resistor's share of the output noise beside the total.
Each channel's differential source is its two pin sources in series, for I the
mixer's vsource_ip and vsource_in through rsource_ip and rsource_in, 2 kohm driven in
antiphase. The noise factor F is the output noise over the four source resistors'
share of it, so the Q pins' sources count for the I output too, since their noise
reaches it through the complex filter. The input noise density is the filter's own
noise referred to the channel's differential source, sqrt(F - 1) times that source's
noise, so the source's own noise is not counted in it. It is the density of a noise
source in series with each channel's differential input, independent between I and
Q, that would give the filter's output noise. The noise figure counts the 1 kohm
sources as the reference, at the standard 290 K.

ngspice's own input spectrum (inoise_spectrum) refers the whole output noise to one
named source, vsource_ip for the I channel and vsource_qp for Q. We use it only for
the gain from that source, which turns its resistor's share back into the resistor's
own density. The last row of the table is the temperature that this density gives,
a check that the right sources were read.

<!-- input noise: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| figure, the worse of I and Q | tt | ss_cold | ff_hot |
|---|---|---|---|
| input noise density at 2 MHz (nV/rtHz) | 697 | 709 | 672 |
| r.m.s. input noise density over 1.5 to 2.5 MHz (nV/rtHz) | 778 | 789 | 741 |
| least input noise density over the channel (nV/rtHz) | 697 | 707 | 667 |
| greatest input noise density over the channel (nV/rtHz) | 964 | 994 | 945 |
| noise figure at 2 MHz (dB) | 41.8 | 42.0 | 41.5 |
| noise figure over the channel (dB) | 42.8 | 42.9 | 42.3 |
| temperature of the 1 kohm sources from their own noise (C) | 27.0 | -40.0 | 85.0 |
<!-- end of input noise -->

Against a 1 kohm source the filter's noise figure is high, and the receiver needs
gain ahead of it. The dynamic range in the characteristics table is the figure that
the specification sets for the filter's noise.

## Supply rejection

The plot refers each channel's differential output for ac ripple on vdd, with the
mixer sources quiet, to that channel's gain for a 2 MHz complex input tone. The
ripple takes the channel's shape on its way to the outputs, so the rejection is least
at 2 MHz and rises far outside the channel (run D). It comes from the drawn pair's
unequal coupling of vdd into its p and n halves, because the schematic pair reads no
differential ripple at all (design notes, Supply ripple reaches the outputs through
the drawn pair). The trim and pd drivers are held still, so ripple on those pins is
not counted.

![supply rejection](datasheet/supply_rejection.png)

## Supply current by block

The supply split run holds a copy of the top cell's wiring with a 0 V meter in each
block's vdd, inside the fixture's sources and loads, and averages every meter over
the last microsecond of a 5 us transient at the trimmed code, as the supply bench
does (run D). A test holds the copy's instance lines to the top cell's. vsupply also
feeds the reference, so the iref pin's current is a part of its own, and so is the
input pins' current from the mixer's common mode. The parts then add up to the whole
that vsupply and the mixer's common mode deliver. The table is at tt only, the corner
of the specification's supply row, and the sentence below it gives the whole at the
other two corners.

<!-- supply split: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| part at tt | current (uA) | share of the whole (%) |
|---|---|---|
| vi_input, from vdd | 34.4 | 12.4 |
| iq_integrator, first instance (xint1), from vdd | 72.7 | 26.2 |
| iq_integrator, second instance (xint2), from vdd | 72.5 | 26.1 |
| output_stage, from vdd | 37.6 | 13.6 |
| bias, from vdd | 27.3 | 9.9 |
| iref pin, from vdd through the reference | 10.0 | 3.6 |
| four input pins, from the mixer's common mode | 22.7 | 8.2 |
| sum of the parts | 277.2 | 100.0 |
| whole, from vsupply and the mixer's common mode | 277.2 | 100.0 |

Of the whole at tt, vsupply alone delivers 254.5 uA. The whole is the supply current of the characteristics table, which counts the pins too. The same bench gives a whole of 266.3 uA at ss_cold and 305.5 uA at ff_hot. At all three corners the parts sum to the whole within 1e-09 %, and the bench fails a run beyond 0.1 %.
<!-- end of supply split -->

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

<!-- common-mode decay: generated by doc/datasheet.py from its runs; edit the script, not this block -->
The integrators' common mode decays to 1 % of a current step in 1.28 to 1.34 us (loop bench of the sign-off run, tt, ss_cold and ff_hot).
<!-- end of common-mode decay -->

## Mismatch

Image rejection at -2 MHz over 100 fixed mismatch seeds at tt, each sample trimmed
(run M):

<!-- mismatch: generated by doc/datasheet.py from its runs; edit the script, not this block -->
| samples | least (dB) | where | least of seeds 1 to 20 (dB) | median (dB) | mean over image power (dB) | greatest (dB) |
|---|---|---|---|---|---|---|
| 100 | 23.57 | tt sample 6 | 23.57 | 33.79 | 31.81 | 35.99 |
<!-- end of mismatch -->

The specification asks for 22 dB over seeds 1 to 20, the set that the sign-off runs.
The plot adds the model's draws to the transistor seeds (`make model_mismatch`). The
model takes the spread of its fitted coefficients from the model bench on seeds 1 to
20 and draws 10,000 filters, each trimmed, so its tail reaches further than 100 seeds
can (model figures, run on this commit; the record's table is in the design notes).

![image rejection over mismatch](datasheet/image_rejection_spread.png)

## Area

Only the integrator pair is drawn, and it is used twice. Its size is in the layout
notes ([layout.md](layout.md)). vi_input, output_stage and bias are not drawn, and
no area is given for them or for the whole filter.

![iq_integrator layout](iq_integrator_layout.png)

## Open items

- The figures that only run D gives (image rejection across the channel, input
  impedance and pin current, output level, the common-mode shifts, power-down
  current, group delay, supply rejection, THD against level) were run at
  the three corners only, because `runs/datasheet.toml` holds the specification's
  corners. They are not known at the crossings.
- The fixed-code drift was run at tt, ss and ff with the slow and fast passive
  corners only, and the reference current at tt and ss_cold only.
- The output load, input noise, selectivity, trim pin levels and supply split were run
  at the three corners only, and the supply split is given at tt only. The pd pin's
  levels were not run.

The PNGs in `doc/datasheet/`, `doc/datasheet/figures.md` and the tables above are
generated by `doc/datasheet.py` from the runs of `make datasheet`, `make drift`,
`make reference`, `make mismatch`, `make model_mismatch` and the sign-off run. The
layout picture is generated by `make render`.
