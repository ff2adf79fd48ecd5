# gps_lna on SKY130: gain budget and centring on the RC extraction

After the RF layout pass (doc/sky130_first_block.md) the block met every row on our RC
extraction except S21, which sat between 9.6 and 11.4 dB against 12 dB. This note covers the
three steps taken on it: the gain budget on the schematic, the finger count of the mirror, and
the centring of the passives on the extraction with the layout rebuilt after each trim. S21 is
still missed at the four 100 C corners after them, by up to 0.59 dB, and the row stays in
signoff/pending.

## The centring tool

`python -m frontmatch.centring --kit sky130` centres the spirals' outer diameters (Lg, Ls, Ld)
and the sides of C1, C3, Cex, Ct and Co on a netlist. It rewrites those values as parameters of
the netlist and runs one ngspice process a corner, each sweeping a batch of candidates with
`alterparam`, so the kit's models load once a batch. A compass search takes, batch by batch, the
candidate with the largest least S21 over the nine corners, charged 10 dB for every dB by which
S11 passes -11 dB or NF passes 3.85 dB at any corner. Each candidate is simulated over the band
and over 1.35 to 1.80 GHz, where the S21 peak is found by a parabola through the highest point.

Without `--once` the tool runs the centring loop on the RC extraction. After each trim it writes
the values into designs/sky130.toml, rebuilds the layout and the extraction, and simulates the
new extraction at the trimmed values. The loop stops when the rebuild moved Re(Zin) at f0 at
tt_27 by less than 1 ohm and the S21 peak by less than 0.3 %, and fails after three passes.
tests/test_centring.py holds a loop that stops, one that fails after three passes, a missing
extraction and garbled netlists, which must fail.

A batch of 17 candidates takes about 50 s on the extraction on 8 cores, and 5 s on the schematic.

## Gain budget on the schematic

The schematic must give at least 15 dB at the worst corner before the layout is judged (review
finding R13). The schematic of commit e593077 (N = 56, passives centred for the first layout)
was at 13.4 dB at ff_100, but it was not centred for itself (S11 -7.4 to -8.0 dB). Centred on the
schematic with N = 60, it reaches 16.3 dB at the worst corner.

| Corner | e593077, as built | N = 60, centred on the schematic |
|---|---|---|
| tt_27 | 15.06 dB | 18.21 dB |
| ss_0 | 15.45 dB | 18.55 dB |
| ss_100 | 13.88 dB | 16.83 dB |
| ff_0 | 14.91 dB | 18.20 dB |
| ff_100 | 13.36 dB | 16.32 dB |
| sf_0 | 15.40 dB | 18.59 dB |
| sf_100 | 14.04 dB | 17.06 dB |
| fs_0 | 15.45 dB | 18.66 dB |
| fs_100 | 14.01 dB | 17.03 dB |

The first column is the schematic of e593077 simulated with the centring tool's decks at its own
values. The second is `python -m frontmatch.centring --kit sky130 --once --netlist ...` on the
schematic of the design with N = 60 and the values of a first search on the extraction of
e593077 (24 batches), which does not
write the design file. Its values were Lg 419 um, Ls 101 um, Ld 368 um across, C1 27.9 um,
C3 12.8 um, Cex 2.2 um, Ct 4.6 um and Co 27.8 um square.

So the circuit carries 4.3 dB above the 12 dB limit on the schematic. On the extraction the same
block keeps only about 11.4 dB at ff_100 (below), so the layout costs about 5 dB at the worst
corner: about 1.2 dB of it in the extracted body sheets, which we do not trust, and the rest in
wiring capacitance at OUT, G1 and S and in the remaining resistance.

## Supply current and the mirror

The RF layout pass took most of the source resistance out, so the core current is now about
46 times IBIAS for N = 56, against 41 before. `python -m frontmatch.centring --kit sky130 --mirror
build/signoff/gps_lna_sky130/spec/values.csv` on the sign-off run of e593077 read 4.895 mA at
the worst corner (ff_100) and a mismatch spread of 5.7 % (one sigma over the ten samples). Two
sigma under the 6 mA limit is 5.39 mA, and at 0.0856 mA a finger the mirror allows 60 fingers
(5.24 mA at the worst corner). M1 and M2 went from 56 to 60 fingers. The current is set by N and
the DC wiring only, so it does not change with the centring passes.

## Centring passes

| Run | Pass | Search | Predicted at tt_27 | After the rebuild | Least S21 |
|---|---|---|---|---|---|
| first | 1 | 12 batches from the N = 56 values | Re(Zin) 30.9 ohm | not rebuilt (see below) | 11.37 dB (ff_100) |
| second | 1 | 10 batches | 31.04 ohm, peak 1.370 GHz | 30.93 ohm, 1.370 GHz | 11.43 dB (ff_100) |
| third | 1 | 8 batches | 31.11 ohm, peak 1.3762 GHz | 30.92 ohm, 1.3726 GHz (0.19 ohm, 0.26 %) | 11.36 dB (ff_100) |

The first run wrote its trim and then stopped in the rebuild, because the MIM reader in
frontmatch/layout/devices.py took a plate narrower than 2 um (Cex at 2.2 um) for a bottom-plate
strip. The reader now tells plates from strips at 1 um, and the second run started from the
values the first had written. The second run's peak figures were read on the 10 MHz grid of the
sweep, too coarse for the 0.3 % bound, so the third run was made after the parabolic peak went in.

The third run stopped after its first pass, since the rebuild moved Re(Zin) by 0.19 ohm and the
peak by 0.26 %. Its extraction at the centred values, as printed by the run:

| Corner | S21 (dB) | S11 (dB) | NF (dB) | Re(Zin) at f0 (ohm) | S21 peak (GHz) |
|---|---|---|---|---|---|
| tt_27 | 12.94 | -12.16 | 2.45 | 30.9 | 1.3726 |
| ss_0 | 13.20 | -12.21 | 2.43 | 31.4 | 1.3500 |
| ss_100 | 11.68 | -14.36 | 2.99 | 34.7 | 1.3609 |
| ff_0 | 13.12 | -10.94 | 2.19 | 28.4 | 1.3988 |
| ff_100 | 11.36 | -11.61 | 2.78 | 29.7 | 1.4092 |
| sf_0 | 13.35 | -11.82 | 2.31 | 30.4 | 1.3696 |
| sf_100 | 11.96 | -13.42 | 2.80 | 33.0 | 1.3831 |
| fs_0 | 13.31 | -11.73 | 2.31 | 30.2 | 1.3682 |
| fs_100 | 11.84 | -13.30 | 2.82 | 32.8 | 1.3808 |

The values it wrote are Lg 403 um, Ls 123.3 um, Ld 382.3 um across, C1 five units of 30 um,
C3 10.8 um, Cex 2.0 um, Ct 3.2 um and Co 30 um square. Cex and Ct sit at the kit's smallest
side and C1 and Co at its largest, so the search is held by the kit's bounds on four of its
eight variables.

## Sign-off on the centred extraction

`signoff run signoff/gps_lna_sky130.toml` in `.ci/run` on a clean clone of commit 29f58a1
(doc/results_sky130.md). The wiring of the Cex strap changed after the loop's last rebuild (a
notch in the S strap that the DRC flagged), so these figures are from a layout rebuilt once more
at the same values.

| Figure | tt_27 | Worst corner | After the RF layout pass (e593077), worst | Limit |
|---|---|---|---|---|
| S21 | 12.94 dB | 11.41 dB (ff_100) | 9.61 dB | at least 12 dB |
| S21 below 12 dB | | ss_100 11.69, fs_100 11.84, sf_100 11.96 dB | every corner | |
| S11 | -12.2 dB | -11.0 dB (ff_0) | -11.0 dB | at most -10 dB |
| NF | 2.55 dB | 3.60 dB (ss_100) | 3.92 dB | at most 4 dB |
| K minimum | 4.10 | 3.61 (ss_0) | 4.49 | at least 1 |
| largest delta | 0.947 | 0.951 (ss_100) | 0.958 | at most 1 |
| supply current | 5.20 mA | 5.42 mA (ff_100) | 4.89 mA | at most 6 mA |
| S22 | -6.8 dB | -6.6 dB (ss_100) | -8.2 dB | goal: at most -11 dB |

Over the ten mismatch samples at tt_27, S21 is 12.7 to 13.1 dB, S11 -12.3 to -12.0 dB, NF 2.51
to 2.61 dB and the supply current 4.73 to 5.59 mA. The current came out 0.18 mA above the
5.24 mA that the mirror rule predicted. `--mirror` on this run (5.42 mA at the worst corner,
4.1 % sigma over these ten samples) keeps 60 fingers with a target of 5.54 mA. Ten samples give
a rough sigma, 5.7 % in the first run and 4.1 % in this one, so the two sigma margin is
0.12 mA on the second estimate and would be short by 0.06 mA on the first.

## What is left of S21

At ff_100 the block is 0.59 dB short. The schematic centred for itself gives 16.3 dB there, so
the layout costs about 5 dB at the worst corner. The loss table of the RF layout pass books about
1.2 dB of it to the extracted substrate sheet under the NMOS rows, which doc/sky130_first_block.md
says we do not trust, and about 1.7 dB to wiring capacitance. One more run gave the search room past the
kit's side bounds, with C1 as six units and Co as two: after its first pass and rebuild the
least S21 was 11.27 dB at ff_100 (the extra units add wiring), the rebuild moved the peak by
0.44 %, and the run was stopped in its second pass and the design file put back. The ways on
that we see, none of them tried yet: less capacitance at OUT (the OUT strap crosses Ccas on metal5), so that Ld can
come down to f0 with a higher tank resistance; a bias that rises with temperature, since all four
misses are at 100 C; and a measured substrate model in place of Magic's sheet.

The S21 peak of the wide sweep sits near 1.37 to 1.41 GHz, 11 to 13 % below f0, and Re(Zin) at
f0 is 28 to 35 ohm. The search trades the peak for gain in the band: a smaller Ld would bring
the output resonance up to f0 with the capacitance now at OUT, but lowers the tank's resistance
more than the tuning gains, and S11 at ff_0 holds the input. Both figures lie outside the
project's own intent checks (Re(Zin) within 40 to 60 ohm, S21 peak within 3 % of f0) that the
fault issue will build, so this is listed as an open point of the design, not a result.

## Swing at OUT against -20 dBm

Review finding R2 asks whether OUT can take the swing at the P1dB limit. The operating point
comes from an ngspice op run of the schematic of the N = 60 design (passives do not change it).

| Corner | V(OUT) | V(A) | Vdsat M2 | Vsdsat M3 | Room down | Room up |
|---|---|---|---|---|---|---|
| tt_27 | 0.787 V | 0.323 V | 0.111 V | 0.233 V | 0.35 V | 0.78 V |
| ss_0 | 0.698 V | 0.353 V | 0.111 V | 0.226 V | 0.23 V | 0.88 V |
| ss_100 | 0.850 V | 0.362 V | 0.136 V | 0.266 V | 0.35 V | 0.68 V |
| ff_100 | 0.958 V | 0.313 V | 0.124 V | 0.267 V | 0.52 V | 0.58 V |

Room down is V(OUT) less V(A) and M2's Vdsat, and room up is VDD less M3's Vsdsat and V(OUT).
At -20 dBm the matched input carries 31.6 mV peak. With 13.3 dB at ss_0 the port sees 146 mV
peak, 0.21 mW. Co (30 um, about 1.8 pF, 55 ohm at f0) lifts the 50 ohm port to about 111 ohm at
OUT, so OUT swings about sqrt(2 x 0.21 mW x 111 ohm) = 0.22 V peak. That is just inside the
0.23 V of room at ss_0, so P1dB will sit close to -20 dBm there and is the row to watch when the
p1db bench is built. At tt_27 and the 100 C corners there is 0.13 V or more to spare.
