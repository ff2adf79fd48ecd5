# gps_lna on SKY130: the first block

This is the first pass of the current-reuse inverter LNA on SKY130 at 1.8 V, taken from the
sizing in designs/sky130.toml through layout, our own extraction and `signoff run`. It is a first
design. It meets S11, NF, stability and supply current at every corner of the specification, and
misses S21 at the 100 C corners by up to 0.6 dB (signoff/pending). The twotone and p1db benches
are not built yet, so IIP3 and P1dB have not been measured.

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

Our own extraction is Magic's extraction of the stand-in layout (capacitance only, with
`extract do local` and `ext2spice cthresh 0`), with each spiral put back as an instance of its
model. `signoff run` simulates it, because signoff/gps_lna_sky130.toml names it as `extracted`.
It holds 1821 fF of wiring capacitance by signoff's count. It holds no wire resistance, and the
kit's transistor models hold no gate resistance. With the gates contacted at both ends, the
distributed poly resistance of M1's 56 fingers is about 2.4 ohm (48 ohm/sq x 5 um / 0.15 um /
12, over 56 fingers), which would add roughly 0.2 dB to NF. Resistance extraction is on the
pending list.

## Results after extraction

The figures are in doc/results_sky130.md, written by `python -m frontmatch.report` from `make`
(front-match layout, then `signoff run signoff/gps_lna_sky130.toml`, signoff 1.6c) on the build
of commit f0bf56c. At tt_27:

| Figure | tt_27 | Worst corner | Limit |
|---|---|---|---|
| S11 | -13.5 dB | -12.1 dB (ff_0) | at most -10 dB |
| S21 | 13.0 dB | 11.4 dB (ff_100) | at least 12 dB |
| S22 | -9.6 dB | -8.4 dB (ss_100) | goal: at most -11 dB |
| S12 | -33.0 dB | -32.1 dB (ff_0) | goal: at most -30 dB |
| NF | 2.39 dB | 3.48 dB (ss_100) | at most 4 dB (goal 1.5 dB) |
| K minimum, 0.1 to 10 GHz | 4.24 | 3.84 (ff_0) | at least 1 |
| largest delta | 0.951 | 0.961 (ss_100) | at most 1 |
| supply current | 4.68 mA | 4.94 mA (ff_100) | at most 6 mA |

Over ten mismatch samples at tt_27 the supply current spreads from 4.29 to 5.31 mA, which is
wide for a 56:1 mirror and comes from the one-finger reference. S21 stays between 12.9 and
13.2 dB and NF between 2.34 and 2.43 dB.

The schematic (before extraction) gave at least 14.8 dB of S21 at every corner. Against it, the
extraction's wiring capacitance at OUT, G3 and G costs about 2.7 dB in a linear model built from
ngspice Y parameters of the three transistors, and the 100 C corners lose another 1.5 dB to
lower gm and higher spiral loss. The passives were re-centred against the extraction, which
brought S21 at ff_100 to 11.4 dB. Two further tries on the extraction, without re-centring the
passives, were worse at ff_100: M1 and M2 at 62 fingers (5.4 mA, 11.26 dB) and M3 at 104
fingers (11.15 dB). The next step is a layout pass against those capacitances and centring by
`size`.

## Cost

Measured with `python -m frontmatch.cost --kit sky130 --netlist ...`, pinned to one core with
taskset, at tt_27, on the build of commit 686c713 (same design and layout as f0bf56c). Each
figure is the range of three runs on an 8-core machine, the first two of them side by side. One bench at one
corner is one ngspice run, and most of its time is the loading of the kit's model library.

| Run | Extraction | Schematic |
|---|---|---|
| sp bench (one corner) | 4.1 to 4.4 s | 3.6 to 5.0 s |
| noise bench | 3.5 to 4.4 s | 3.8 to 4.2 s |
| stability bench | 3.9 to 4.7 s | 3.8 to 4.2 s |
| 20 ns transient, 10 ps step (2008 steps) | 3.8 to 5.5 s | 4.2 to 4.9 s |
| time per transient step | 0.13 to 0.16 ms | 0.13 to 0.20 ms |

The extraction adds only 56 capacitors to the schematic, so it costs about the same. A whole
`make` (set-up, layout, and `signoff run` with nine corners, three benches and ten mismatch
samples) took 54 s of wall time on 8 cores (commit b37cf85). The layout itself takes about 6 s of Magic
(build/sky130/layout/times.json).

## Open items

Each has a row in signoff/pending.

- S21 at ff_100, ss_100 and fs_100 (11.4, 11.7 and 11.9 dB against 12 dB).
- The lvs item, for the reasons above.
- IIP3 and P1dB: the twotone and p1db benches are not built. OUT sees about 147 ohm from the
  port, above the 50 to 75 ohm of review finding R2, so P1dB is the row to watch.
- Wire resistance in the extraction.
- The stretch goals missed: S22 (-8.4 dB against -11 dB), NF (3.5 dB against 1.5 dB), S21
  (11.4 dB against 14 dB) and the area (0.891 mm² against 0.6 mm²).
