# gps_lna on SKY130: sign-off figures

Written by `python -m frontmatch.report` from the run `signoff run signoff/gps_lna_sky130.toml`
(signoff 1.6c, verdict OPEN, build of commit f7d034a), on signoff's 'layout' netlist,
which is the configuration's `extracted` netlist where one is given.
Figures have five significant digits, as signoff prints them in its table.
A blank cell is a figure that the run did not give.
Every figure is taken at the cell's pins with VSS as an ideal ground, VDD an ideal supply and
the design's reference current from an ideal source into IBIAS. Inductance in the VSS return
adds to Ls and costs gain and stability margin.

| Figure | tt_27 | ss_0 | ss_100 | ff_0 | ff_100 | sf_0 | sf_100 | fs_0 | fs_100 |
|---|---|---|---|---|---|---|---|---|---|
| s11_db | -12.17 | -12.316 | -14.455 | -10.996 | -12.082 | -11.829 | -13.442 | -11.709 | -13.338 |
| s21_db | 13.554 | 13.725 | 12.237 | 13.832 | 12.665 | 13.959 | 12.674 | 13.847 | 12.5 |
| s22_db | -5.9977 | -5.7546 | -5.6764 | -6.5198 | -6.3237 | -6.0501 | -5.9069 | -6.0692 | -5.939 |
| s12_db | -34.23 | -33.494 | -33.99 | -34.58 | -34.838 | -34.079 | -34.489 | -34.151 | -34.478 |
| nf_db | 2.4297 | 2.2586 | 3.4858 | 2.0156 | 3.047 | 2.1315 | 3.2475 | 2.1366 | 3.2636 |
| k_min | 3.7486 | 3.3164 | 4.2753 | 3.8177 | 4.539 | 3.5062 | 4.3293 | 3.5765 | 4.4163 |
| delta_max | 0.94868 | 0.95119 | 0.95327 | 0.94446 | 0.94696 | 0.94776 | 0.94996 | 0.94825 | 0.95044 |
| idd_ma | 5.1654 | 5.088 | 4.9876 | 5.3189 | 5.3183 | 5.1813 | 5.1075 | 5.1946 | 5.1173 |

Mismatch samples of the same run at tt_27, least and greatest:

| Figure | Samples | Least | Greatest |
|---|---|---|---|
| s11_mc | 10 | -12.38 | -11.947 |
| s21_mc | 10 | 13.27 | 13.761 |
| nf_mc | 10 | 2.3822 | 2.4894 |
| idd_mc | 10 | 4.5879 | 5.6657 |
