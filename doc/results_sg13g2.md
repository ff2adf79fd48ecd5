# gps_lna on SG13G2: sign-off figures

Written by `python -m frontmatch.report` from the run `signoff run signoff/gps_lna_sg13g2.toml`
(signoff 1.6c, verdict OPEN, build of commit f7d034a), on signoff's 'layout' netlist,
which is the configuration's `extracted` netlist where one is given.
Figures have five significant digits, as signoff prints them in its table.
A blank cell is a figure that the run did not give.
Every figure is taken at the cell's pins with VSS as an ideal ground, VDD an ideal supply and
the design's reference current from an ideal source into IBIAS. Inductance in the VSS return
adds to Ls and costs gain and stability margin.

| Figure | tt_27 | ss_0 | ss_100 | ff_0 | ff_100 | sf_0 | sf_100 | fs_0 | fs_100 |
|---|---|---|---|---|---|---|---|---|---|
| s11_db | -11.24 | -11.483 | -11.808 | -11.091 | -10.933 | -11.236 | -11.314 | -11.216 | -11.308 |
| s21_db | 9.3186 | 9.4674 | 8.6762 | 9.489 | 8.9371 | 9.4948 | 8.8106 | 9.4699 | 8.8064 |
| s22_db | -13.724 | -13.671 | -12.662 | -14.665 | -13.615 | -14.191 | -13.165 | -13.945 | -12.91 |
| s12_db | -25.995 | -25.705 | -25.327 | -26.646 | -26.125 | -26.231 | -25.77 | -26.078 | -25.615 |
| nf_db | 2.6114 | 2.4106 | 3.3563 | 2.3454 | 3.1681 | 2.3704 | 3.2584 | 2.3853 | 3.2658 |
| k_min | 2.3639 | 2.2045 | 2.277 | 2.5338 | 2.5511 | 2.3906 | 2.4383 | 2.3346 | 2.3743 |
| delta_max | 0.89312 | 0.88768 | 0.89035 | 0.89969 | 0.89998 | 0.89338 | 0.89467 | 0.89257 | 0.89394 |
| idd_ma | 4.6026 | 4.5199 | 4.4339 | 4.7352 | 4.7112 | 4.6243 | 4.5656 | 4.6222 | 4.567 |

Mismatch samples of the same run at tt_27, least and greatest:

| Figure | Samples | Least | Greatest |
|---|---|---|---|
| s11_mc | 10 | -11.324 | -10.974 |
| s21_mc | 10 | 9.1485 | 9.3785 |
| nf_mc | 10 | 2.5946 | 2.6464 |
| idd_mc | 10 | 4.1352 | 4.8107 |
