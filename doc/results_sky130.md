# gps_lna on SKY130: sign-off figures

Written by `python -m frontmatch.report` from the run `signoff run signoff/gps_lna_sky130.toml`
(signoff 1.6c, verdict OPEN, build of commit 1109a99), on signoff's 'layout' netlist,
which is the configuration's `extracted` netlist where one is given.
A blank cell is a figure that the run did not give.

| Figure | tt_27 | ss_0 | ss_100 | ff_0 | ff_100 | sf_0 | sf_100 | fs_0 | fs_100 |
|---|---|---|---|---|---|---|---|---|---|
| s11_db | -13.9 | -14.3 | -16.2 | -12.3 | -13.2 | -13.5 | -14.9 | -13.5 | -15 |
| s21_db | 8.47 | 8.86 | 7.46 | 8.45 | 6.94 | 8.85 | 7.61 | 8.79 | 7.49 |
| s22_db | -7.57 | -7.76 | -7.72 | -7.17 | -7.3 | -7.53 | -7.55 | -7.65 | -7.65 |
| s12_db | -31.7 | -31.5 | -32.1 | -31.3 | -31.7 | -31.7 | -32.3 | -31.5 | -32 |
| nf_db | 3.71 | 3.41 | 4.83 | 3.28 | 4.74 | 3.34 | 4.68 | 3.34 | 4.69 |
| k_min | 5.61 | 5.25 | 5.87 | 5.11 | 6.44 | 5.36 | 5.96 | 5.25 | 6.01 |
| delta_max | 0.953 | 0.956 | 0.958 | 0.95 | 0.953 | 0.952 | 0.954 | 0.953 | 0.955 |
| idd_ma | 4.2 | 4.09 | 4.05 | 4.34 | 4.49 | 4.2 | 4.19 | 4.2 | 4.19 |

Mismatch samples of the same run, least and greatest:

| Figure | Samples | Least | Greatest |
|---|---|---|---|
| s11_mc | 10 | -14.3 | -13.6 |
| s21_mc | 10 | 8.29 | 8.6 |
| nf_mc | 10 | 3.66 | 3.74 |
| idd_mc | 10 | 3.78 | 4.51 |
