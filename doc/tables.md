# gm/ID tables

`front-match tables` gives `size` the device data that it sizes from. For every device of a kit it sweeps one finger in ngspice and writes build/KIT/tables/DEVICE.csv with ID, gm, gds and Cgg, the derived gm/ID, ID/W, fT = gm/(2 pi Cgg), gm/gds and Cgg/W, and the bias of every row. A plot beside each table shows gm/ID against ID/W and fT and gm/gds against gm/ID at Vds = VDD/2.

## Sweep

| Kit | Devices | Finger width | Lengths (um) | Vds (V) | Vgs |
|---|---|---|---|---|---|
| SKY130 | nfet_01v8, pfet_01v8 | 5 um | 0.15, 0.18, 0.25, 0.5 | 0.3, 0.6, 0.9, 1.2 | 0 to 1.8 V in 10 mV steps |
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 5 um | 0.13, 0.18, 0.25, 0.5 | 0.2, 0.4, 0.6, 0.8 | 0 to 1.2 V in 10 mV steps |

Source and bulk are grounded. The PMOS is swept with negative gate and drain voltages, and its table holds magnitudes. The Vds values bracket the amplifier's bias points: M1 and M2 sit at 0.3 to 0.5 V on SKY130 and 0.2 to 0.3 V on SG13G2, and M3 at about 1.0 V and 0.6 to 0.7 V from source to drain. The default is tt at 27 C. `--corners` and `--temps` add tables at other corners, named DEVICE_CORNER_TEMP.csv.

Each device is one ngspice run that holds all 16 curves, and the runs go in parallel, one a core. ID, gm and gds come from a DC sweep. Cgg comes from the gate current of a 1 MHz AC run, repeated at every Vgs point. We do not use the models' own cgg operating-point value, because it reads far below the capacitance that the gate current shows. In a one-off ngspice run of a single 5 um finger (outside the repository), it read 3.9 fF for nfet_01v8 (L 0.15 um, Vgs 0.9 V, Vds 0.9 V), where the table has 6.31 fF, and 1.9 fF for sg13_lv_nmos (L 0.13 um, Vgs 0.6 V, Vds 0.6 V), where the table has 8.08 fF. fT would have been 1.6 and 4 times too high.

Every run folder gets a start-up file with `set num_threads=1`. ngspice otherwise starts two OpenMP threads a process whatever OMP_NUM_THREADS says, and on two cores two runs of the SG13G2 tables then spent 25 s of CPU time for 14 s of wall time (farm-bench, five runs pinned to cores 0 and 1, commit e903aa6).

## Reading a table

`frontmatch.tables.Table.load(kit, device)` reads a table, and `lookup(length_um, gm_id, vds)` returns ID/W, fT, gm/gds, Cgg/W and Vgs. Vds defaults to VDD/2. Along each curve it interpolates against gm/ID (ID/W and fT on a log scale), over the part of the curve from full Vgs down to where gm/ID stops rising. Between curves it interpolates linearly in length and in Vds. A length, Vds or gm/ID outside the table is refused with the range that the table holds.

Note that a short SKY130 PMOS leaks enough that its gm/ID peaks at Vgs = 0. At L = 0.15 um the usable part of the curve therefore ends at 15.3 S/A, where the longer devices reach 28 S/A. SKY130's pfet_01v8 also shows a shoulder near 16 S/A at L = 0.25 and 0.5 um, which is in the kit's model.

The tables agree with the operating point of the first SKY130 sizing, which the notes of designs/sky130.toml give from an ngspice run of the amplifier at tt_27 (4.6 mA).

| Device | L | Vds | gm/ID | ID/W from the table | ID/W of the design |
|---|---|---|---|---|---|
| M1, nfet_01v8 | 0.15 um | 0.33 V | 12.0 S/A (55.0 mS) | 16.3 uA/um | 16.4 uA/um (280 um) |
| M3, pfet_01v8 | 0.17 um | 1.0 V | 7.8 S/A (35.9 mS) | 9.85 uA/um | 10.0 uA/um (460 um) |

The table values come from `lookup` on the tables of the run below.

## Cross-checks

`tables` checks every table at one bias point against a second ngspice run of the same finger: the shortest length, Vds = VDD/2 and the row nearest gm/ID = 12 S/A. gm is compared with the central difference of ID in the table, gds with a 10 mV step of Vds, and fT with the frequency where the short-circuit current gain |h21| falls to one. Each must agree within 10 %, and the command exits 1 otherwise. Beside the raw crossing, the check also compares fT with the crossing brought back to gm/(2 pi Cgg), within 3 %. |h21| = |gm - jwCdg| / (wCgg) reaches one at gm / (2 pi sqrt(Cgg^2 - Cdg^2)), so the raw crossing sits above the table's fT by 1/sqrt(1 - (Cdg/Cgg)^2). The same run gives Cgg and Cdg at 1 MHz for that.

These are the results of `front-match tables --kit sky130 --dev nfet_01v8,pfet_01v8` and `front-match tables --kit ihp-sg13g2 --dev sg13_lv_nmos,sg13_lv_pmos` at commit e334189 (the kit is named sg13g2 since the command-line repairs, and `--kit ihp-sg13g2` still reads it), tt at 27 C.

| Device | Vgs | gm | fT against the crossing | fT against the crossing without Cdg | gds |
|---|---|---|---|---|---|
| nfet_01v8 | 0.80 V | +1.8 % | -6.1 % | +2.0 % | +1.7 % |
| pfet_01v8 | 0.79 V | +1.1 % | -4.0 % | +1.3 % | +1.2 % |
| sg13_lv_nmos | 0.54 V | -0.1 % | -10.9 %, missed | +0.9 % | -0.1 % |
| sg13_lv_pmos | 0.53 V | -0.0 % | -10.1 %, missed | +0.0 % | -0.0 % |

On SG13G2 the fT check misses its 10 % by 0.9 and 0.1 points. The second run gives Cdg at 0.47 of Cgg for sg13_lv_nmos there, and with that feed-through taken out the two figures agree within 1 %. So the table holds gm/(2 pi Cgg) as intended, and the miss is the difference between the two definitions of fT. The check point (gm/ID = 12) was set before the first run and is kept. The miss stands in signoff/pending (front-match:tables:sg13g2) and as a strict xfail in tests/test_tables.py, and `front-match tables --kit sg13g2` exits 1 for it.

## Run time

Wall time of `tables` for both devices of a kit, median of five runs with farm-bench at commit e334189, on this 8-core machine and pinned to two of its cores. Each kit has two sweeps and two checks, so no more than two runs go at once. A SKY130 run takes 4 to 5 s (progress lines of the run at e334189), most of it in loading the model library (4.3 s of netlist loading in the ngspice log of a one-off probe run of one finger).

| Kit | 8 cores | 2 cores | CPU time (2 cores) |
|---|---|---|---|
| SKY130 | 15.2 s | 14.2 s | 23.5 s |
| SG13G2 | 4.1 s | 3.4 s | 4.4 s |
