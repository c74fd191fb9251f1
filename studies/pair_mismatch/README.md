# Pair mismatch study

The pair netlister writes each half as one instance with `m=fingers`, while Magic extracts one instance per finger. The kit draws one Vt offset per instance of `sky130_fd_pr__{n,p}fet_01v8_lvt`, with a sigma of `sw_mm_vth0 / sqrt(l*w*mult)`, and ngspice's `m` does not enter `mult`. An instance with `m=N` therefore carries the offset of a single finger on all N fingers, and its spread of dI/I is sqrt(N) times that of N separate fingers. Writing `mult=N` beside `m=N` gives the spread of separate fingers. Separate fingers follow Pelgrom with the kit's constants (5.456 mV um for nfet lvt, 10.89 mV um for pfet lvt) to within the error of 200 samples, provided the sensitivity of the current to Vt is used in place of gm/Id. For the pfet that sensitivity is 7 to 11 % below gm/Id, most likely through the Vt term of BSIM4's mobility degradation (mobmod 0), whose ua is large for the pfet. The kit has no other mismatch term for these devices.

## Results

Every figure below comes from the runs made by `make -f studies/pair_mismatch/Makefile SAMPLES=200` with ngspice 45, seeds 1 to 200 for the pair decks and 1 to 8 for `draws.sp`. The bias is Vgs = 0.25 V (Vsg for pfet, source and bulk at 0.5 V), drain at 0.25 V, 27 C, section `tt_mm`. The table gives the sigma of dI/I = (IA - IB)/((IA + IB)/2) in percent. Pelgrom (ii) uses the simulated gm/Id at the bias and (iii) the slope -d ln(Id)/d Vt taken from `draws.sp`. The 95 % interval of a 200-sample sigma is about -9 % to +11 %.

| device | W (um) | L (um) | N | (a) m=N | (b) N instances | (c) m=N mult=N | Pelgrom (ii) | Pelgrom (iii) |
|---|---|---|---|---|---|---|---|---|
| nfet | 0.42 | 0.35 | 2 | 54.76 | 39.17 | 38.12 | 41.15 | 41.07 |
| nfet | 0.42 | 0.35 | 8 | 54.19 | 19.26 | 20.70 | 20.57 | 20.54 |
| nfet | 0.42 | 0.35 | 64 | 53.66 | 7.39 | 7.43 | 7.27 | 7.26 |
| nfet | 5 | 4 | 2 | 5.19 | 4.01 | 3.78 | 3.79 | 3.78 |
| nfet | 5 | 4 | 8 | 5.15 | 1.78 | 1.97 | 1.89 | 1.89 |
| nfet | 5 | 4 | 64 | 5.01 | 0.63 | 0.69 | 0.67 | 0.67 |
| pfet | 0.42 | 0.35 | 2 | 50.25 | 35.87 | 38.09 | 41.67 | 37.12 |
| pfet | 0.42 | 0.35 | 8 | 49.99 | 18.59 | 18.48 | 20.83 | 18.56 |
| pfet | 0.42 | 0.35 | 64 | 49.96 | 5.95 | 6.77 | 7.37 | 6.56 |
| pfet | 5 | 4 | 2 | 7.19 | 5.16 | 4.98 | 5.48 | 5.09 |
| pfet | 5 | 4 | 8 | 6.85 | 2.33 | 2.55 | 2.74 | 2.54 |
| pfet | 5 | 4 | 64 | 7.32 | 0.92 | 0.82 | 0.97 | 0.90 |

The full tables, with confidence intervals, the gm/Id and subthreshold slope of every size, the per-finger draws and the 16-sample bounds, are in `build/study_mismatch/report.md` after a run.

## Limit for 16 samples

Sign-off runs 16 samples. Their sigma s16 about the mean scatters around the true sigma as 15 s16²/sigma² follows chi-square with 15 degrees of freedom, which gives these quantiles of s16/sigma (`report.md`, from scipy).

| quantile | 0.001 | 0.01 | 0.05 | 0.5 | 0.95 | 0.99 | 0.999 |
|---|---|---|---|---|---|---|---|
| s16 / sigma | 0.482 | 0.590 | 0.696 | 0.978 | 1.291 | 1.428 | 1.585 |

A half with a quarter of the gate area doubles sigma, and the limit that fails a correct pair as often as it passes such a pair is 1.33 sigma, where each happens with a probability of 3.3 %. We suggest a window of 0.5 to 1.5 times the expected sigma for each pair instance, computed as Pelgrom (iii). A correct instance then fails with a probability of 0.5 % and a quarter-area instance passes with 9.5 %. Halves whose fingers share one draw read about sqrt(N) times the Pelgrom figure (column (a) above) and fail the upper bound from N = 4. The gate that the project adopted, in `tests/test_mismatch.py`, holds each figure to 0.54 to 1.5, which fails a correct figure below and above equally often (`doc/reports/pair_match.rst`). With 48 samples the equal-risk limit is 1.35 sigma and each risk falls to 0.05 %.

## Files

| file | what it does |
|---|---|
| `nfet_pairs.sp`, `pfet_pairs.sp` | 18 pairs each, at both sizes, N = 2, 8 and 64, each half as (a) one instance with `m=N`, (b) N separate instances or (c) one instance with `m=N mult=N`, and prints IA and IB of every pair |
| `draws.sp` | four halves of 64 separate fingers and one `m=64` instance with and without `mult=64`, and prints vth, Id and gm of every device, to show that each finger draws its own offset |
| `gm_id.sp` | one finger of each size without mismatch, with gm/Id at the bias and gate sweeps for the subthreshold slope |
| `analyse.py` | reads the logs and writes the tables |
| `Makefile` | runs every sample as its own ngspice run, at most three at once |

## Running

From the repository root, `make -f studies/pair_mismatch/Makefile` runs 200 samples and writes `build/study_mismatch/report.md`. `SAMPLES=N` changes the count, and `PYTHON=...` points at a Python with numpy and scipy (the default is the project's `.venv`, made by `make venv`). Each sample runs in its own folder `build/study_mismatch/DECK/seed_K/`, with `.option seed=K` put after the title line, which is how `signoff sim --samples` feeds its seeds. One thread is used per ngspice run. The 400 pair runs took about 20 minutes with three at once.
