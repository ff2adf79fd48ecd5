# gps_lna on SKY130: sign-off figures

Written by `python -m frontmatch.report` from the run `signoff run signoff/gps_lna_sky130.toml`
(signoff 1.6c, verdict OPEN, build of commit 29f58a1), on signoff's 'layout' netlist,
which is the configuration's `extracted` netlist where one is given.
A blank cell is a figure that the run did not give.

| Figure | tt_27 | ss_0 | ss_100 | ff_0 | ff_100 | sf_0 | sf_100 | fs_0 | fs_100 |
|---|---|---|---|---|---|---|---|---|---|
| s11_db | -12.2 | -12.2 | -14.4 | -11 | -11.6 | -11.8 | -13.4 | -11.7 | -13.3 |
| s21_db | 12.9 | 13.2 | 11.7 | 13.2 | 11.4 | 13.3 | 12 | 13.3 | 11.8 |
| s22_db | -6.83 | -6.64 | -6.57 | -7.2 | -7.07 | -6.91 | -6.81 | -6.86 | -6.75 |
| s12_db | -34.8 | -34.3 | -34.6 | -34.7 | -34.8 | -34.6 | -34.9 | -34.9 | -35.1 |
| nf_db | 2.55 | 2.36 | 3.6 | 2.13 | 3.36 | 2.24 | 3.39 | 2.25 | 3.41 |
| k_min | 4.1 | 3.61 | 4.09 | 4.29 | 5.25 | 3.94 | 4.45 | 3.98 | 4.5 |
| delta_max | 0.947 | 0.949 | 0.951 | 0.946 | 0.949 | 0.947 | 0.949 | 0.947 | 0.949 |
| idd_ma | 5.2 | 5.1 | 5 | 5.35 | 5.42 | 5.21 | 5.14 | 5.22 | 5.15 |

Mismatch samples of the same run, least and greatest:

| Figure | Samples | Least | Greatest |
|---|---|---|---|
| s11_mc | 10 | -12.3 | -12 |
| s21_mc | 10 | 12.7 | 13.1 |
| nf_mc | 10 | 2.51 | 2.61 |
| idd_mc | 10 | 4.73 | 5.59 |
