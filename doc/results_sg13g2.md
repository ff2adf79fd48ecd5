# gps_lna on SG13G2: sign-off figures

Written by `python -m frontmatch.report` from the run `signoff run signoff/gps_lna_sg13g2.toml`
(signoff 1.6c, verdict OPEN, build of commit b51e5a6), on signoff's 'layout' netlist,
which is the configuration's `extracted` netlist where one is given.
A blank cell is a figure that the run did not give.

| Figure | tt_27 | ss_0 | ss_100 | ff_0 | ff_100 | sf_0 | sf_100 | fs_0 | fs_100 |
|---|---|---|---|---|---|---|---|---|---|
| s11_db | -11.2 | -11.5 | -11.8 | -11.1 | -10.9 | -11.2 | -11.3 | -11.2 | -11.3 |
| s21_db | 9.32 | 9.47 | 8.68 | 9.49 | 8.94 | 9.49 | 8.81 | 9.47 | 8.81 |
| s22_db | -13.7 | -13.7 | -12.7 | -14.7 | -13.6 | -14.2 | -13.2 | -13.9 | -12.9 |
| s12_db | -26 | -25.7 | -25.3 | -26.6 | -26.1 | -26.2 | -25.8 | -26.1 | -25.6 |
| nf_db | 2.61 | 2.41 | 3.36 | 2.35 | 3.17 | 2.37 | 3.26 | 2.39 | 3.27 |
| k_min | 2.36 | 2.2 | 2.28 | 2.53 | 2.55 | 2.39 | 2.44 | 2.33 | 2.37 |
| delta_max | 0.893 | 0.888 | 0.89 | 0.9 | 0.9 | 0.893 | 0.895 | 0.893 | 0.894 |
| idd_ma | 4.6 | 4.52 | 4.43 | 4.74 | 4.71 | 4.62 | 4.57 | 4.62 | 4.57 |

Mismatch samples of the same run, least and greatest:

| Figure | Samples | Least | Greatest |
|---|---|---|---|
| s11_mc | 10 | -11.3 | -11 |
| s21_mc | 10 | 9.15 | 9.38 |
| nf_mc | 10 | 2.59 | 2.65 |
| idd_mc | 10 | 4.14 | 4.81 |
