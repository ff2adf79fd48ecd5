# gps_lna on SKY130: the first block

This is the current-reuse inverter LNA on SKY130 at 1.8 V, taken from the sizing in
designs/sky130.toml through layout, our own RC extraction and `signoff run`. The first layout
lost most of its gain in wire resistance. The RF layout pass described here rebuilt the layout
around the RF currents and fixed two faults of the extraction. On the extraction of the pass
(commit e593077) the block met S11, NF, stability and supply current at all nine corners and
over mismatch at tt_27, and the area goal, but missed S21 at every corner. The gain budget, the
mirror's finger count, the centring on the extraction and a second layout pass that closed S21 are
in gps_lna on SKY130: gain budget and centring on the RC extraction, and the latest sign-off
figures in gps_lna on SKY130: sign-off figures. The figures in this note are those of the commits it
names.

## Circuit

M1 (NMOS) and M3 (PMOS) share the core current, and M2 is the cascode that carries it from node A
to OUT. The input goes through Lg to node G, which drives M1's gate through C1 and M3's gate
through C3. Ls degenerates M1's source. Ld, with Ct and the device capacitance, tunes OUT, and Cb
bypasses its far end (T) to ground. Co couples OUT to RFOUT.

Every simulated figure in this note and in gps_lna on SKY130: sign-off figures is taken at the
cell's pins with VSS as an ideal ground. Ls returns through the VSS pin (section Cell), so
inductance in the VSS return adds to Ls and costs gain and stability margin.

The bias comes from a 100 uA reference current into IBIAS, fed from off the chip, and a
low-voltage cascode mirror. MB1 is one finger of the same device as M1, so the mirror ratio is
the finger count of M1. MB2 sits on top of MB1 as the replica of M2, so node A and MB1's drain
sit at the same voltage (review finding R3). Rc sets the drop between IBIAS and VB. M3's gate is
biased from OUT through Rf, so M3 acts as a diode at DC.

The gates of M2 and MB2 are on their own node CG, fed from IBIAS through Rcas (about 4 kohm,
carrying no DC current) and held at AC ground by Ccas on CG, whose reactance at f0 is under a
fifth of 1/gm2. With the decoupling behind Rcas, a bond wire on the IBIAS pin sees a few kilohm
and cannot resonate with Ccas (review finding R16).

| Device | Kit cell | Role |
|---|---|---|
| M1 | nfet_01v8 | input transconductor, two halves |
| M2 | nfet_01v8 | cascode, two halves |
| M3 | pfet_01v8 | current-reuse PMOS |
| MB1, MB2 | nfet_01v8 | mirror and its cascode replica, one finger each |
| Lg, Ls, Ld | met5 spirals, drawn by the project | input series L, source degeneration, output tank |
| C1, C3 | cap_mim_m3_1 | M1 and M3 gate coupling |
| Cex | cap_mim_m3_1 | added Cgs of M1 |
| Ct | cap_mim_m3_1 | output trim |
| Co | cap_mim_m3_1 | output coupling |
| Cb | cap_mim_m3_1 | Ld bypass (10 pF) |
| Ccas | cap_mim_m3_1 | cascode gate decoupling (36 pF) |
| Cvb | cap_mim_m3_1 | VB decoupling |
| Rc, Rb, Rf, Rcas | res_xhigh_po_0p69 | bias drop, M1 gate feed (2 kohm), M3 gate feed (20 kohm), cascode gate feed |

The sizes are those of designs/sky130.toml, whose passive values the centring rewrites. The
spirals' inductance and resistance come from the project's model (modified Wheeler, met5 sheet
resistance with its temperature coefficient and resistor corner).

M3's gate branch returns to VDD outside the Ls loop, so it sits in shunt with the degenerated M1
branch (review finding R1). With C1 large against Cgs1 + Cex, Re(Zin) is about
gm1 Ls C1' / (C1' + C3')^2, lowered further by the Miller part of Cgd3, the Rb and Rf branches
and the wiring capacitance, with Lg's loss in series. The small C3 keeps M3's gate branch from
loading the input, at the price of driving M3's gate with a fraction of the voltage at G. By hand,
the first numbers (N = 56, Ls 1.25 nH, C1' 0.19 pF, C3' 0.13 pF) gave 129 ohm before those
branches, and the centring on the extraction trims Lg, Ls, C3 and Cex against the whole network.

## Layout

`front-match layout --kit sky130` writes build/sky130/layout/gps_lna.gds, .mag and .lef from a
Magic Tcl script rendered from frontmatch/templates/layout_sky130.tcl.j2, planned by
frontmatch/layout/floorplan.py (the core) and assembly.py (the cell), which both kits share, with
the SKY130 layers, sizes and generator steps in floorplan_sky130.py and assembly_sky130.py. The
transistors come from the kit's Magic generators.

### Core

Each NMOS row holds one half of the main device, the replica between dummies of its own, and the
mirrored second half (M1a MB1 M1b, and M2a MB2 M2b above it). Each half is one generated device of
30 fingers whose end fingers are dummies on the same diffusion, with their gates tied to the
neighbouring column (S in the M1 row, A in the M2 row). The replicas are three-finger devices whose
outer fingers are dummies tied to the replica's own source or drain, so MB1's finger has the same
neighbours and pitch as M1's. M3 was one row of 94 fingers at this pass, the two end fingers
dummies on VDD, in its own n-well. It is now cut into segments with n-tap columns between them
(gps_lna on SKY130: gain budget and centring on the RC extraction, section The steps).

M1's gates are joined by a metal2 rail under the row, with via rows along the gate bars, and
leave through a via array to metal4. M2's gates are joined on a metal3 rail above their row. The
output bus between the cascode and the PMOS row takes both drains. A tap strip runs between the
two NMOS rows, and the guard ring round the core and the n-tap ring round the well are strapped
in metal1 with contacts along their whole length.

### Cell

The core sits between Lg (on the left, turned so that its terminals face the core) and Ld (on
the right, turned the other way), directly above Ls.

| Net | Route |
|---|---|
| S | M1's source bar drops through a via array onto the Ls terminal below it |
| VSS | the Ls ground terminal rises into the guard ring. The VSS pin is labelled there, at the Ls return |
| G | Lg's terminal feeds a top-metal bus along the bottom plates of C1 and C3, left of the core |
| G1 | from the lower end of C1's top plate straight into M1's gate exit |
| OUT | a 3 um top-metal strap from the output bus over Ccas to Ld's terminal |
| T | Ld's terminal runs along a top-metal bar over the top-plate tabs of both columns of Cb |
| CG | from M2's gate rail to the plates of Ccas, beside the core |
| VDD | the VDD pin is labelled on M3's supply rail, where the signal current of M3 leaves |

The bias parts (Rb, Cvb, Rc, Rcas, Rf, Ct and Co) sit in a row at the top of the cell, wired on
metal3 tracks under them. The MIM top plates are reached only at their ends, beyond the MIM layer,
because Magic's rule check refuses a top-level metal4 wire over a plate inside the capacitor cell.
Each spiral's substrate ring is strapped in metal1 and bridged in metal1 to its neighbours and to
the core's guard ring.

At commit e593077 the LEF outline was 1187 um x 501 um, and `signoff run` gave an area of
0.595 mm² (0.891 mm² before the pass).

## What sign-off's LVS does with a drawn spiral

Three things were seen on SKY130 (review finding R5).

1. With the spirals in the schematic as subcircuits of the pi model, `signoff run` refuses the
   schematic, because the model holds an ideal L and C.
2. With the spirals as `inductor` devices (the form the SKY130 netlist now uses), signoff hands
   the cell to the kit's KLayout LVS deck, and on sky130 it opens
   `$PDK_ROOT/sky130A/libs.tech/klayout/tech//lvs/sg13g2.lvs`, which does not exist. KLayout
   exits 1 and the lvs item cannot pass.
3. Magic extracts each drawn spiral as plain metal that shorts its two terminals: RFIN joins G,
   S joins VSS and OUT joins T (11 nets in the layout against 14 in the schematic of the first
   layout).

So the lvs item stays open under a 'tool:' row in signoff/pending. Two of our own checks stand
in, and `front-match layout` fails when either does.

| Check | What it does |
|---|---|
| Stand-in LVS | Magic extracts the layout flat with the three spiral cells removed and their terminals as ports (RFIN and G, S and VSS, OUT and T). Dummy fingers whose drain, gate and source share a net are dropped. Netgen compares the rest with the schematic with the spirals removed in the same way. |
| Spiral connectivity | On the full GDS, with the spirals present, each spiral must conduct from terminal to terminal, split into two pieces when its underpass vias are cut, and touch no other net except at its terminals. |

The connectivity check catches a missing underpass via, a met4 wire crossing the underpass, a
via dropped onto it and a met5 wire touching a turn (tests/test_spiral_nets.py). It does not
catch a met5 bridge between two turns of the same spiral, which shortens the spiral without
opening or shorting it to another net. That case is a listed miss of the test, and it is left
to the geometry check (turns, width, spacing and outer diameter), which is not built yet.

## Extraction

Our own extraction has two parts, both run by Magic on the stand-in layout (spirals removed).

| Part | How |
|---|---|
| Wire resistance | The cell is flattened, the internal nets are made ports so that extresist takes them too, and `extresist` builds the resistor network of every net, poly included. |
| Capacitance | The plain extraction of the hierarchical cell (`ext2spice cthresh 0`), each capacitor on the labelled node of its net. |

The spirals are then put back as instances of their model. The result
(build/sky130/layout/gps_lna_extracted.spice, 1548 resistors) is what `signoff run` simulates,
because signoff/gps_lna_sky130.toml names it as `extracted`.

Two faults of the first extraction are fixed, and frontmatch/layout/extraction.py checks for
each on every build (tests/test_extraction.py holds a case of each, which must fail).

- One node for each place. A label that repeats another label's text becomes a node of its own
  (NET.pINDEX), and a spiral is attached at the node of the label on its terminal. Before, the Ls
  ground terminal and the VSS pin were one node, which hid about 2 ohm. `check_places` fails
  when one name stands for two places, or when the extraction ties two names together.
- Gates at their contacts. extresist puts each finger's gate node at the middle of the finger,
  about 1 kohm of poly from its contact, which is far more than the distributed gate resistance.
  `gates_on_contacts` moves each gate to the network node at its contact, so the bars, vias and
  exits are in series with the gate. `check_gates` fails when a gate sits on a labelled node.

We take the capacitance from the plain extraction because Magic's extresist output books more
for the same flat cell. On the first layout it came to about twice as much. That comparison was
made outside the repository and cannot be rerun from it.

### The body network

The body network comes out of the same extresist run as the wiring. The rings and the tap strip
are booked as metal1 over local interconnect over tap diffusion, which we trust as wiring. The
n-well is booked as a resistive sheet along the M3 row, tied to the n-tap ring at the contacts.
The p-substrate is not modelled in three dimensions: Magic's extract style books the empty well
plane under the NMOS rows as a p-well sheet of about 4.4 kohm/sq, so the nfet body nodes sit
hundreds of ohms from the guard ring, on values set by the shapes of its tiles. These values move
whenever the outline or the well moves, and they include no substrate coupling. We trust the
ring and tap wiring, the n-well sheet to its order of magnitude only, and the substrate sheet
not at all. The stakes are large: the loss table below books 1.20 dB of S21 to VSS and 0.57 dB to
VDD at tt_27, most of it in these sheets.

The kit's transistor models hold no gate resistance. The poly of each finger is now in the
network up to its contact, but the distributed resistance along the finger is not.

## Results after extraction

The figures were written by `python -m frontmatch.report` from the run
`signoff run signoff/gps_lna_sky130.toml` (signoff 1.6c) in `.ci/run` on a clean clone of
commit e593077. The first layout's figures are from the same report at commit 1109a99. The limits
are those of signoff/gps_lna_sky130.limits.toml.

| Figure | tt_27 | Worst corner | First layout, worst |
|---|---|---|---|
| S11 | -11.8 dB | -11.0 dB (ff_0) | -12.3 dB |
| S21 | 11.1 dB | 9.61 dB (ff_100) | 6.94 dB |
| S22 | -8.6 dB | -8.2 dB (ss_100) | -7.2 dB |
| S12 | -35.9 dB | -35.4 dB (ss_0) | -31.3 dB |
| NF | 2.85 dB | 3.92 dB (ss_100) | 4.83 dB |
| K minimum, 0.1 to 10 GHz | 5.02 | 4.49 (ss_0) | 5.11 |
| largest delta | 0.955 | 0.958 (ss_100) | 0.958 |
| supply current | 4.65 mA | 4.89 mA (ff_100) | 4.49 mA |
| area | | 0.595 mm² | 0.891 mm² |

Over ten mismatch samples at tt_27 the supply current spreads from 4.13 to 4.97 mA, S21 from
10.9 to 11.2 dB and NF from 2.82 to 2.89 dB. The supply current rose from 4.2 to 4.65 mA at
tt_27, because the source resistance that degenerated M1 against its reference is mostly gone.
The gain budget work derives N again from the extracted mirror gain (review finding R14).

### Where the gain goes

`python -m frontmatch.losses --kit sky130 --corner CORNER [--netlist PATH]` simulates the sp
bench on the extraction, then again with the resistors of one net at a time shorted, and once
with all of them shorted. NF is the sp bench's at the band centre, referred to 290 K.

| Resistors shorted | First layout (e5a069c) | RF layout pass (e593077) |
|---|---|---|
| none (S21 as extracted) | 8.47 dB | 11.06 dB |
| VSS | +1.25 dB | +1.20 dB |
| VDD | +0.75 dB | +0.57 dB |
| G | +0.63 dB | +0.01 dB |
| S | +0.54 dB | +0.19 dB |
| T | +0.45 dB | +0.04 dB |
| OUT | +0.25 dB | +0.30 dB |
| RFOUT | +0.24 dB | +0.20 dB |
| G1 | +0.15 dB | +0.09 dB |
| A | +0.06 dB | +0.06 dB |
| every net | +4.61 dB (13.08 dB) | +2.73 dB (13.79 dB) |

The table gives the S21 change at tt_27. The first layout's column comes from the extraction
built at commit e5a069c, read by the loss command of commit 13f0f3a. The other nets change S21 by
0.04 dB or less in both. The full tables of the pass at tt_27, ss_100 and ff_100 are printed by
the command, and at ff_100 the pass is at 9.57 dB as extracted and 12.25 dB with every resistor
shorted. So even a layout without resistance would miss 12 dB at ff_100 by little, which is why
the gain budget sets at least 15 dB on the schematic at the worst corner (review finding R13).

The input node and the tank bypass no longer cost anything worth measuring. What is left sits in
the ground and supply returns (most of it in the body sheets that we do not trust, see above),
in the long OUT strap and in the source.

### The IBIAS pin with a bond wire

`python -m frontmatch.losses --kit sky130 --corner tt_27 --nets CG --ibias-feed 1n,1,100p` puts
1 nH and 1 ohm between the reference source and the IBIAS pin, with 100 pF from the source's end
to ground, as a bond wire to a board bypass would. On the extraction of commit e593077, S21
(11.06 dB), S11 (-11.77 dB), NF (2.81 dB) and the supply current (4.652 mA) are the same to the
printed digit with and without it, so the cascode gate stays at AC ground behind Rcas. Without a
capacitor at the source's end the wire carries no signal current at all, since the ideal source is
an open circuit at AC.

## Cost

Measured with `python -m frontmatch.cost --kit sky130 --netlist ...`, pinned to one core with
taskset, at tt_27, three times each on an 8-core machine with other runs going. Each cell gives the
range. One bench at one corner is one ngspice run, and most of its time is the loading of the
kit's model library.

| Run | Second S21 pass (9c86bce, 1613 resistors) | RC extraction of the pass (e593077, 1548 resistors) | First RC extraction (1109a99, 1116 resistors) | Schematic (686c713) |
|---|---|---|---|---|
| sp bench (one corner) | 5.4 to 9.2 s | 5.9 to 6.3 s | 4.3 to 5.3 s | 3.6 to 5.0 s |
| noise bench | 5.2 to 9.2 s | 5.2 to 6.7 s | 4.2 to 5.4 s | 3.8 to 4.2 s |
| stability bench | 6.0 to 9.2 s | 6.3 to 7.5 s | 4.7 to 5.1 s | 3.8 to 4.2 s |
| 20 ns transient, 10 ps step (2008 steps) | 17.5 to 21.7 s | 15.6 to 16.2 s | 9.5 to 10.5 s | 4.2 to 4.9 s |
| time per transient step | 5.5 to 7.1 ms | 5.0 to 5.5 ms | 2.6 to 3.0 ms | 0.13 to 0.20 ms |

The extraction of the second S21 pass (gps_lna on SKY130: gain budget and centring on the RC
extraction) was measured the same way on the build of commit 9c86bce, with the cost probe of
commit 7798b61, which adds the operating-point guess to its deck. The first of its three runs gave the
upper end of each bench's range (9.2 s), and the other two 5.2 to 7.4 s a bench. A transient step
took 6.5, 7.1 and 5.5 ms in the three runs. The first extraction measured again on the same day as
the pass's gave 3.2 to 4.2 ms a step, so the pass's extraction costs about 1.4 to 1.9 times as much
a step, for 1.39 times the resistors. At 5.3 ms a step, the short forms named in review finding R15
(about 15,000 two-tone and 64,000 p1db steps a corner) would take about 7 minutes a corner, or an
hour for nine corners on one core for one kit. front-match architecture (section Simulation cost) has since shortened them to at most five
p1db levels round the compression point and a step of 1/(32 f0), about 8,600 steps a corner (review
finding R22), which at 5.3 ms a step is about 46 s a corner, or 7 minutes for nine corners.

`.ci/run` on a clean clone of commit e593077 (tests, layout from source, the whole `signoff run`)
took 125 s of wall time on the same machine and ended SIGNOFF OPEN. Each layout build writes the
seconds of each of its Magic runs to build/sky130/layout/run/times.json.

## Open items at commit e593077

S21 missed 12 dB at every corner, and was closed later (gps_lna on SKY130: gain budget and centring
on the RC extraction). The lvs item stays open for the reasons above, and IIP3 and P1dB wait for
the twotone and p1db benches. The open items of the project are the rows of signoff/pending.