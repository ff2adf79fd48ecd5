# gps_lna on SKY130: gain budget and centring on the RC extraction

After the RF layout pass (gps_lna on SKY130: the first block) the block met every row on our RC
extraction except S21, which missed 12 dB at every corner. This note covers the steps taken on it:
the gain budget on the schematic, the finger count of the mirror, the centring of the passives on
the extraction with the layout rebuilt after each trim, and a second pass on the layout and the
finger width. After the first three, S21 still missed 12 dB at the four 100 C corners by up to
0.59 dB. After the second pass, `signoff run` on the extraction meets S21 at every corner and over
the ten mismatch samples at tt_27 (gps_lna on SKY130: sign-off figures), and the S21 row has left
signoff/pending.

## The centring tool

`python -m frontmatch.centring --kit sky130` centres the spirals' outer diameters (Lg, Ls, Ld)
and the sides of C1, C3, Cex, Ct and Co on a netlist. It rewrites those values as parameters of
the netlist and runs one ngspice process a corner, each sweeping a batch of candidates with
`alterparam`, so the kit's models load once a batch. A compass search takes, batch by batch, the
candidate with the largest least S21 over the nine corners, charged 10 dB for every dB by which
S11 passes -11 dB or NF passes 3.85 dB at any corner. Each candidate is simulated over the band
and over 1.0 to 2.2 GHz in 10 MHz steps, where the S21 peak is found by a parabola through the
highest point. The sweep ran from 1.35 to 1.80 GHz until the fifth run below, whose peaks fell
on its lower edge.

Without `--once` the tool runs the centring loop on the RC extraction. After each trim it writes
the values into designs/sky130.toml, rebuilds the layout and the extraction, and simulates the
new extraction at the trimmed values. The loop stops when the rebuild moved Re(Zin) at f0 at
tt_27 by less than 1 ohm and the S21 peak by less than 0.3 %, and fails after three passes. A
peak on either edge of the sweep is not a peak, so the loop fails there too instead of judging
its move. tests/test_centring.py holds a loop that stops, one that fails after three passes, a
peak at each edge, a missing extraction and garbled netlists, which must fail. `--measure` only
simulates the design file's values at the nine corners and prints the table below.

A batch of 17 candidates takes about 57 s on the extraction of commit 9c86bce on 8 cores (the
last run: 8 batches in 457 s), and about 9 s on the schematic.

## Gain budget on the schematic

The schematic must give at least 15 dB at the worst corner before the layout is judged (review
finding R13). The schematic of commit e593077 (N = 56, passives centred for the first layout)
was at 13.4 dB at ff_100, but it was not centred for itself (S11 -7.4 to -8.0 dB). Centred on the
schematic with N = 60, it reaches 16.3 dB at the worst corner.

| Corner | e593077, as built | N = 60, centred on the schematic | 9c86bce, as built | 4 um fingers, centred on the schematic |
|---|---|---|---|---|
| tt_27 | 15.06 dB | 18.21 dB | 16.74 dB | 18.24 dB |
| ss_0 | 15.45 dB | 18.55 dB | 17.05 dB | 18.56 dB |
| ss_100 | 13.88 dB | 16.83 dB | 15.49 dB | 16.91 dB |
| ff_0 | 14.91 dB | 18.20 dB | 16.87 dB | 18.22 dB |
| ff_100 | 13.36 dB | 16.32 dB | 15.69 dB | 17.00 dB |
| sf_0 | 15.40 dB | 18.59 dB | 17.08 dB | 18.58 dB |
| sf_100 | 14.04 dB | 17.06 dB | 15.76 dB | 17.19 dB |
| fs_0 | 15.45 dB | 18.66 dB | 17.11 dB | 18.65 dB |
| fs_100 | 14.01 dB | 17.03 dB | 15.72 dB | 17.16 dB |

The first column is the schematic of e593077 simulated with the centring tool's decks at its own
values. The second is `python -m frontmatch.centring --kit sky130 --once --netlist ...` (24
batches, which do not write the design file) on the schematic of the design with N = 60 and the
values of a first search on the extraction of e593077. Its values were Lg 419 um, Ls 101 um,
Ld 368 um across, C1 27.9 um, C3 12.8 um, Cex 2.2 um, Ct 4.6 um and Co 27.8 um square. That
design file was never committed, so the column cannot be rerun from the repository.

The third column is the schematic of the final design (commit 9c86bce) at the values that the
loop centred on the extraction, from `python -m frontmatch.centring --kit sky130 --measure
--netlist build/sky130/gps_lna.spice`. The same command on the build of commit f094182, whose
design file holds the same values, gives the same column to the printed digit. It meets the
15 dB budget at every corner, with S11 of -8.91 to -9.86 dB, because those values match the
extraction and not the schematic. The fourth is the 4 um variant centred on its own schematic
(see Finger width below).

So the circuit of e593077 carried 4.3 dB above the 12 dB limit on the schematic. On the extraction
the same block keeps only about 11.4 dB at ff_100 (below), so the layout costs about 5 dB at the
worst corner. About 1.2 dB of it sits in the extracted body sheets, which we do not trust, and the
rest in wiring capacitance at OUT, G1 and S and in the remaining resistance.

### Finger width

With 5 um fingers every search left Cex at the kit's smallest side, so the input wanted less
gate capacitance than M1 had. In the inductively degenerated stage the matched gain goes with
gm/Cgs, so M1 and its replica MB1 (and M2 and MB2, which share the unit) were tried narrower at
the same finger count, and so at the same current. Each variant was centred on its own schematic
with `python -m frontmatch.centring --kit sky130 --once --design VARIANT --netlist SCHEMATIC
--models MODELS` (16 batches each), from the design file of the fifth run below with only the
finger width changed. The variants' schematics were written by a script outside the repository,
so this table cannot be rerun from it.

| Finger width | Least S21 on the schematic | Corner | S21 at ff_100 | Lg, Ls, Ld across |
|---|---|---|---|---|
| 5 um | 16.39 dB | ff_100 | 16.39 dB | 411, 104, 382 um |
| 4 um | 16.91 dB | ss_100 | 17.00 dB | 427, 100, 398 um |
| 3 um | 16.38 dB | ss_100 | 17.26 dB | 462, 92, 398 um |

At 3 um ss_100 falls back (the narrow device runs short of overdrive at the slow, hot corner)
and Lg grows to 462 um. The design takes 4 um. An ngspice op run of the schematic of commit
9c86bce at tt_27, with device probes, gave M1 gm 54.4 mS at 5.15 mA (gm/ID 10.6 /V) and Cgg
184 fF, so gm/(2 pi Cgg) is about 47 GHz. That deck was written outside the repository and cannot
be rerun from it.

## Supply current and the mirror

The RF layout pass took most of the source resistance out, so the core current is now about
46 times IBIAS for N = 56, against 41 before. `python -m frontmatch.centring --kit sky130 --mirror
build/signoff/gps_lna_sky130/spec/values.csv` on the sign-off run of e593077 read 4.895 mA at
the worst corner (ff_100) and a mismatch spread of 5.7 % (one sigma over the ten samples). Two
sigma under the 6 mA limit is 5.39 mA, and at 0.0856 mA a finger the mirror allows 60 fingers
(5.24 mA at the worst corner). M1 and M2 went from 56 to 60 fingers. The current is set by N and
the DC resistance under M1's source, so the centring moves it only through Ls, whose trace is
part of that resistance.

After the second pass (4 um fingers) the same rule on the sign-off run of commit f094182, whose
design file is that of 9c86bce, reads 5.319 mA at the worst corner (ff_0, with ff_100 within 1 uA)
and 5.7 % sigma over the ten samples. So the target is 5.39 mA and 60 fingers stay, with 0.07 mA of
margin to the two sigma target. The wider Ls trace tried below would have raised the current at
ff_100 from 5.38 to 5.65 mA, past that target.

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

The next four runs came with the second pass (below). Each stopped after one pass.

| Run | After | Search | Predicted at tt_27 | After the rebuild | Least S21 | Supply current at ff_100 |
|---|---|---|---|---|---|---|
| fourth | PMOS taps, RFOUT in metal3 | 14 batches | 30.48 ohm, peak 1.3907 GHz | 30.47 ohm, 1.3910 GHz | 11.95 dB (ff_100) | 5.43 mA |
| fifth | tank return in metal4 | 12 batches | 30.39 ohm, peak 1.3500 GHz | 30.40 ohm, 1.3500 GHz | 11.84 dB (ff_100) | 5.38 mA |
| sixth | 4 um fingers | 13 batches | 30.26 ohm, peak 1.3500 GHz | 30.26 ohm, 1.3500 GHz | as the seventh (ss_100) | 5.32 mA |
| seventh | sweep 1.0 to 2.2 GHz | 8 batches | 30.26 ohm, peak 1.3430 GHz | 30.26 ohm, 1.3429 GHz (0.00 ohm, 0.01 %) | table below (ss_100) | 5.32 mA |

The currents are those of the sp bench in `python -m frontmatch.losses --corner ff_100` on the
rebuilt extraction, for the fourth run on the next build (the tank return added at the same
values). The fifth run left Ls at 133 um across (123 um before the fourth), and the longer trace
under M1's source lowered the current. The first three runs did not record the current after
their rebuild.

The fifth and sixth runs read their peaks on the lower edge of the old sweep, so their stop was
not judged on a real peak. The sweep was widened and the loop made to fail on an edge, and the
seventh run repeated the loop from the sixth run's values. It moved only Cex (2.0 to 2.1 um).
Its extraction at the centred values, as printed by the run, and again to the printed digit by
`python -m frontmatch.centring --kit sky130 --measure --jobs 2` on the build of commit f094182:

| Corner | S21 (dB) | S11 (dB) | NF (dB) | Re(Zin) at f0 (ohm) | S21 peak (GHz) |
|---|---|---|---|---|---|
| tt_27 | 13.55 | -12.17 | 2.32 | 30.3 | 1.3429 |
| ss_0 | 13.72 | -12.31 | 2.32 | 30.6 | 1.3188 |
| ss_100 | 12.24 | -14.45 | 2.88 | 34.1 | 1.3374 |
| ff_0 | 13.83 | -11.00 | 2.06 | 28.0 | 1.3663 |
| ff_100 | 12.67 | -12.09 | 2.49 | 30.1 | 1.3767 |
| sf_0 | 13.96 | -11.83 | 2.19 | 29.7 | 1.3396 |
| sf_100 | 12.67 | -13.44 | 2.67 | 32.5 | 1.3554 |
| fs_0 | 13.85 | -11.71 | 2.19 | 29.4 | 1.3374 |
| fs_100 | 12.50 | -13.34 | 2.68 | 32.3 | 1.3530 |

designs/sky130.toml holds the values of the seventh run. Ct sits at the kit's smallest side, and
C1 and Co at its largest.

## Sign-off on the centred extraction

`signoff run signoff/gps_lna_sky130.toml` (signoff 1.6c) on the build of commit f094182, whose
design file is that of 9c86bce, ends OPEN. Its figures agree with the run of 9c86bce to every
digit that run printed, and with the run of commit f7d034a that gps_lna on SKY130: sign-off
figures gives, to every digit printed there. The lvs item keeps its 'tool:' row, and the IIP3 and
P1dB rows wait for their benches. The limits are those of signoff/gps_lna_sky130.limits.toml. DRC
is clean in the kit's KLayout deck, and the project's own LVS of the stand-in in the build of
f094182 matches.

Before the second pass, the run of commit 29f58a1 (after the first three centring runs) gave
these worst corners:

| Figure | Worst corner (29f58a1) |
|---|---|
| S21 | 11.41 dB (ff_100) |
| S11 | -11.0 dB (ff_0) |
| NF | 3.60 dB (ss_100) |
| K minimum | 3.61 (ss_0) |
| largest delta | 0.951 (ss_100) |
| supply current | 5.42 mA (ff_100) |
| S22 | -6.6 dB (ss_100) |

## The second pass on S21

### Where the gain went at ff_100

`python -m frontmatch.losses --kit sky130 --corner ff_100` on the build of commit 8261e56 (the
layout after the third centring run) and on the build of commit 9c86bce. The same command on the
build of commit f094182 (`--jobs 2`) gives the 9c86bce column again to the printed digit.

| Resistors shorted | 8261e56 | 9c86bce |
|---|---|---|
| none (S21 as extracted) | 11.36 dB | 12.67 dB |
| VSS | +0.62 dB | +0.42 dB |
| VDD | +0.55 dB | +0.21 dB |
| OUT | +0.25 dB | +0.14 dB |
| S | +0.23 dB | +0.28 dB |
| RFOUT (one resistor) | +0.18 dB | +0.00 dB |
| G1 | +0.10 dB | +0.07 dB |
| A | +0.09 dB | +0.10 dB |
| every net | +2.07 dB (13.43 dB) | +1.23 dB (13.90 dB) |

At ss_100, the worst corner now, the same command on the build of commit f094182 gives VSS
+0.51, S +0.25, VDD +0.23 and OUT +0.13 dB, and +1.29 dB (13.52 dB) with every resistor shorted.
Shorting S raises the supply current (5.318 to 5.601 mA at ff_100), since the source wiring
degenerates M1 against its replica at DC as well.

Two probes pointed at the rest. Both were made outside the repository and cannot be rerun from it.
With each transistor's body terminal moved onto its supply in the netlist of 8261e56, S21 at ff_100
rose by 0.54 dB for the PMOS, 0.20 dB for the NMOS and 0.74 dB for both. Magic's extraction joins
the n-well under the PMOS row into a chain of 43 ohm links from finger to finger, tied to the ring
at three points only, so the middle fingers' bodies sat about 470 ohm from VDD. And the
S-parameters at f0 at ff_100 gave a maximum available gain of 12.72 dB against 11.37 dB of S21,
most of the difference in the output mismatch (S22 -7.1 dB). Moving Co or Ld alone recovers little
of it, because S11 at ff_0 moves with the output through M3's Cgd. Co at 38 um gave 11.57 dB with
S11 at -10.54 dB.

### The steps

Least S21 over the nine corners at the passive values of the run before, each after the layout
was rebuilt. These came from the centring tool's simulation (the same as `--measure`) on
intermediate builds that were not committed, so they cannot be rerun from the repository.

| Step | Least S21 | Worst S11 | Kept |
|---|---|---|---|
| 8261e56 as built | 11.36 dB (ff_100) | -10.94 dB | |
| PMOS row in four segments of at most 24 fingers, n-tap columns in the cuts | 11.61 dB | -11.02 dB | yes |
| the same with segments of at most 12 fingers | 11.54 dB | -10.97 dB | no |
| Co's bottom plate onto the RFOUT track in metal3 | 11.87 dB | -11.11 dB | yes |
| fourth centring run | 11.95 dB | -11.06 dB | yes |
| tank return in metal4 from Cb and Ccas to the Ls ground terminal | 12.10 dB | -10.38 dB | yes |
| metal4 over the whole S bar | 11.92 dB, against 11.95 dB | -11.00 dB | no |
| fifth centring run | 11.84 dB | -11.00 dB | yes |
| S11 target of -10.5 dB in the search instead of -11 dB | 12.09 dB | -10.50 dB | no |
| 4 um fingers on M1, MB1, M2 and MB2 | 12.35 dB (ss_100) | -10.20 dB | yes |
| sixth and seventh centring runs | see Centring passes (ss_100) | -11.00 dB | yes |

The PMOS row. M3 is now four segments (24, 24, 22 and 24 fingers, the two row-end dummies
included) with an n-tap column in each cut, tied to the VDD strip over the row by a via. The
cuts fall on drain columns, so the gate contacts keep alternating and the two gate bars run on
across each cut, and only the two ends of the row carry dummies. The body chain now breaks into
four chains of 22 to 24 links, and the median body resistance of the M3 fingers fell from 468 to
279 ohm. Segments of 12 fingers brought it to 166 ohm but lost more in the drain ends and the
longer row than the taps gave. These body resistances were worked out from the extractions outside
the repository and cannot be rerun from it.

The output port. Co's bottom plate reached the RFOUT pin through the array's metal4 strip (under
1 um wide) and a 2 um metal3 track, which Magic extracts as one 3.90 ohm resistor in series with the
50 ohm load. The RFOUT track is now 4 um wide and the last of the channel, next to the passives
row, and Co's metal3 bottom plate joins it in metal3 across its width (0.012 ohm). The metal4 drops
from the top plates of the passives in that row are now the plate's width less 1 um (0.8 um
before).

The tank return. The current of Ld's cold end returned from Cb and Ccas through the guard ring's
metal1 to the Ls ground terminal, where the VSS pin is. A 3 um metal4 strap now runs down the
right of the guard ring and under it to that terminal.

The false operating point. With the tank return in place, ngspice settled at ff_0 on an operating
point with 0.1 mA of supply current: IBIAS at about 1.4e9 V, VB at -1.1 V, and the reference
current flowing as gate current of MB2. Every bench deck now starts its operating point with
`.nodeset v(IBIAS)={0.6*vdd}` (frontmatch/templates/bench_dut.j2, and the cost probe's deck),
and ff_0 then settles at 5.31 mA with IBIAS at 1.11 V.

The finger width: see Finger width above.

Not adopted. A 16 um trace on Ls (10 um now) at the same outer diameter gave 12.54 dB at ff_100 but
S11 at -9.93 dB, and it raised the supply current at ff_100 from 5.38 to 5.65 mA, past the two
sigma target, because the spiral's DC resistance sits under M1's source and not under the
replica's. A 24 um trace on Ld gave +0.26 dB with S11 at -10.28 dB at ff_0. Neither was centred
further.

## What stays open

The margins of the sign-off run of f094182 are small: 0.237 dB on S21 at ss_100, 0.996 dB on
S11 at ff_0, 0.514 dB on NF at ss_100, and 0.07 mA between the worst-corner current and the two
sigma target. The extracted substrate and n-well sheets that carry part of the body loss are
still Magic's tile model (gps_lna on SKY130: the first block, section The body network), so
these figures lean on a model we trust to its order of magnitude only.

The S21 peak of the wide sweep sits at 1.32 to 1.38 GHz, 13 to 16 % below f0, and Re(Zin) at f0
is 28 to 34 ohm. The search trades both for gain in the band with S11 held at -11 dB, and S22
misses its goal at every corner, since OUT sees about 106 ohm through Co. These lie outside the
intent of front-match architecture, section Sizing (its centring step trims for Zin of 50 ohm and
the S21 peak on f0), and outside the project's own intent checks (Re(Zin) within 40 to 60 ohm,
S21 peak within 3 % of f0) that the planted-fault work will build. They are an open point of the
design, not a result.

The area in the sign-off run of f094182 is 0.664 mm² (0.595 mm² after the RF layout pass),
because the centring made Lg and Ld larger. It is a goal, and missed.

## Swing at OUT against -20 dBm

Review finding R2 asks whether OUT can take the swing at the P1dB limit. `python -m
frontmatch.headroom --kit sky130 --jobs 2` on the build of commit f094182 (the design of 9c86bce,
4 um fingers) gives the operating point of the schematic at the nine corners. M2's margin
(Vds - Vdsat) is the room below OUT, and M3's margin (Vsd - Vsdsat) the room above it.

| Corner | OUT | A | Room down (M2) | Room up (M3) |
|---|---|---|---|---|
| tt_27 | 0.787 V | 0.323 V | 342 mV | 775 mV |
| ss_0 | 0.697 V | 0.353 V | 222 mV | 872 mV |
| ss_100 | 0.849 V | 0.364 V | 336 mV | 680 mV |
| ff_0 | 0.799 V | 0.292 V | 406 mV | 778 mV |
| ff_100 | 0.960 V | 0.306 V | 528 mV | 569 mV |
| sf_0 | 0.675 V | 0.316 V | 243 mV | 904 mV |
| sf_100 | 0.835 V | 0.328 V | 367 mV | 703 mV |
| fs_0 | 0.812 V | 0.323 V | 376 mV | 755 mV |
| fs_100 | 0.968 V | 0.334 V | 497 mV | 554 mV |

At -20 dBm the matched input carries 31.6 mV peak. With the 13.7 dB of S21 at ss_0 the port sees
153 mV peak, 0.23 mW. Co (about 1.8 pF, with about 0.11 pF of OUT to RFOUT wiring beside it,
53 ohm at f0) lifts the 50 ohm port to about 106 ohm at OUT, so OUT swings about
sqrt(2 x 0.23 mW x 106 ohm) = 0.22 V peak. That is about the room below OUT at ss_0, with sf_0
close behind, so P1dB will sit close to -20 dBm there and is the row to watch when the p1db bench
is built. At tt_27 and the 100 C corners there is 0.11 V or more to spare.
