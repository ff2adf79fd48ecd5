# gps_lna on SG13G2: the first block

This is the same current-reuse inverter LNA as on SKY130 (gps_lna on SKY130: the first block,
section Circuit), taken onto IHP SG13G2 at 1.2 V with sg13_lv_nmos, sg13_lv_pmos, cap_cmim and
rppd, through layout, our own RC extraction and `signoff run`. At 1.2 V the stack of M3, M2 and M1
has about 0.5 V less room than on SKY130, so the sizing starts from the headroom and the gain comes
second. The sizes are those of designs/sg13g2.toml.

## Sizing

The first numbers came from the gm/ID tables (M1 at gm/ID 12 with 7.5 um fingers, M3 at gm/ID 10
at L 0.13 um). Centred on the schematic, they fell well short of the 15 dB budget that the layout
needs at the worst corner (review finding R13). Three changes, each centred on its own schematic
with the same search, closed part of the gap:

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
--netlist SCHEMATIC --models MODELS` (25 batches each). Their design files and schematics were
written outside the repository, so this table cannot be rerun from it.

More current does not help, because M1's gate capacitance grows with it and the input Q falls.
A wider M3 loads OUT. What the output node lacked was resistance. At L 0.13 um M3's output
conductance sat in parallel with the tank, and at 0.18 um it is about halved. A narrower M1 has a
higher gm/Cgg at the same current, the same trade as the finger width on SKY130, but its Vdsat
rises, so M2 keeps its 7.5 um fingers (and MB2 with it, the replica of M2) at a lower Vgs and
Vdsat, and takes the room that M1 gives up. The input match and the stability network follow the
SKY130 block. C1 is large and C3 small, Cex sets Re(Zin), Rb (2 kohm) and Rf (20 kohm) are rppd,
and Cb and Ccas are MIM arrays.

The last variant is the design. Centred on its own schematic, with Lg at 4 turns and 444 um across
(before the limit on the spiral size below), `python -m frontmatch.centring --kit sg13g2 --measure
--netlist build/sg13g2/gps_lna.spice` gave the table below. That design file was never committed,
so the table cannot be rerun from the repository.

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

So the schematic is 1.7 dB short of the 15 dB budget at ss_100. The same search with Lg at 6 turns
and 320 um across gave 13.42 dB at ss_100, on a design file that was also written outside the
repository. As on SKY130, the search buys gain with match. The S21 peak sits 90 to 135 MHz below
f0, and Re(Zin) at 28 to 32 ohm.

## Headroom

### First-order estimate

M3 is a diode at DC through Rf, so OUT = VDD - Vsg3. The mirror sets VB to the Vgs of MB1, the
cascode gate sits at CG = VB + IBIAS Rc, and node A at CG - Vgs2, so Vds1 = A and Vds2 = OUT - A.
Rc is about 2.7 kohm with its heads, 10 % up at ss and down at ff with rppd's wcs and bcs. We take
each Vgs as the device's threshold at the corner plus its overdrive at tt_27 (0.16 V for M1 and
MB1, 0.12 V for M2, 0.21 V for M3), and each Vdsat as 2 / (gm/ID), with gm/ID of 10.6, 11.7 and
8.5 /V for M1, M2 and M3 at tt_27. The thresholds are those of the headroom run below, read from
its ngspice output.

| Corner | Vth1 | Vth2 | Vth3 | OUT | A | Vds1 - Vdsat1 | Vds2 - Vdsat2 | Vsd3 - Vsdsat3 |
|---|---|---|---|---|---|---|---|---|
| ss_0 | 0.49 V | 0.51 V | 0.46 V | 0.53 V | 0.31 V | 0.12 V | 0.05 V | 0.43 V |
| ff_100 | 0.35 V | 0.37 V | 0.30 V | 0.69 V | 0.26 V | 0.07 V | 0.27 V | 0.27 V |

The simulated margins below agree with these to about 25 mV, except M2 at ff_100, where the
estimate is about 50 mV high. Rc decides where the room goes. A shorter Rc moves A down and the
tight device from M1 at ff_100 to M2 at ss_0, and at 5.0 um the two are about equal.

### Simulated

`python -m frontmatch.headroom --kit sg13g2` runs an op of the schematic at the nine corners and
prints Vds, Vdsat (PSP's vdss) and their difference for M1, M2, M3, MB1 and MB2. It exits 1 if
M1, M2 or M3 has less than 50 mV at any corner. The table is its output for the build of commit
f094182 (`--jobs 2 --check`), whose design holds the values centred on the extraction (below).

| Corner | M1 | M2 | M3 | MB1 | MB2 | OUT | A | Supply current |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 97 mV | 141 mV | 384 mV | 94 mV | 138 mV | 0.602 V | 0.290 V | 4.567 mA |
| ss_0 | 127 mV | 76 mV | 457 mV | 131 mV | 192 mV | 0.543 V | 0.307 V | 4.476 mA |
| ss_100 | 109 mV | 81 mV | 378 mV | 108 mV | 118 mV | 0.582 V | 0.317 V | 4.398 mA |
| ff_0 | 80 mV | 210 mV | 351 mV | 73 mV | 125 mV | 0.643 V | 0.269 V | 4.703 mA |
| ff_100 | 62 mV | 217 mV | 269 mV | 47 mV | 47 mV | 0.686 V | 0.279 V | 4.689 mA |
| sf_0 | 106 mV | 169 mV | 377 mV | 105 mV | 187 mV | 0.619 V | 0.290 V | 4.585 mA |
| sf_100 | 89 mV | 177 mV | 295 mV | 81 mV | 110 mV | 0.662 V | 0.301 V | 4.535 mA |
| fs_0 | 98 mV | 114 mV | 431 mV | 97 mV | 131 mV | 0.566 V | 0.286 V | 4.585 mA |
| fs_100 | 80 mV | 119 mV | 352 mV | 71 mV | 52 mV | 0.606 V | 0.296 V | 4.538 mA |

M1 at ff_100 has the least margin of the core, and M2 is tightest at ss_0. Note that PSP places
vdss near 98 % of the saturated current, about 1.4 times the knee of the output curve, so these
margins are stricter than the same figures from SKY130's BSIM4, which sits at about 0.8 times the
knee (`--check` compares each Vdsat with the knee of a DC sweep of the device at its operating
point, and every device passed it in this run). The mirror's MB1 and MB2 fall below 50 mV at
ff_100. They carry no signal, and the supply current at ff_100 is within 0.3 % of that at ff_0,
so the mirror still holds its ratio there.

### Room below OUT

The room below OUT is what limits the large signal. At the 12 dB of S21 that the specification
asks, -20 dBm at the input puts -8 dBm into the port, 0.126 V peak on 50 ohm. Co (4.65 pF,
21.7 ohm at f0) in series with the port looks like about 59 ohm in shunt at OUT,
so OUT swings about 0.137 V peak. That is more than M2's margin at ss_0 and about equal to it at
tt_27, while M3 has 0.27 to 0.46 V above OUT. A hard-clip estimate from M2's margin puts P1dB near
-25 dBm at ss_0. OUT = VDD - Vsg3 sits low because M3 is a diode at DC, and the room belongs
above A.

A review deck, run outside the repository on the SG13G2 extraction of commit 7d118d7, read P1dB of
-12.0 dBm at ss_0 in a single-tone transient (front-match architecture, sections Benches and
Risks), because the cascode leaves saturation gradually and gm falls slowly. So the hard-clip
estimate is pessimistic. The p1db bench, not built yet, will measure the row.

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
Magic writes no TopVia2 cut into a box smaller than the TopVia2 side of kits/sg13g2.toml, although
its own extraction joins the two metals, so the layout planner refuses such a box. The first build
had two of them, which left the Ls ground terminal and OUT open in the GDS.

### Spirals

The spirals are regular octagons on TopMetal2 drawn by the project from frontmatch/spiral.py, with
a TopMetal1 underpass from the inner end, an IND marker and a PWell block over the kit file's
keep-out round the outer turn, and a Metal1 ring over p+ tap at its edge, tied to VSS. The kit's
inductor2 generator in Magic was tried first. It draws a symmetric inductor whose turns are joined
by crossovers, and with 10 um turns those crossovers touch the neighbouring turns on TopMetal2,
which merges the turns into one shape and breaks TM2.b (12 errors in the bare cell), so it cannot
be described by turns, width, spacing and outer diameter.

Two kit rules limit the passives, and kits/sg13g2.toml gives both limits with the rules they come
from. Magic makes GatPoly no-fill of the IND marker, and GFil.i bounds the side of a no-fill area,
so the kit file caps a spiral's outer diameter (Lg went from 4 turns to 6 to stay under it).
Magic's cap_cmim generator writes the top plate's via only from a certain side upwards, which the
kit file holds as the least MIM side, and a smaller Cex was open in the GDS (Design review
findings, rows L12 and L13).

## Centring on the extraction

`python -m frontmatch.centring --kit sg13g2` ran the loop of the SKY130 block on our RC
extraction (20 batches a pass, 4 parallel runs). The loop ran in a working tree with uncommitted
changes before commit b51e5a6, so this table cannot be rerun from the repository.

| Pass | Predicted at tt_27 | After the rebuild | Move | Least S21 of the search |
|---|---|---|---|---|
| 1 | Re(Zin) 28.84 ohm, peak 1.3608 GHz | 25.58 ohm, 1.3255 GHz | 3.26 ohm, 2.6 % | 9.77 dB (ss_100) |
| 2 | 28.6 ohm, 1.3205 GHz | 28.5 ohm, 1.3195 GHz | 0.1 ohm, 0.08 % | 8.68 dB (ss_100) |

The first pass started from the values of an earlier search on the extraction. Two earlier runs
did not finish. One stopped in its rebuild on the RFIN label (Design review findings, row L14),
and one was stopped when the least MIM side changed (row L13). In the run above the loop's own
rebuild after pass 2 failed, because the own LVS's read-back from the GDS was merged into the
working tree while the loop ran with the older flow loaded. The rebuild and the measurement after
pass 2 were then made with `front-match layout --kit sg13g2` and `python -m frontmatch.centring
--kit sg13g2 --measure`, and they meet the loop's stop rule. The same two commands on commit
f094182 (`--jobs 2`) give the figures of pass 2 after the rebuild again, Re(Zin) of 28.5 ohm and
the S21 peak at 1.3195 GHz at tt_27.

The search holds S11 at its target of -11 dB and pays for it in gain. The first pass moved C1 to
61 um and Co to 68 um, and the rebuilt layout then gave 3.3 ohm less Re(Zin), so the second pass
took Ls from 134 to 206 um and C1 to the kit's largest side, and S21 fell by 1.1 dB. Cex sits at the
kit's least side, Ld at the largest spiral, and C1 at the largest MIM, so three of the eight
variables are held by the kit's bounds. The design file holds the values of pass 2.

## Sign-off on the extraction

`signoff run signoff/gps_lna_sg13g2.toml` on the build of commit f094182, which holds the values of
pass 2, ends SIGNOFF OPEN. Its figures at the nine corners and over the ten mismatch samples at
tt_27 agree to every printed digit with those of the run of commit f7d034a that gps_lna on SG13G2:
sign-off figures gives. DRC (the kit's KLayout deck), LEF and pex pass. S11, NF, K, delta and the
supply current are met at every corner and over the mismatch samples. S21 misses 12 dB at every
corner and in every mismatch sample, and the lvs item is open (LVS with the spirals, below). IIP3
and P1dB wait for their benches. Of the stretch rows, S22 is met, and NF, S21, S12 and the area are
missed.

With the values centred on the schematic, a sign-off run read 10.36 dB of S21 at ss_100 but S11
of -6.6 dB at ff_0 on the extraction. That run was made on an uncommitted working tree before
commit 81de1e9 and cannot be rerun from the repository. So the layout costs about 3 dB at equal
values, and the centring gives up about another 1.7 dB to restore the match.

`python -m frontmatch.losses --kit sg13g2 --corner ss_100 --jobs 2` on the build of commit
f094182 gives, for the nets that move S21 by 0.1 dB or more:

| Resistors shorted | S21 | Change |
|---|---|---|
| none | 8.68 dB | |
| OUT | 9.35 dB | +0.67 dB |
| G1 | 9.02 dB | +0.34 dB |
| VSS | 8.88 dB | +0.20 dB |
| S | 8.81 dB | +0.13 dB |
| every net | 10.02 dB | +1.34 dB |

So wire resistance takes 1.3 dB, most of it on OUT, and the rest of the gap to the schematic sits
in the wiring capacitance and the match. Shorting S raises the supply current from 4.434 to
4.601 mA, because the source wiring degenerates M1 against its replica at DC. The gain budget
that gps_lna on SKY130: gain budget and centring on the RC extraction worked for SKY130 is not
done here for SG13G2.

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

Measured with `python -m frontmatch.cost --kit sg13g2 --netlist ...` on the build of commit
f094182, pinned to one core with taskset, at tt_27, six times each on an 8-core machine shared
with other runs, on the extraction (1293 resistors, 189 transistor fingers) and on the schematic.
Each cell gives the range of the six runs.

| Run | Extraction | Schematic |
|---|---|---|
| sp bench (one corner) | 1.29 to 2.67 s | 0.154 to 0.250 s |
| noise bench | 1.21 to 2.50 s | 0.157 to 0.209 s |
| stability bench | 1.56 to 3.04 s | 0.152 to 0.240 s |
| 20 ns transient, 10 ps step (2008 steps) | 11.9 to 17.5 s | 0.43 to 0.68 s |
| time per transient step | 5.5 to 7.9 ms | 0.14 to 0.21 ms |

An earlier measurement of the same kind, on the uncommitted build after the first centring pass,
gave 2.9 to 3.2 ms a step. It was made outside the repository and cannot be rerun from it, so we
do not know whether the build or the load on the machine made the difference. At 5.5 to 7.9 ms a
step, the short forms at a step of 1/(32 f0) (about 8,600 steps a corner, review finding R22)
take 47 to 68 s a corner, or 7 to 10 minutes for nine corners on one core.

The spec check of the sign-off run above took 94 s with signoff held to two cores by taskset.

`.ci/run` on a clean clone of commit 3ca2074 (an empty HOME, 8 cores) ran the tests, built both
kits' layouts and ran both sign-off runs side by side in 347 s in all, of which the tests took
248 s, and the two layouts and the two sign-off runs the other 99 s, against the 60 minute limit.
