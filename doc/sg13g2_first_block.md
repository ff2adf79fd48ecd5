# gps_lna on SG13G2: the first block

This is the same current-reuse inverter LNA as on SKY130 (doc/sky130_first_block.md describes
the circuit), taken onto IHP SG13G2 at 1.2 V with sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd,
through layout, our own RC extraction and `signoff run`. At 1.2 V the stack of M3, M2 and M1 has
about 0.5 V less room than on SKY130, so the sizing starts from the headroom and the gain comes
second. The sizes and the hand calculation of the operating point are in designs/sg13g2.toml.

## Sizing

The first numbers came from the gm/ID tables (M1 at gm/ID 12 with 7.5 um fingers, M3 at gm/ID 10
at L 0.13 um) and gave 11.1 dB of S21 at the worst corner once centred on the schematic, against
the 15 dB budget that the layout needs (review finding R13). Three changes, each centred on its
own schematic with the same search, brought it to 13.3 dB:

| Variant | Least S21 on the schematic | Worst corner |
|---|---|---|
| first numbers | 11.08 dB | ff_100 |
| N = 52 instead of 48 | 10.90 dB | ff_100 |
| M3 with 120 fingers | 9.83 dB | ff_100 |
| M3 at L 0.18 um | 11.95 dB | ss_100 |
| M1 to MB2 with 5 um fingers | 12.08 dB | ss_100 |
| both | 12.99 dB | ss_100 |
| M3 at L 0.18 um, M1 and MB1 with 5 um fingers, M2 and MB2 at 7.5 um | 13.20 dB | ss_100 |
| the same with Rc 5.0 um (the design) | 13.27 dB | ss_100 |

The variants were run with `python -m frontmatch.centring --kit sg13g2 --once --design VARIANT
--netlist SCHEMATIC --models MODELS` (25 batches each) on design files that differ from
designs/sg13g2.toml of this commit only in the fields named, written outside the repository.

More current does not help, because M1's gate capacitance grows with it and the input Q falls.
A wider M3 loads OUT. What the output node lacked was resistance: at L 0.13 um M3's output
conductance sat in parallel with the tank, and at 0.18 um it is about halved. A narrower M1 has a
higher gm/Cgg at the same current, the same trade as the finger width on SKY130, but its Vdsat
rises, so M2 keeps its 7.5 um fingers (and MB2 with it, the replica of M2) at a lower Vgs and
Vdsat, and takes the room that M1 gives up.

The design file's values are those of the last variant, centred on the schematic. At those values
`python -m frontmatch.centring --kit sg13g2 --measure --netlist build/sg13g2/gps_lna.spice` gives:

| Corner | S21 (dB) | S11 (dB) | NF (dB) | Re(Zin) at f0 (ohm) | S21 peak (GHz) |
|---|---|---|---|---|---|
| tt_27 | 14.08 | -11.66 | 1.75 | 29.3 | 1.458 |
| ss_0 | 14.26 | -11.99 | 1.75 | 30.0 | 1.440 |
| ss_100 | 13.27 | -12.97 | 2.04 | 31.8 | 1.469 |
| ff_0 | 14.30 | -11.06 | 1.62 | 28.1 | 1.459 |
| ff_100 | 13.57 | -11.18 | 1.82 | 28.6 | 1.485 |
| sf_0 | 14.30 | -11.56 | 1.69 | 29.1 | 1.454 |
| sf_100 | 13.42 | -12.03 | 1.93 | 30.3 | 1.481 |
| fs_0 | 14.26 | -11.41 | 1.69 | 28.9 | 1.446 |
| fs_100 | 13.41 | -11.99 | 1.93 | 30.0 | 1.474 |

So the schematic is 1.7 dB short of the 15 dB budget at ss_100. As on SKY130, the search buys
gain with match: the S21 peak sits 90 to 135 MHz below f0 and Re(Zin) at 28 to 32 ohm.

## Headroom

`python -m frontmatch.headroom --kit sg13g2` runs an op of the schematic at the nine corners and
prints Vds, Vdsat (PSP's vdss) and their difference for M1, M2, M3, MB1 and MB2. It exits 1 if
M1, M2 or M3 has less than 50 mV at any corner. On the schematic of this commit:

| Corner | M1 | M2 | M3 | MB1 | MB2 | OUT | A | Supply current |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 95 mV | 138 mV | 386 mV | 94 mV | 138 mV | 0.597 V | 0.287 V | 4.74 mA |
| ss_0 | 125 mV | 73 mV | 459 mV | 131 mV | 192 mV | 0.538 V | 0.304 V | 4.68 mA |
| ss_100 | 107 mV | 77 mV | 381 mV | 108 mV | 118 mV | 0.575 V | 0.312 V | 4.65 mA |
| ff_0 | 79 mV | 208 mV | 352 mV | 73 mV | 125 mV | 0.640 V | 0.267 V | 4.82 mA |
| ff_100 | 61 mV | 215 mV | 270 mV | 47 mV | 47 mV | 0.682 V | 0.277 V | 4.83 mA |
| sf_0 | 105 mV | 167 mV | 378 mV | 105 mV | 187 mV | 0.615 V | 0.287 V | 4.75 mA |
| sf_100 | 88 mV | 174 mV | 297 mV | 81 mV | 110 mV | 0.657 V | 0.297 V | 4.74 mA |
| fs_0 | 96 mV | 112 mV | 432 mV | 97 mV | 131 mV | 0.562 V | 0.283 V | 4.75 mA |
| fs_100 | 78 mV | 116 mV | 354 mV | 71 mV | 52 mV | 0.600 V | 0.292 V | 4.74 mA |

The least is 61 mV, M1 at ff_100, and M2 has 73 mV at ss_0. Note that PSP places vdss near 98 %
of the saturated current, about 1.4 times the knee of the output curve, so these margins are
stricter than the same figures from SKY130's BSIM4, which sits at about 0.8 times the knee
(`--check` compares each Vdsat with the knee of a DC sweep of the device at its operating point).
The mirror's MB1 and MB2 fall to 47 mV at ff_100. They carry no signal, and the current at ff_100
is within 2 % of the other corners.

The room below OUT is what limits the large signal. At -20 dBm input OUT swings about 0.18 V peak
(designs/sg13g2.toml), against 73 mV between OUT and the edge of M2's saturation at ss_0 and
138 mV at tt_27, while above OUT there is 0.27 to 0.46 V. OUT = VDD - Vsg3 sits low because M3
is a diode at DC, and the P1dB row (-20 dBm) is not expected to close in this topology at 1.2 V
until the bench issue measures it.
