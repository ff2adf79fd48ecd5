# gps_lna on SKY130: sign-off figures

Written by `python -m frontmatch.report` from the run `signoff run signoff/gps_lna_sky130.toml`
(signoff 1.6c, verdict OPEN, build of commit 9c86bce), on signoff's 'layout' netlist,
which is the configuration's `extracted` netlist where one is given.
A blank cell is a figure that the run did not give.

| Figure | tt_27 | ss_0 | ss_100 | ff_0 | ff_100 | sf_0 | sf_100 | fs_0 | fs_100 |
|---|---|---|---|---|---|---|---|---|---|
| s11_db | -12.2 | -12.3 | -14.5 | -11 | -12.1 | -11.8 | -13.4 | -11.7 | -13.3 |
| s21_db | 13.6 | 13.7 | 12.2 | 13.8 | 12.7 | 14 | 12.7 | 13.8 | 12.5 |
| s22_db | -6 | -5.75 | -5.68 | -6.52 | -6.32 | -6.05 | -5.91 | -6.07 | -5.94 |
| s12_db | -34.2 | -33.5 | -34 | -34.6 | -34.8 | -34.1 | -34.5 | -34.2 | -34.5 |
| nf_db | 2.43 | 2.26 | 3.49 | 2.02 | 3.05 | 2.13 | 3.25 | 2.14 | 3.26 |
| k_min | 3.75 | 3.32 | 4.28 | 3.82 | 4.54 | 3.51 | 4.33 | 3.58 | 4.42 |
| delta_max | 0.949 | 0.951 | 0.953 | 0.944 | 0.947 | 0.948 | 0.95 | 0.948 | 0.95 |
| idd_ma | 5.17 | 5.09 | 4.99 | 5.32 | 5.32 | 5.18 | 5.11 | 5.19 | 5.12 |

Mismatch samples of the same run, least and greatest:

| Figure | Samples | Least | Greatest |
|---|---|---|---|
| s11_mc | 10 | -12.4 | -11.9 |
| s21_mc | 10 | 13.3 | 13.8 |
| nf_mc | 10 | 2.38 | 2.49 |
| idd_mc | 10 | 4.59 | 5.67 |
