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

The last variant is the design. Centred on its own schematic (Lg with 4 turns at 444 um, before the
limit on the spiral size below), `python -m frontmatch.centring --kit sg13g2 --measure --netlist
build/sg13g2/gps_lna.spice` gave:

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

So the schematic is 1.7 dB short of the 15 dB budget at ss_100. With Lg at 6 turns and 320 um
(the spiral limit below), the same search on the schematic gave 13.42 dB at ss_100. As on SKY130, the search buys
gain with match: the S21 peak sits 90 to 135 MHz below f0 and Re(Zin) at 28 to 32 ohm.

## Headroom

`python -m frontmatch.headroom --kit sg13g2` runs an op of the schematic at the nine corners and
prints Vds, Vdsat (PSP's vdss) and their difference for M1, M2, M3, MB1 and MB2. It exits 1 if
M1, M2 or M3 has less than 50 mV at any corner. On the schematic of this commit, with the values
centred on the extraction (below):

| Corner | M1 | M2 | M3 | MB1 | MB2 | OUT | A | Supply current |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 97 mV | 141 mV | 384 mV | 94 mV | 138 mV | 0.602 V | 0.290 V | 4.57 mA |
| ss_0 | 127 mV | 76 mV | 457 mV | 131 mV | 192 mV | 0.543 V | 0.307 V | 4.48 mA |
| ss_100 | 109 mV | 81 mV | 378 mV | 108 mV | 118 mV | 0.582 V | 0.317 V | 4.40 mA |
| ff_0 | 80 mV | 210 mV | 351 mV | 73 mV | 125 mV | 0.643 V | 0.269 V | 4.70 mA |
| ff_100 | 62 mV | 217 mV | 269 mV | 47 mV | 47 mV | 0.686 V | 0.279 V | 4.69 mA |
| sf_0 | 106 mV | 169 mV | 377 mV | 105 mV | 187 mV | 0.619 V | 0.290 V | 4.59 mA |
| sf_100 | 89 mV | 177 mV | 295 mV | 81 mV | 110 mV | 0.662 V | 0.301 V | 4.54 mA |
| fs_0 | 98 mV | 114 mV | 431 mV | 97 mV | 131 mV | 0.566 V | 0.286 V | 4.59 mA |
| fs_100 | 80 mV | 119 mV | 352 mV | 71 mV | 52 mV | 0.606 V | 0.296 V | 4.54 mA |

The least is 62 mV, M1 at ff_100, and M2 has 76 mV at ss_0. Note that PSP places vdss near 98 %
of the saturated current, about 1.4 times the knee of the output curve, so these margins are
stricter than the same figures from SKY130's BSIM4, which sits at about 0.8 times the knee
(`--check` compares each Vdsat with the knee of a DC sweep of the device at its operating point).
The mirror's MB1 and MB2 fall to 47 mV at ff_100. They carry no signal, and the current at ff_100
is within 2 % of the other corners.

The room below OUT is what limits the large signal. With 12 dB of S21 at -20 dBm input, OUT swings
about 0.137 V peak (designs/sg13g2.toml), against 76 mV between OUT and the edge of M2's
saturation at ss_0 and 141 mV at tt_27, while above OUT there is 0.27 to 0.46 V. A hard-clip
estimate puts P1dB near -25 dBm at ss_0. OUT = VDD - Vsg3 sits low because M3 is a diode at DC, so
we do not expect the P1dB row (-20 dBm) to close in this topology at 1.2 V. The p1db bench, not
built yet, will measure it.

## Layout

`front-match layout --kit sg13g2` plans the cell with the same code as SKY130
(frontmatch/layout/floorplan.py and assembly.py), with the SG13G2 layers, sizes and generator steps
in floorplan_sg13g2.py and assembly_sg13g2.py and the rule values in kits/sg13g2.toml, section
layout. The transistors, MIM capacitors and rppd resistors come from Magic's generators of the kit.
The structure is that of the SKY130 block: M1 and M2 in two halves with dummy fingers on the same
diffusion and the one-finger replicas between dummies of their own, M3 in segments with n-tap
columns, a substrate guard ring, an n-tap ring and a tap strip between the NMOS rows strapped in
Metal1, the cascode gate behind Rcas with Ccas, Cb at Ld's terminal, M1's source on the Ls
terminal, and the core and capacitors between the spirals. MIM bottom plates and the tracks are on
Metal5, top plates and their straps on TopMetal1, the spirals and the RF straps on TopMetal2.

The generator contacts every finger at both ends, so each NMOS row has a gate bar above and below.
Magic writes no TopVia2 cut into a box under 1.9 um a side although its own extraction joins the two
metals, so the layout planner refuses such a box. The first build had two of them, which left the Ls ground
terminal and OUT open in the GDS.

### Spirals

The spirals are regular octagons on TopMetal2 drawn by the project from frontmatch/spiral.py, with
a TopMetal1 underpass from the inner end, an IND marker and a PWell block over a keep-out of 30 um
round the outer turn, and a Metal1 ring over p+ tap at its edge, tied to VSS. The kit's inductor2
generator in Magic was tried first. It draws a symmetric inductor whose turns are joined by
crossovers, and with 10 um turns those crossovers touch the neighbouring turns on TopMetal2, which
merges the turns into one shape and breaks TM2.b (12 errors in the bare cell), so it cannot be
described by turns, width, spacing and outer diameter.

Two kit rules limit the passives. Magic makes GatPoly no-fill of the IND marker, and GFil.i allows
at most 400 um a side, so a spiral is at most 344 um across (Lg went from 4 turns to 6 for this).
Magic's cap_cmim generator writes the top plate's via only from a 1.535 um side, so that is the
kit's least MIM side, and a smaller Cex was open in the GDS (doc/design_review.rst, L12 to L15).

## Centring on the extraction

`python -m frontmatch.centring --kit sg13g2` ran the loop of the SKY130 block on our RC
extraction (20 batches a pass, 4 parallel runs):

| Pass | Predicted at tt_27 | After the rebuild | Move | Least S21 of the search |
|---|---|---|---|---|
| 1 | Re(Zin) 28.84 ohm, peak 1.3608 GHz | 25.58 ohm, 1.3255 GHz | 3.26 ohm, 2.6 % | 9.77 dB (ss_100) |
| 2 | 28.6 ohm, 1.3205 GHz | 28.5 ohm, 1.3195 GHz | 0.1 ohm, 0.08 % | 8.68 dB (ss_100) |

The first pass started from the values of an earlier search on the extraction. Two earlier runs
did not finish: one stopped in its rebuild on the RFIN label (doc/design_review.rst, L14), and one
was stopped when the least MIM side changed (L13). In the run above the loop's own rebuild
after pass 2 failed, because the own LVS's read-back from the GDS was merged into the working tree
while the loop ran with the older flow loaded. The rebuild and the measurement after pass 2 were
then made with `front-match layout --kit sg13g2` and `python -m frontmatch.centring --kit sg13g2
--measure`, and they meet the loop's stop rule.

The search holds S11 at its target of -11 dB and pays for it in gain. The first pass moved C1 to
61 um and Co to 68 um, and the rebuilt layout then gave 3.3 ohm less Re(Zin), so the second pass
took Ls from 134 to 206 um and C1 to the kit's 75 um side, and S21 fell by 1.1 dB. Cex sits at the
kit's least side, Ld at the largest spiral, and C1 at the largest MIM, so three of the eight
variables are held by the kit's bounds. The design file holds the values of pass 2.

## Sign-off on the extraction

`signoff run signoff/gps_lna_sg13g2.toml` on the extraction of the centred design (commit b51e5a6)
ends SIGNOFF OPEN. DRC (the kit's KLayout deck), LEF and pex pass. All nine corners and the ten
mismatch samples are in doc/results_sg13g2.md. Three of the corners, with the schematic's least
Vds minus Vdsat beside them:

| Corner | S11 | S21 | NF | K min | Largest delta | Supply current | Least Vds - Vdsat (schematic) |
|---|---|---|---|---|---|---|---|
| tt_27 | -11.2 dB | 9.32 dB | 2.61 dB | 2.36 | 0.893 | 4.60 mA | 97 mV (M1) |
| ss_0 | -11.5 dB | 9.47 dB | 2.41 dB | 2.20 | 0.888 | 4.52 mA | 76 mV (M2) |
| ff_100 | -10.9 dB | 8.94 dB | 3.17 dB | 2.55 | 0.900 | 4.71 mA | 62 mV (M1) |

S11, NF, K, delta and the supply current are met at every corner and over mismatch (4.14 to
4.81 mA). S21 misses 12 dB by 2.5 to 3.3 dB. The stretch row S22 (-12.7 dB worst) is met,
and S12 (-25.3 dB), NF (1.5 dB) and the area (0.97 mm2) are missed.

With the values centred on the schematic, a sign-off run of the uncommitted working tree before
commit 81de1e9 read 10.36 dB of S21 at ss_100 but S11 of -6.6 dB at ff_0 on the extraction, so
the layout costs about 3 dB at equal values and the centring takes another 1.7 dB to restore the
match. `python -m frontmatch.losses --kit sg13g2 --corner ss_100` on the centred extraction:

| Resistors shorted | S21 | Change |
|---|---|---|
| none | 8.68 dB | |
| OUT | 9.35 dB | +0.67 dB |
| G1 | 9.02 dB | +0.34 dB |
| VSS | 8.88 dB | +0.20 dB |
| S | 8.81 dB | +0.13 dB |
| every net | 10.02 dB | +1.34 dB |

So wire resistance takes 1.3 dB, most of it on OUT, and the rest of the gap to the schematic sits
in the wiring capacitance and the match. This is the work of a gain budget on SG13G2, as issue 9
was on SKY130, and it is not done here.

### LVS with the spirals

signoff hands the cell to the kit's KLayout LVS deck because the schematic names the spirals
inductor2. The deck reads an inductor2 from an IND marker, pins on 27/2 with texts LA and LB on
27/25 and the text inductor2 on 63/0, which Magic's GDS style does not write, so the flow adds them
to each spiral cell after Magic. The deck then finds the three spirals on their nets with the
substrate on VSS, and reads w and s right. It counts turns as merged TopMetal2 shapes, though,
and our spirals are one TopMetal2 path each, so it reads one turn and a diameter of the outer
diameter less 2 w, and the LVS fails on those parameters alone. The kit's own generator draws its
turns as separate rings, which we could not use (Spirals above). The row stays open with a 'tool:'
reason in signoff/pending. The stand-in is the project's own netgen LVS of the stand-in read back
from its GDS, with the spiral cells left out and their terminals as ports, and the spiral
connectivity check on the GDS, the same as on SKY130. Before the read-back from the GDS was added,
that own LVS matched while three opens stood in the GDS (two TopVia2 boxes too small for a cut, and
Cex's top plate), which sign-off's deck found.

## Cost

Measured with `python -m frontmatch.cost --kit sg13g2 --netlist ...`, pinned to one core with
taskset, at tt_27, three times each on an 8-core machine with other runs going, on the extraction
after the first centring pass (1293 resistors, 189 transistor fingers) and on the schematic.

| Run | Extraction | Schematic |
|---|---|---|
| sp bench (one corner) | 0.89 to 0.99 s | 0.115 to 0.117 s |
| noise bench | 0.87 to 1.01 s | 0.114 to 0.115 s |
| stability bench | 1.06 to 1.16 s | 0.116 to 0.118 s |
| 20 ns transient, 10 ps step (2008 steps) | 6.4 to 7.1 s | 0.25 s |
| time per transient step | 2.9 to 3.2 ms | 0.07 ms |

A sign-off run of the three benches at nine corners and ten mismatch samples takes about 15 s of
wall time on this machine. At 3 ms a step, the short forms of review finding R15 (about 15,000
two-tone and 64,000 p1db steps a corner) would take about 4 minutes a corner, or 36 minutes for
nine corners on one core, so on SG13G2 too the bench issue must shorten the p1db form.

`.ci/run` on a clean clone of commit 3ca2074 (an empty HOME, 8 cores) ran the tests, built both
kits' layouts and ran both sign-off runs side by side in 347 s in all, of which the tests took
248 s, and the two layouts and the two sign-off runs the other 99 s, against the 60 minute limit.
