Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan (rows R1 to R12). The amended plan was reviewed again in the same way
after the first SKY130 block (R13 to R18) and after both first blocks (R19 to R24). Rows S1 and S2
came from a reading of the plan and the specification, S3 from a crossing run made outside the
project, and the L rows from the layout work of the first blocks. Each row gives the failing case,
its severity, the fix or the reason for none, and the test or run that covers it. Where the
covering work is not built yet, the row names the pending entry that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M3's gate branch (Cgs3 and the Miller part of Cgd3) returns to VDD outside the Ls loop, so
       Re(Zin) = gm1 Ls C1'/(C1'+C3')^2, 17 to 24 ohm with the first numbers instead of 50.
     - serious
     - Re(Zin) is worked with the M3 branch in shunt (gps_lna on SKY130: the first block, section
       Circuit), and the centring trims Ls, Lg, C3 and Cex together against the whole input
       network with the extraction's wiring capacitance.
     - S11 at every corner in ``signoff run`` on the extraction. The sizing test against a hand
       Re(Zin) comes with ``size`` (front-match:size:sky130).
   * - R2
     - With 100 to 200 ohm at OUT the -20 dBm input needs 0.20 to 0.36 V peak there, which the
       1.2 V stack cannot take at ss_0.
     - serious
     - The plan presents 50 to 75 ohm at OUT. The SKY130 design presents about 106 ohm there for
       gain, which the 1.8 V stack takes at every corner but ss_0, where the swing at -20 dBm
       reaches the room below OUT (gps_lna on SKY130: gain budget and centring on the RC
       extraction, section Swing at OUT against -20 dBm). The two-tone bench will drive -35 dBm.
       On SG13G2 about 59 ohm sits at OUT, and ``python -m frontmatch.headroom`` prints the room
       of every device at every corner. The swing at -20 dBm exceeds M2's room at ss_0 there
       (gps_lna on SG13G2: the first block, section Room below OUT).
     - The p1db and twotone benches (pending rows gps_lna_*:spec:iip3_dbm and p1db_dbm), and
       tests/test_headroom.py (a margin just under and just over 50 mV, and the cross-check of
       Vds and Vdsat against the node voltages and a DC sweep).
   * - R3
     - 50 uA into a 1:50 mirror gives 2.5 mA, and a small diode gives 6.6 to 8.5 % sigma of core
       current, so one seed in two to four fails idd_mc.
     - serious
     - IBIAS 100 uA, N from the budget, MB1 and MB2 as one finger each of the M1 and M2 unit under
       a replica cascode (the low-voltage cascode mirror with Rc), so MB1 sees the Vds of node A.
     - idd_ma and idd_mc in ``signoff run`` (10 mismatch samples, 4.5879 to 5.6657 mA on SKY130
       in the sign-off run of commit f094182).
       The RC extraction also found MB1's source returning through 1.7 kohm of guard ring, which
       tripled the core current. MB1 now has its own VSS exit, held under 100 ohm by
       tests/test_layout_sky130.py. The 40-sample run comes with ``mc`` (front-match:mc:sky130).
   * - R4
     - Halving Ls leaves S11 near -13 dB, and doubling Ct moves S21 by under 1 dB, so two planted
       faults may not fail their rows.
     - serious
     - Each design-file fault is simulated at its row's corners before its entry is written, a
       miss is listed, and own intent checks stand beside it.
     - Not built yet (front-match:faults:sky130, front-match:faults:sg13g2).
   * - R5
     - A drawn spiral may read as a wire that shorts its terminals in LVS.
     - serious
     - On SKY130 Magic joins RFIN with G, S with VSS and OUT with T, and signoff's lvs cannot take
       the spirals (gps_lna on SKY130: the first block). The lvs item has a 'tool:' row, and the
       own stand-in LVS (spirals removed, terminals as ports) and the spiral connectivity check
       cover it. On SG13G2, with the kit's inductor pins and name added to each spiral cell,
       signoff's deck reads the spirals as inductor2 on the right nets but counts one turn for a
       spiral drawn as one TopMetal2 path, so its lvs fails on nr_r and d only ('tool:' row,
       gps_lna on SG13G2: the first block, section LVS with the spirals). The own LVS now reads the
       stand-in back from its GDS, after it had matched while three opens stood in the SG13G2 GDS.
     - ``front-match layout`` on every CI run for both kits, tests/test_layout.py,
       tests/test_layout_readback.py (a via box too small for a cut and a MIM plate too small for
       its via, which must fail the own LVS) and tests/test_spiral_nets.py.
   * - R6
     - Below 0.5 GHz both ports are nearly lossless while S21 is -5 to +4 dB, so K falls to 0.49
       to 0.98 with large Rb and Rf.
     - serious
     - K is evaluated from 0.1 GHz, and Rb (2 kohm) and Rf (20 kohm) are kit poly resistors
       sized with it.
     - The stability bench (k_min, delta_max) at all nine corners in ``signoff run``.
   * - R7
     - s11_db, s12_db and s22_db have only a max, and sign-off fails a figure that meets a lone
       max only by being negative.
     - serious
     - The sp bench lists the three in as_printed.
     - signoff/gps_lna_sky130.toml and every ``signoff run``.
   * - R8
     - The views are never rebuilt in CI, so [[rebuilt]] would compare a committed copy with
       itself.
     - serious
     - ``layout`` writes the LEF into build/, and views/ are compared against it.
     - Not built yet (front-match:views:sky130, front-match:views:sg13g2).
   * - R9
     - Full-length two-tone and p1db benches at nine corners on an extraction do not fit the CI
       time on 2 cores.
     - serious
     - Short forms for sign-off and a cost table measured on the extraction. On the first SKY130
       RC extraction (commit 1109a99) a transient step cost about 3 ms, twenty times the
       capacitance-only netlist, so the two-tone bench must be kept short.
     - The cost tables of gps_lna on SKY130: the first block and gps_lna on SG13G2: the first
       block (sections Cost), and the CI wall time in the closing note of each landing.
   * - R10
     - Typical sheet resistance only, so the Lg loss at ss_100 is half its real value and NF
       reads about 0.7 dB low.
     - minor
     - The spiral's series resistor is the kit's met5 resistor model, which carries tc1, tc2 and
       the run's resistor corner.
     - tests/test_spiral.py (100 C and the high corner against a hand value).
   * - R11
     - The first numbers contradicted the match equation.
     - minor
     - One consistent set of first numbers in the plan, and the hand sizing shows its Re(Zin)
       and input Q.
     - The hand calculation in gps_lna on SKY130: the first block, section Circuit, and S11 in
       ``signoff run``. Equation sizing replaces it with ``size`` (front-match:size:sky130,
       front-match:size:sg13g2).
   * - R12
     - A factor of 2 in power sits inside a 6 dB P1dB cross-check.
     - minor
     - The p1db gain at -40 dBm is held to .sp S21 within 0.5 dB, and P1dB to a swing estimate
       within 3 dB.
     - Not built yet (front-match:bench:grid).
   * - S1
     - An open or shorted spiral passes every check, because the stand-in LVS, the geometry
       check and the extraction all remove or replace the drawn spiral (a missing via at the
       underpass, or a met4 wire crossing the underpass).
     - serious
     - A connectivity check on the GDS with the spirals present: each spiral conducts from
       terminal to terminal, splits in two when cut at its underpass via, and touches no other
       net.
     - The spiral connectivity check (frontmatch/checks/spiral_nets.py), run by
       ``front-match layout``, and its cases in tests/test_spiral_nets.py (a missing underpass
       via, a met4 wire across the underpass, a via below it, a met5 wire touching a turn, a
       missing spiral cell). A bridge between two turns is a listed miss there and is left to
       the geometry check (front-match:layout:geometry_check).
   * - S2
     - The geometry check compares turns, width and spacing but not the outer diameter, so a
       spiral drawn 342 um across instead of 250 um (9.8 nH instead of 5.9 nH) passes, and S11
       becomes about -9.4 dB on silicon.
     - serious
     - The geometry check measures the outer diameter too, with a case that has only the
       diameter wrong.
     - Not built yet (front-match:layout:geometry_check).
   * - S3
     - Fast transistors with slow passives at 100 C miss S21 of 12 dB on the SKY130 extraction.
       The locked grid pairs fast transistors only with fast passives.
     - serious
     - None: listed as failing, as the requirements allow.
     - front-match:crossings:sky130.
   * - R15
     - The short transient benches may not fit CI after the RF layout pass, because taps at
       pitch, one node a place and gates on their own nodes add nodes to the extraction.
     - serious
     - The cost table is measured again on each new extraction. The pass took the RC extraction
       from 1116 to 1548 resistors.
     - The cost table of gps_lna on SKY130: the first block, measured on the extraction of each
       pass, and the CI wall time in the closing note. The short forms are set against it
       (R22).
   * - R16
     - A cascode decoupling on the IBIAS pin resonates with a bond wire near f0 (10 pF with
       1 nH is 1.59 GHz), and 10 pF is 10.1 ohm at f0 against 1/gm2 of about 17.7 ohm.
     - serious
     - M2 and MB2 have their gates on CG, fed from IBIAS through Rcas (about 4 kohm), and Ccas
       (36 pF, 2.8 ohm at f0) sits on CG. Nothing but Rcas and the pin's wiring is on IBIAS.
     - ``python -m frontmatch.losses --kit sky130 --nets CG --ibias-feed 1n,1,100p`` on the
       extraction of the pass: S21, S11, NF and the supply current are the same to the printed
       digit with the bond wire as with the ideal source (gps_lna on SKY130: the first block,
       section The IBIAS pin with a bond wire).
   * - L1
     - The substrate guard ring and the n-tap ring were local interconnect with few metal taps,
       so the M1, M2 and M3 bodies reached their supplies through hundreds of ohms (1.6 dB of
       S21 at tt_27).
     - serious
     - Both rings are strapped in metal1 with contacts along every side, a tap strip runs between
       the two NMOS rows, and the rings reach their pins through via arrays.
     - The loss table of the pass (gps_lna on SKY130: the first block, section Where the gain
       goes), where most of what VSS and VDD still cost sits in the extracted substrate and
       n-well sheets, which are trusted to their order of magnitude at best (section The body
       network), and S21 in ``signoff run``.
   * - L2
     - Cb sat far from Ld's T terminal behind a long thin track (1.0 dB).
     - serious
     - Cb is two columns of four units beside Ld, with both top plates on one bar that T's
       top-metal strap runs along.
     - The loss table of the pass (T +0.04 dB against +0.45 dB on the first layout, gps_lna on
       SKY130: the first block, section Where the gain goes).
   * - L3
     - The dummy fingers were separate cells 2.5 um from the end fingers, so each end finger
       still sat at a diffusion edge, and MB1 was an island with larger source and drain than
       M1's fingers.
     - minor
     - Each half of M1, M2 and M3 carries a dummy finger at either end on its own diffusion,
       tied to the neighbouring column's net. MB1 and MB2 sit between dummies of their own at
       the same finger pitch, between the mirrored halves.
     - tests/test_layout_sky130.py (row order, finger counts and dummy gates tied), and the own
       LVS, which drops only dummies whose drain, gate and source share a net.
   * - L4
     - The spirals' substrate rings had no metal tie to VSS.
     - minor
     - Each ring is strapped in metal1 with contacts, and bridged in metal1 to its neighbour and
       to the core's guard ring.
     - The DRC item of ``signoff run`` and the spiral connectivity check of ``front-match
       layout``. The ring is outside the stand-in extraction, so no simulated figure covers it.
   * - L5
     - Two resistor nodes of the extraction were both named VSS (the Ls ground terminal and the
       port label 180 um away), which merged them and hid about 2 ohm (S21 read 0.14 dB high).
     - serious
     - A repeated label becomes a node of its own (NET.pINDEX), and the spiral model is
       attached at the node of the label on its terminal.
     - ``check_places`` on every extraction, and tests/test_extraction.py with a case of two
       places under one name, which must fail.
   * - L6
     - Every gate terminal sat on its net's label node, so the gate exits (about 11 ohm of
       single-cut vias on G1) were missing from the network.
     - serious
     - Poly is extracted, and each finger's gate is moved to the network node at its contact.
       M1's gate exit is a via array.
     - ``check_gates`` on every extraction, and tests/test_extraction.py with a gate on its
       label node, which must fail. The loss table of the pass gives G1 0.09 dB at tt_27.
   * - L7
     - The strip above the spirals was almost empty, and the cell was 0.891 mm² against the
       0.6 mm² goal.
     - minor
     - The core and the capacitors sit between Lg and Ld, above Ls.
     - The area figure of ``signoff run`` (0.595 mm² at e593077). The centring has since grown
       Lg and Ld, so the goal is missed again (gps_lna on SKY130: gain budget and centring on
       the RC extraction, section What stays open).
   * - L8
     - Magic's extraction joins the n-well under the one-piece PMOS row into a chain of 43 ohm
       links from finger to finger, tied to the ring at three points, so the middle fingers'
       bodies sat about 470 ohm from VDD. Tying every body to its supply in the netlist gave
       0.54 dB of S21 at ff_100 for the PMOS and 0.20 dB for the NMOS.
     - serious
     - M3 is cut into segments of at most 24 fingers on drain columns, with an n-tap column tied
       to the VDD strip in each cut and dummies at the row's two ends only. The NMOS rows are
       not cut yet.
     - tests/test_layout_sky130.py (the segment counts, a count just past 24, an odd count, a tap
       on VDD in every cut, and real fingers on G3 beside each cut), and the loss table of
       9c86bce in gps_lna on SKY130: gain budget and centring on the RC extraction, section
       Where the gain went at ff_100 (VDD +0.21 dB, from +0.55 dB).
   * - L9
     - Co's bottom plate reached the RFOUT pin through a strip under 1 um wide and a 2 um track:
       one 3.90 ohm resistor in series with the 50 ohm load, 0.18 dB at ff_100.
     - serious
     - The RFOUT track is 4 um wide and the last of the channel, and Co's metal3 bottom plate
       joins it in metal3 across its width (0.012 ohm).
     - tests/test_layout_sky130.py (RFOUT is the last track and the drop reaches it), and the
       loss table of 9c86bce (RFOUT +0.00 dB).
   * - L10
     - The tank's return from Cb and Ccas ran through the guard ring's metal1 to the Ls ground
       terminal.
     - serious
     - A 3 um metal4 strap runs from the bars of Cb and Ccas down the right of the guard ring and
       under it to the Ls ground terminal.
     - tests/test_layout_sky130.py (the strap down the ring's side and under it), and the steps
       table in gps_lna on SKY130: gain budget and centring on the RC extraction, section The
       steps (+0.15 dB at ff_100 at fixed values).
   * - L11
     - At ff_0 ngspice settled on a false operating point with 0.1 mA of supply current: IBIAS at
       about 1.4e9 V and the reference current flowing as gate current of MB2. A bench that
       lands there reads S21 of -23.5 dB.
     - serious
     - Every bench deck starts its operating point from ``.nodeset v(IBIAS)={0.6*vdd}``, and the
       cost probe's deck too.
     - tests/test_losses.py (the line in each of the sp, noise and stability decks, with and
       without a bond wire on IBIAS), and the supply currents at the nine corners of the
       sign-off run of commit f094182 (gps_lna on SKY130: sign-off figures).
   * - R13
     - The layout pass alone cannot reach 12 dB at ff_100. Removing every ohm of wire resistance
       gives back 4.3 to 4.6 dB, and 1.7 dB of wiring capacitance loss stays.
     - serious
     - A budget of at least 15 dB on the schematic at the worst corner. Centred on the schematic
       with N = 60 it gives 16.3 dB at ff_100 (13.4 dB as built at e593077, not centred for
       itself).
     - The budget table in gps_lna on SKY130: gain budget and centring on the RC extraction, and
       S21 in ``signoff run`` on the extraction. S21 missed at the four 100 C corners by up to
       0.59 dB at 29f58a1, and is met at every corner after the second pass (L8 to L11, and 4 um
       fingers, which give 16.9 dB at the worst corner on the schematic), as the sign-off run of
       commit f094182 shows (gps_lna on SKY130: sign-off figures).
   * - R14
     - Mending the mirror breaks the supply row: with the source resistance gone the current
       rises towards N times IBIAS, and the high mismatch sample passes 6 mA.
     - serious
     - N is derived from the extracted mirror gain with two sigma of mismatch under 6 mA
       (``python -m frontmatch.centring --mirror``): 0.0856 mA a finger and 5.7 % sigma gave 60
       fingers and 5.24 mA predicted at the worst corner. Sign-off at 29f58a1 read 5.42 mA, and
       the same rule on that run (4.1 % sigma) keeps 60 fingers. With 4 um fingers, the rule on
       the sign-off run of commit f094182 reads 5.319 mA at the worst corner and 5.7 % sigma, a
       target of 5.39 mA, and 60 fingers stay.
     - idd_ma and idd_mc in ``signoff run``, and tests/test_centring.py (the finger count against
       a hand calculation, and a case just past the limit).
   * - R17
     - The centring loop has no stop rule, and a later ``size`` run can overwrite the trims.
     - minor
     - After each trim the design file is written, the layout and extraction are rebuilt, and the
       loop stops when the rebuild moves Re(Zin) by less than 1 ohm and the S21 peak by less
       than 0.3 %, or fails after three passes.
     - tests/test_centring.py (a loop that stops after two passes, one that fails after three,
       a peak just past its bound, and a peak on either edge of the sweep, which must fail), and
       the passes in gps_lna on SKY130: gain budget and centring on the RC extraction.
   * - R18
     - At tt_27 T/290 is 1.035, so leaving the temperature correction out of the .sp noise
       figure moves NF by 0.09 dB and inverting it by 0.17 dB, both inside the 0.3 dB of the
       nf_sp_db cross-check. At 100 C (T/290 = 1.287) the same errors are 0.70 and 1.34 dB.
     - minor
     - The cross-check also runs at one 100 C corner (ss_100).
     - Not built yet (front-match:bench:nf_crosscheck).
   * - L12
     - On SG13G2 Magic turns the IND marker of each spiral into GatPoly no-fill, and GFil.i bounds
       the side of a no-fill area. The first SG13G2 layout had Lg 444 um across, and the kit's
       deck reported GFil.i once.
     - serious
     - kits/sg13g2.toml holds the largest outer diameter, the GFil.i side less the marker's reach
       past the outer turn on each side. The design check refuses a larger spiral, the centring
       keeps to it, and Lg went from 4 turns to 6 to stay under it.
     - tests/test_spiral.py (just over the limit fails, the limit passes), tests/test_netlist.py
       (the centring's bound), and DRC in ``signoff run signoff/gps_lna_sg13g2.toml``.
   * - L13
     - Cex at the SG13G2 MIM's least side by MIM.a failed MIM.f (least area) and MIM.h. Just
       above it MIM.h stayed, because Magic's cap_cmim generator writes no via onto a small top
       plate, so Cex's top plate was open in the GDS (no Vmim, 129/0, on the plate) while Magic's
       own extraction, and so our LVS, joined it.
     - serious
     - kits/sg13g2.toml holds the kit's least MIM side as the least side at which the
       generator's GDS has the plate's via, found by a probe of the generator over a range of
       sides.
     - DRC and LVS in ``signoff run signoff/gps_lna_sg13g2.toml``, and tests/test_centring.py (a
       value at the kit's least side is written as it is).
   * - L14
     - The centring wrote values rounded to 0.1 um, which put Cex under the kit's least side, and
       then values off the 5 nm grid, after which the RFIN stub's label no longer covered Lg's
       terminal and the rebuild failed.
     - minor
     - Written values sit on the layout grid (5 nm for a capacitor's side, 10 nm for a spiral's
       diameter), and the RFIN stub covers the whole pad.
     - tests/test_centring.py (values on the grid, and a value at the kit's least side).
   * - L15
     - With 10 um turns the kit's inductor2 generator draws crossovers that touch the neighbouring
       turns on TopMetal2, which joins the turns and breaks TM2.b, and its leads leave the
       keep-out unless Magic counts in internal units.
     - serious
     - The SG13G2 spirals are drawn by the project from frontmatch/spiral.py (octagons at 0, 45
       and 90 degrees, TopMetal1 underpass, IND marker and PWell block over the keep-out, a
       Metal1 ring over ptap tied to VSS).
     - tests/test_layout_sg13g2.py (the turns, width, spacing and extent read back from the plan),
       and the spiral connectivity check of ``front-match layout --kit sg13g2``.
   * - R19
     - On SG13G2 the schematic centred on its own values (gps_lna on SG13G2: the first block,
       section Sizing) and the extraction (gps_lna on SG13G2: sign-off figures) are 4.59 dB
       apart at ss_100, and the layout faults that the review found explain 1.82 dB of it. With
       those mended, a 15 dB schematic leaves about 12.2 dB on the extraction, and about 11.4 dB
       with the 0.8 dB of resistance that the budget itself allows.
     - serious
     - The budget is 12 dB plus the kit's measured schematic-to-extraction gap on its latest RF
       layout plus 0.5 dB, and never under 15 dB. ``size`` comes after the SG13G2 RF layout
       pass, so that it budgets for the gap of a good layout.
     - Not built yet. The gap is measured after the SG13G2 RF layout pass, and the schematic S21
       at all nine corners in ``size`` (gps_lna_sg13g2:spec:s21_db, front-match:size:sg13g2).
   * - R20
     - The same Magic script run twice gave GDS that differ in the BGNLIB and BGNSTR dates, still
       so with ``gds datestamp 0``, and .mag files that differ in their timestamp line. Two
       builds of commit f094182 gave GDS and extracted netlists that differ, with the same
       figures in sign-off.
     - serious
     - Magic runs with address randomization off (``setarch -R``) under an environment of fixed
       content, because it numbers the extracted nodes in the order of its heap. The GDS date
       words are zeroed after writing, the .mag timestamp lines are left out of the comparison,
       and the extraction is compared after sorting its lines.
     - test_two_builds_of_one_commit_agree in tests/test_build.py, on both kits.
   * - R21
     - signoff counts a fault whose build exits non-zero as no catch. With ``build = front-match
       layout`` and layout exiting 1 on its own geometry or guard-ring check, both of those
       faults fail the faults check. ``front-match signoff`` exited 0 on SIGNOFF OPEN where the
       plan said 1 for a missed binding row.
     - serious
     - A build target (``make gds``) apart from the own checks (``make checks``), and the two
       faults that only an own check catches as ``command`` entries with ``says``. ``front-match
       signoff`` returns signoff's own status, and every command keeps one exit convention (0
       when every gated check passed, 1 when one missed or a run failed, 2 for bad input or a
       command not built yet).
     - The ``make gds`` and ``make checks`` targets (``front-match layout --only build`` and
       ``--only checks``), and in tests/test_build.py test_failed_own_check_exits_1,
       test_exit_status_of_bad_input and test_signoff_status_goes_back_unchanged. The faults
       check itself waits for the faults (front-match:faults:sky130, front-match:faults:sg13g2).
   * - R22
     - A review deck took 230 to 330 s for 39,300 transient steps on the extraction, 5.9 to
       8.4 ms a step. The short forms are about 55,000 steps a corner at 10 ps, so nine corners
       take 48 to 69 minutes a kit on one core, and the plan's other shrinks reach only 23 to 33
       minutes. The cost probe on the SG13G2 extraction of commit f094182 gives a step cost in
       the same range (gps_lna on SG13G2: the first block, section Cost).
     - serious
     - The time step joins the shrink list. 1/(32 f0) = 19.84 ps keeps the 100 ns two-tone window
       coherent at 5,040 samples and allows a 16-cycle p1db window, about 8,600 steps a corner,
       checked once against the long form at tt_27.
     - Not built yet. The cost table of the benches and the CI wall time come with the twotone
       and p1db benches (gps_lna_sky130:spec:iip3_dbm, gps_lna_sky130:spec:p1db_dbm, the same
       rows of gps_lna_sg13g2, front-match:bench:grid).
   * - R23
     - On a spiral drawn turn by turn the kit's LVS deck extracts class ``inductor``, and a
       schematic ``inductor2`` gives "netlists do not match". signoff aliases the two.
     - minor
     - The schematic uses the class that the deck extracts, ``inductor``, with pins p, m and
       substrate.
     - The lvs item of ``signoff run`` on SG13G2 after the RF layout pass. Until then the item
       is open (gps_lna_sg13g2:lvs).
   * - R24
     - The own TopMetal2 wide-line script as the plan listed it had no IND exclusion, so every
       side of Lg (10 um turns 2.1 um apart, sides of 54 to 113 um) fails it. The plan gave the
       model's diameter once as outer and once as inner, and the geometry check did not compare
       the diameter.
     - minor
     - The own rules exclude IND regions as the kit does and report the spirals apart. The
       design and the model hold the outer diameter, and the netlist derives the kit's inner d.
       The geometry check compares the outer diameter.
     - Not built yet (front-match:ihp_rules:wide_metal, front-match:layout:geometry_check). The
       inner d is judged by the lvs item of ``signoff run`` on SG13G2 (gps_lna_sg13g2:lvs until
       it matches).
