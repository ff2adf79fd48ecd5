# gps_lna on SKY130: sign-off figures

Written by `python -m frontmatch.report` from the run `signoff run signoff/gps_lna_sky130.toml`
(signoff 1.6c, verdict OPEN, build of commit e593077), on signoff's 'layout' netlist,
which is the configuration's `extracted` netlist where one is given.
A blank cell is a figure that the run did not give.

| Figure | tt_27 | ss_0 | ss_100 | ff_0 | ff_100 | sf_0 | sf_100 | fs_0 | fs_100 |
|---|---|---|---|---|---|---|---|---|---|
| s11_db | -11.8 | -12.2 | -12.8 | -11 | -11.2 | -11.7 | -12.2 | -11.6 | -12.1 |
| s21_db | 11.1 | 11.4 | 9.9 | 11.2 | 9.61 | 11.4 | 10.1 | 11.4 | 10 |
| s22_db | -8.57 | -8.39 | -8.22 | -8.59 | -8.53 | -8.62 | -8.47 | -8.65 | -8.48 |
| s12_db | -35.9 | -35.4 | -35.8 | -35.5 | -35.7 | -35.7 | -36.1 | -35.9 | -36.2 |
| nf_db | 2.85 | 2.62 | 3.92 | 2.45 | 3.74 | 2.52 | 3.72 | 2.54 | 3.76 |
| k_min | 5.02 | 4.49 | 5.2 | 5.44 | 6.28 | 4.82 | 5.5 | 4.86 | 5.56 |
| delta_max | 0.955 | 0.957 | 0.958 | 0.954 | 0.956 | 0.954 | 0.956 | 0.955 | 0.957 |
| idd_ma | 4.65 | 4.55 | 4.42 | 4.85 | 4.89 | 4.68 | 4.58 | 4.68 | 4.59 |

Mismatch samples of the same run, least and greatest:

| Figure | Samples | Least | Greatest |
|---|---|---|---|
| s11_mc | 10 | -12.1 | -11.5 |
| s21_mc | 10 | 10.9 | 11.2 |
| nf_mc | 10 | 2.82 | 2.89 |
| idd_mc | 10 | 4.13 | 4.97 |
