# gps_lna on SKY130: sign-off figures

Written by `python -m frontmatch.report` from the run `signoff run signoff/gps_lna_sky130.toml`
(signoff 1.6c, verdict OPEN, build of commit f0bf56c), on signoff's 'layout' netlist,
which is the configuration's `extracted` netlist where one is given.
A blank cell is a figure that the run did not give.

| Figure | tt_27 | ss_0 | ss_100 | ff_0 | ff_100 | sf_0 | sf_100 | fs_0 | fs_100 |
|---|---|---|---|---|---|---|---|---|---|
| s11_db | -13.5 | -13.8 | -15 | -12.1 | -12.4 | -13.2 | -14.1 | -13.3 | -14.2 |
| s21_db | 13 | 13.4 | 11.7 | 13 | 11.4 | 13.4 | 12 | 13.4 | 11.9 |
| s22_db | -9.56 | -8.49 | -8.36 | -10.6 | -10.5 | -9.99 | -9.71 | -9.36 | -9.12 |
| s12_db | -33 | -33.1 | -33.7 | -32.1 | -32.4 | -32.7 | -33.2 | -33 | -33.4 |
| nf_db | 2.39 | 2.2 | 3.48 | 1.95 | 3.22 | 2.07 | 3.25 | 2.08 | 3.28 |
| k_min | 4.24 | 3.88 | 4.38 | 3.84 | 4.76 | 3.95 | 4.7 | 4.04 | 4.7 |
| delta_max | 0.951 | 0.955 | 0.961 | 0.947 | 0.95 | 0.95 | 0.953 | 0.951 | 0.953 |
| idd_ma | 4.68 | 4.56 | 4.43 | 4.9 | 4.94 | 4.7 | 4.6 | 4.71 | 4.61 |

Mismatch samples of the same run, least and greatest:

| Figure | Samples | Least | Greatest |
|---|---|---|---|
| s11_mc | 10 | -13.8 | -13.2 |
| s21_mc | 10 | 12.9 | 13.2 |
| nf_mc | 10 | 2.34 | 2.43 |
| idd_mc | 10 | 4.29 | 5.31 |
