# gps_lna on SKY130: the first block

This is the first pass of the current-reuse inverter LNA on SKY130 at 1.8 V, taken from the
sizing in designs/sky130.toml through layout, our own RC extraction and `signoff run`. It is a
first design. After extraction it meets S11, stability and supply current at every corner of the
specification, and NF at the 0 C and 27 C corners. It misses S21 at every corner (6.9 to 8.9 dB
against 12 dB) and NF at the 100 C corners (up to 4.8 dB against 4 dB), both mostly because of
wire resistance that the sizing never saw. The twotone and p1db benches are not built yet, so
IIP3 and P1dB have not been measured. Every miss is a row of signoff/pending.

## Circuit

M1 (NMOS) and M3 (PMOS) share the 4.6 mA core current, and M2 is the cascode that carries it
from node A to OUT. The input goes through Lg to node G, which drives M1's gate through C1 and
M3's gate through C3. Ls degenerates M1's source. Ld, with Ct and the device capacitance, tunes
OUT to 1.575 GHz, and Cb bypasses its far end (T) to ground. Co couples OUT to RFOUT.

The bias comes from a 100 uA reference (IBIAS) into a low-voltage cascode mirror. MB1 is one
finger of the same 5 um x 0.15 um device as M1, so the mirror ratio is the finger count of M1.
MB2 sits on top of MB1 as the replica of M2, with its gate on IBIAS like M2's, so node A and
MB1's drain sit at the same voltage (review finding R3). Rc sets the drop between IBIAS and VB.
M3's gate is biased from OUT through Rf, so M3 acts as a diode at DC.

| Device | Kit cell | Size (MIM: area capacitance at 2 fF/um²) | Role |
|---|---|---|---|
| M1 | nfet_01v8 | 56 x 5 um / 0.15 um | input transconductor |
| M2 | nfet_01v8 | 56 x 5 um / 0.15 um | cascode |
| M3 | pfet_01v8 | 92 x 5 um / 0.17 um | current-reuse PMOS |
| MB1, MB2 | nfet_01v8 | 1 x 5 um / 0.15 um each | mirror and its cascode replica |
| Lg | met5 spiral | 4 turns, 13 um, 2 um spacing, 387.5 um across: 10.45 nH, 11.2 ohm | input series L |
| Ls | met5 spiral | 2 turns, 10 um, 2 um, 171 um: 1.25 nH, 3.3 ohm | source degeneration |
| Ld | met5 spiral | 4 turns, 12.8 um, 2 um, 339.9 um: 8.55 nH, 9.8 ohm | output tank |
| C1 | cap_mim_m3_1 | 4 x 29.7 um square, 7.1 pF | M1 gate coupling |
| C3 | cap_mim_m3_1 | 9 um square, 0.16 pF | M3 gate coupling |
| Cex | cap_mim_m3_1 | 4.1 um square, 34 fF | added Cgs of M1 |
| Ct | cap_mim_m3_1 | 4.8 um square, 46 fF | output trim |
| Co | cap_mim_m3_1 | 26.8 um square, 1.4 pF | output coupling |
| Cb | cap_mim_m3_1 | 8 x 25 um square, 10 pF | Ld bypass |
| Cvb, Ccas | cap_mim_m3_1 | 20 um square, 0.8 pF each | bias decoupling |
| Rc, Rb, Rf | res_xhigh_po_0p69 | 1.1, 0.69 and 6.9 um long | bias drop, M1 gate feed (2 kohm), M3 gate feed (20 kohm) |

Inductances and resistances are the model's (modified Wheeler, met5 at 27 C and typical sheet
resistance). At ss_100, with the high sheet resistance and tc1, Lg has 16.6 ohm instead of
11.2 ohm, and NF rises from 2.4 dB at tt_27 to 3.5 dB there. The hand calculation of the operating point
and of Re(Zin) with M3's gate branch in shunt (review finding R1) is in designs/sky130.toml.

## Layout

`front-match layout --kit sky130` writes build/sky130/layout/gps_lna.gds, .mag and .lef from a
Magic Tcl script rendered from frontmatch/templates/layout_sky130.tcl.j2. The transistors come
from the kit's Magic generators. Each NMOS row holds one half of the main device on either side
of its one-finger replica (M1a MB1 M1b, and M2a MB2 M2b above it), with a dummy finger at each
end tied to VSS. M3 sits in its own n-well with an n-tap ring and dummies tied to VDD, and the
three rows sit inside a p-substrate guard ring. The MIM capacitors have their bottom plate on
the side that does not drive a gate (C1 and C3 on G). The spirals are square, drawn on met5 with
a met4 underpass, below the core. Every port is labelled on metal in the top cell.

The cell is 1140 um x 781 um (0.891 mm²), above the 0.6 mm² goal of the specification. The
three spirals with their 20 um keep-out take 0.37 mm² of it, and the wiring between them and
the core most of the rest.

## What sign-off's LVS does with a drawn spiral

Three things were seen on SKY130 (review finding R5).

1. With the spirals in the schematic as subcircuits of the pi model, `signoff run` refuses the
   schematic, because the model holds an ideal L and C.
2. With the spirals as `inductor` devices (the form the SKY130 netlist now uses), signoff hands
   the cell to the kit's KLayout LVS deck, and on sky130 it opens
   `$PDK_ROOT/sky130A/libs.tech/klayout/tech//lvs/sg13g2.lvs`, which does not exist. KLayout
   exits 1 and the lvs item cannot pass.
3. Magic extracts each drawn spiral as plain metal that shorts its two terminals: RFIN joins G,
   S joins VSS and OUT joins T (11 nets in the layout against 14 in the schematic).

So the lvs item stays open under a 'tool:' row in signoff/pending. Two of our own checks stand
in, and `front-match layout` fails when either does.

| Check | What it does |
|---|---|
| Stand-in LVS | Magic extracts the layout with the three spiral cells removed and their terminals as ports (RFIN and G, S and VSS, OUT and T). Netgen compares it with the schematic with the spirals removed in the same way. |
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
| Wire resistance | The cell is flattened, the internal nets (A, G1, G3, NB, VB) are made ports so that extresist takes them too, and `extresist` builds the resistor network of every net, with each device terminal on its own node. Poly is skipped, because extresist put about 1 kohm in series with each 5 um gate finger, where a finger contacted at both ends has about 130 ohm of distributed resistance. |
| Capacitance | The plain extraction of the hierarchical cell (`ext2spice cthresh 0`), each capacitor on the labelled node of its net. |

The spirals are then put back as instances of their model. The result
(build/sky130/layout/gps_lna_extracted.spice, 1116 resistors and 56 capacitors) is what
`signoff run` simulates, because signoff/gps_lna_sky130.toml names it as `extracted`.

We take the capacitance from the plain extraction because Magic's extresist output books about
twice as much (3357 fF against 1837 fF for the same flat cell). The plain extraction of the
flattened cell agrees with the hierarchical one within 0.4 %, and a lone 29.7 um MIM gives the
same 3.1 fF and 17.9 fF to substrate either way, so we trust it over the extresist capacitors.

The kit's transistor models hold no gate resistance, and the poly is skipped, so the gate
resistance is missing from the figures. With the gates contacted at both ends it is about
2.4 ohm for M1's 56 fingers (48 ohm/sq x 5 um / 0.15 um / 12, over 56 fingers), which by a hand
estimate against the 50 ohm source would add about 0.2 dB to NF.

The first extraction of this block had no resistance at all. When the resistance went in, it
showed MB1's source reaching the VSS port through 1.7 kohm, because the only metal path was the
local-interconnect guard ring. That put the mirror's reference 170 mV above M1's ground and
tripled the core current. MB1's source now has its own exit to the VSS track (30 ohm), and
tests/test_layout_sky130.py holds it under 100 ohm.

## Results after extraction

The figures are in doc/results_sky130.md, written by `python -m frontmatch.report` from `make`
(front-match layout, then `signoff run signoff/gps_lna_sky130.toml`, signoff 1.6c) on the build
of commit 1109a99.

| Figure | tt_27 | Worst corner | Limit |
|---|---|---|---|
| S11 | -13.9 dB | -12.3 dB (ff_0) | at most -10 dB |
| S21 | 8.47 dB | 6.94 dB (ff_100) | at least 12 dB |
| S22 | -7.6 dB | -7.2 dB (ff_0) | goal: at most -11 dB |
| S12 | -31.7 dB | -31.3 dB (ff_0) | goal: at most -30 dB |
| NF | 3.71 dB | 4.83 dB (ss_100) | at most 4 dB (goal 1.5 dB) |
| K minimum, 0.1 to 10 GHz | 5.61 | 5.11 (ff_0) | at least 1 |
| largest delta | 0.953 | 0.958 (ss_100) | at most 1 |
| supply current | 4.20 mA | 4.49 mA (ff_100) | at most 6 mA |

Over ten mismatch samples at tt_27 the supply current spreads from 3.78 to 4.51 mA, which is
wide for a 56:1 mirror and comes from the one-finger reference. S21 stays between 8.29 and
8.60 dB and NF between 3.66 and 3.74 dB.

### Where the gain goes

The same run's sp bench deck at tt_27 was simulated again with the resistors of one net at a
time shorted (0.1 mohm each). NF here is the sp bench's figure at 1.575 GHz.

| Resistors shorted | S21 | S11 | NF | Core current |
|---|---|---|---|---|
| none (as signed off) | 8.47 dB | -13.9 dB | 3.58 dB | 4.20 mA |
| VSS | 9.72 dB | -14.2 dB | 3.42 dB | 4.07 mA |
| VDD | 9.22 dB | -13.8 dB | 3.28 dB | 4.20 mA |
| G | 9.09 dB | -11.5 dB | 3.07 dB | 4.20 mA |
| S | 9.00 dB | -15.5 dB | 3.41 dB | 4.85 mA |
| T | 8.91 dB | -14.0 dB | 3.56 dB | 4.20 mA |
| OUT | 8.72 dB | -13.9 dB | 3.57 dB | 4.20 mA |
| RFOUT | 8.71 dB | -14.0 dB | 3.57 dB | 4.20 mA |
| G1 | 8.61 dB | -13.4 dB | 3.45 dB | 4.20 mA |
| every net | 13.08 dB | -13.4 dB | 2.28 dB | 4.68 mA |

The resistance is spread over the supply and ground returns, the input node and the source.
Between the Lg terminal and C1 and C3 it is about 12 ohm on the 2 um track of G, in series with
the 50 ohm input, which is worth 0.5 dB of NF. The resistance of S degenerates M1 at DC as well
and takes the core current from 4.7 to 4.2 mA. With every resistor shorted the block is back at
the capacitance-only figures of the first extraction, against which the passives were centred.

Tries so far, each on the extraction:

| Change | S21 at ff_100 | S21 at tt_27 |
|---|---|---|
| passives re-centred on the capacitance-only extraction (no resistance) | 11.4 dB | 13.0 dB |
| M1 and M2 at 62 fingers, no re-centring (no resistance) | 11.3 dB | 12.9 dB |
| M3 at 104 fingers, no re-centring (no resistance) | 11.2 dB | 12.8 dB |
| RC extraction, as signed off | 6.9 dB | 8.5 dB |
| RC extraction, 12 um tracks for G, T and RFOUT | 6.7 dB | 8.2 dB |

Wider tracks lower the resistance (G from 11.9 to 5.5 ohm) but add capacitance at nodes whose
resonance was centred without it. The next pass needs a local VDD to VSS decoupling capacitor
beside M3, so that M3's source and the input ground return are grounded on the spot, short wide
straps for VSS, VDD and S, and centring of the passives with the resistance in.

## Cost

Measured with `python -m frontmatch.cost --kit sky130 --netlist ...`, pinned to one core with
taskset, at tt_27. One bench at one corner is one ngspice run, and most of its time is the
loading of the kit's model library.

The RC extraction was measured three times at commit 1109a99 and the schematic three times at
commit 686c713 (the schematic has not changed since), each on an 8-core machine with other runs
going. Each cell gives the range.

| Run | RC extraction | Schematic |
|---|---|---|
| sp bench (one corner) | 4.3 to 5.3 s | 3.6 to 5.0 s |
| noise bench | 4.2 to 5.4 s | 3.8 to 4.2 s |
| stability bench | 4.7 to 5.1 s | 3.8 to 4.2 s |
| 20 ns transient, 10 ps step (2008 steps) | 9.5 to 10.5 s | 4.2 to 4.9 s |
| time per transient step | 2.6 to 3.0 ms | 0.13 to 0.20 ms |

The small-signal benches cost about the same on both, but a transient step on the RC extraction
(1116 resistors) costs about twenty times as much, so the two-tone bench will need a short
window on the extraction.

A whole `make` (set-up, layout, and `signoff run` with nine corners, three benches and ten
mismatch samples) took 54 s of wall time on 8 cores at commit b37cf85, with the set-up of the
virtual environment. `.ci/run` on a clean clone (tests, layout from source, the whole
`signoff run`) took 85 s on the same machine at commit f7a26c4 and ended SIGNOFF OPEN. The layout itself takes about 6 s of Magic
(build/sky130/layout/times.json).

## Open items

Each has a row in signoff/pending.

- S21 at every corner (6.9 to 8.9 dB against 12 dB), and over mismatch.
- NF at ss_100, ff_100, sf_100 and fs_100 (4.7 to 4.8 dB against 4 dB).
- The lvs item, for the reasons above.
- IIP3 and P1dB: the twotone and p1db benches are not built. OUT sees about 147 ohm from the
  port, above the 50 to 75 ohm of review finding R2, so P1dB is the row to watch.
- The stretch goals missed: S22 (-7.2 dB against -11 dB), NF (4.8 dB against 1.5 dB), S21
  (6.9 dB against 14 dB) and the area (0.891 mm² against 0.6 mm²).
