# CPU budget

CI is planned at 55 minutes on 2 cores, and a run past 120 minutes never lands. Machines differ in speed, so every run carries the ngspice CPU of one fixed reference deck (jiage/decks/machine.sp.j2), run three times by `python3 -m jiage.machine` at the start of `make library`. Each figure below names its run and that run's reference deck CPU. A deck found in the cache counts at the CPU of the run that filled it. This report was written by `python3 -m jiage.budget` at commit a6c0bc6.

## 1 Machines

Each input run is listed below with the commit, usable cores and date of its machine record and the median CPU of its reference deck.

| input         | run                                                                                                                                                                                                                                                                                                                                           | commit  | cores  | date                      | reference deck (s) |
|---------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|---------|--------|---------------------------|--------------------|
| timed CI      | a clean clone of 6a78c0e with an empty HOME, taskset on two cores and JIAGE_JOBS=2                                                                                                                                                                                                                                                            | 6a78c0e | 2 of 8 | 2026-12-21T06:39:13+00:00 |              1.295 |
| CI before     | a clean clone of d91b60f in the same way on the same machine and boot, whose reference deck was run after it, at 06:47 from main at ac89124                                                                                                                                                                                                   | ac89124 | 2 of 8 | 2026-12-21T06:47:50+00:00 |              1.378 |
| scratch build | a scratch tree at 6a3d7df with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells and their own step sweep, built on 4 workers while other runs used the other cores, the aging-shift check of 2b5c934 run on its build, and its signoff after main was merged into it at ac89124 | 4fec02f | 4 of 8 | 2026-12-21T08:29:05+00:00 |              1.455 |

## 2 Timed CI run

`.ci/run` was timed in a clean clone of 6a78c0e with an empty HOME, taskset on two cores and JIAGE_JOBS=2 (reference deck 1.295 s), and before in a clean clone of d91b60f in the same way on the same machine and boot, whose reference deck was run after it, at 06:47 from main at ac89124 (reference deck 1.378 s). Its steps took the times below.

| step                                     | time (s) | time (min) | before (s) | before (min) |
|------------------------------------------|----------|------------|------------|--------------|
| `apt-get install`                        |        4 |        0.1 |          6 |          0.1 |
| `make install`                           |       13 |        0.2 |         12 |          0.2 |
| `make library`                           |      137 |        2.3 |        134 |          2.2 |
| `make check`                             |      157 |        2.6 |        422 |          7.0 |
| `make test`                              |      118 |        2.0 |        128 |          2.1 |
| `signoff run signoff/sky130hd_nbti.toml` |      175 |        2.9 |       1222 |         20.4 |
| `signoff run signoff/sg13g2_nbti.toml`   |      196 |        3.3 |        323 |          5.4 |
| `.ci/run`                                |      800 |       13.3 |       2247 |         37.5 |

The timed run took 13.3 minutes, within the 55 planned. No step failed in either run.

## 3 Aging-shift check

The aging-shift check runs in `make check` on every cell written at an aged corner, and again at the end of each planted fault. In a clean clone of 6a78c0e with an empty HOME, taskset on two cores and JIAGE_JOBS=2 (reference deck 1.295 s) it took 60 s of wall time on 2 workers and 111 s of ngspice CPU in `make check`.

On the scratch build, a scratch tree at 6a3d7df with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells and their own step sweep, built on 4 workers while other runs used the other cores, the aging-shift check of 2b5c934 run on its build, and its signoff after main was merged into it at ac89124 (reference deck 1.455 s), the check ran on every cell that the build holds at the aged corners. Each cell is listed below beside the CPU per side-state arc at commit 9063569 (a multi-input cell at its kit's figure), measured on the developers' machine before the reference deck existed, and a third of that as the target.

| kit             | cell                      | side-state arcs | decks | decks run | CPU (s) | CPU per arc (s) | at 9063569 (s) | target (s) | largest step error (% of bound) |
|-----------------|---------------------------|-----------------|-------|-----------|---------|-----------------|----------------|------------|---------------------------------|
| sg13g2_stdcell  | sg13g2_inv_8              |               1 |    53 |         0 |    24.0 |            24.0 | none           | none       |                             4.5 |
| sg13g2_stdcell  | sg13g2_a21oi_1            |               5 |   278 |         0 |   213.5 |            42.7 | 91.0           | 30.3       |                             5.8 |
| sg13g2_stdcell  | sg13g2_mux2_1             |               6 |   364 |        40 |   887.6 |           147.9 | 91.0           | 30.3       |                             8.1 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 |               1 |    46 |         0 |    60.6 |            60.6 | 233.0          | 77.7       |                             4.6 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__a2bb2o_1 |              12 |   289 |         0 |   257.2 |            21.4 | 111.0          | 37.0       |                             6.5 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__mux2i_2  |               6 |   283 |        18 |   374.8 |            62.5 | 111.0          | 37.0       |                             7.9 |

The largest step error at 9063569 was 26.6 % of the bound, against the check's limit of 10 % of it. On the scratch build it is 8.1 %, on sg13g2_mux2_1.

## 4 Planted faults

Each planted fault rebuilds one cell at one aged corner and ends in the aging-shift check. Its build and check times are read from the fault's build.log and command.log, before in a clean clone of d91b60f in the same way on the same machine and boot, whose reference deck was run after it, at 06:47 from main at ac89124 (reference deck 1.378 s) and after in a clean clone of 6a78c0e with an empty HOME, taskset on two cores and JIAGE_JOBS=2 (reference deck 1.295 s). A check that predates the count of decks run leaves it not recorded.

| kit             | fault                  | build before (s) | check before (s) | decks run before | build after (s) | check after (s) | decks run after |
|-----------------|------------------------|------------------|------------------|------------------|-----------------|-----------------|-----------------|
| sky130_fd_sc_hd | activation_energy_sign |               29 |              281 | not recorded     |              36 |               7 | 4 of 48         |
| sky130_fd_sc_hd | shift_on_nmos          |               72 |              576 | not recorded     |              75 |              28 | 15 of 47        |
| sky130_fd_sc_hd | shift_sign             |               76 |              566 | not recorded     |              77 |              17 | 3 of 45         |
| sg13g2_stdcell  | activation_energy_sign |               86 |               38 | not recorded     |              73 |               2 | 1 of 53         |
| sg13g2_stdcell  | shift_criterion_loose  |               49 |               56 | not recorded     |              41 |              23 | 40 of 49        |
| sg13g2_stdcell  | shift_on_nmos          |               87 |               59 | not recorded     |              87 |               9 | 21 of 53        |
| sg13g2_stdcell  | shift_sign             |               85 |               61 | not recorded     |              85 |               7 | 8 of 53         |

Signoff's reports give the planted faults of the timed run 162 s on sky130_fd_sc_hd and 190 s on sg13g2_stdcell.

## 5 Scratch build

The scratch build, a scratch tree at 6a3d7df with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells and their own step sweep, built on 4 workers while other runs used the other cores, the aging-shift check of 2b5c934 run on its build, and its signoff after main was merged into it at ac89124 (reference deck 1.455 s), holds the cells below. Their CPU is read from its run records.

| kit             | cell                      | side-state arcs | characterisation CPU (s) | stress CPU (s) |
|-----------------|---------------------------|-----------------|--------------------------|----------------|
| sg13g2_stdcell  | sg13g2_inv_8              |               1 |                     91.6 |            0.1 |
| sg13g2_stdcell  | sg13g2_a21oi_1            |               5 |                    876.8 |            0.2 |
| sg13g2_stdcell  | sg13g2_mux2_1             |               6 |                   1500.3 |            0.2 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 |               1 |                    118.0 |            0.5 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__a2bb2o_1 |              12 |                   1118.3 |            0.5 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__mux2i_2  |               6 |                    590.0 |            0.6 |

Its grids after refinement are listed below, one a pin and output edge of a cell at a corner group.

| cell                      | corner                 | pin  | edge | slews x loads | kept points |
|---------------------------|------------------------|------|------|---------------|-------------|
| sg13g2_inv_8              | typ_1p20V_25C          | A    | rise | 9 x 11        |          99 |
| sg13g2_inv_8              | typ_1p20V_25C          | A    | fall | 8 x 10        |          80 |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A    | rise | 37 x 34       |        1258 |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A    | fall | 10 x 11       |         110 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A1   | rise | 7 x 9         |          63 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A1   | fall | 9 x 9         |          81 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A2   | rise | 7 x 9         |          63 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A2   | fall | 7 x 9         |          63 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   | rise | 8 x 9         |          72 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   | fall | 8 x 9         |          72 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   | rise | 13 x 12       |         156 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   | fall | 9 x 9         |          81 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   | rise | 13 x 13       |         169 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   | fall | 9 x 9         |          81 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   | rise | 40 x 40       |        1600 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   | fall | 10 x 9        |          90 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   | rise | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   | rise | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    | rise | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   | rise | 11 x 12       |         132 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   | fall | 10 x 11       |         110 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   | rise | 10 x 12       |         120 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   | fall | 10 x 12       |         120 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    | rise | 10 x 9        |          90 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    | fall | 10 x 8        |          80 |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    | rise | 8 x 9         |          72 |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    | fall | 10 x 9        |          90 |
| sky130_fd_sc_hd__clkinv_8 | tt_100C_1v80_eol10y    | A    | rise | 11 x 14       |         154 |
| sky130_fd_sc_hd__clkinv_8 | tt_100C_1v80_eol10y    | A    | fall | 10 x 9        |          90 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A1_N | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A1_N | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A2_N | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A2_N | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B1   | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B1   | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B2   | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B2   | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   | fall | 8 x 7         |          56 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   | fall | 8 x 7         |          56 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A0   | rise | 13 x 11       |         143 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A0   | fall | 8 x 7         |          56 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A1   | rise | 12 x 9        |         108 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A1   | fall | 8 x 7         |          56 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | S    | rise | 9 x 8         |          72 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | S    | fall | 7 x 7         |          49 |

## 6 Estimate for all nine cells

The estimate is given on 2 cores of the machine of the timed CI run, a clean clone of 6a78c0e with an empty HOME, taskset on two cores and JIAGE_JOBS=2 (reference deck 1.295 s), and on a machine 1.71 times slower. Each cell that the scratch build holds counts at its own measured CPU, and each other cell at the CPU per side-state arc of the kit's built multi-input cells times its own arcs. The sum is divided by 2 cores. Stress decks and the aging-shift check are estimated the same way, and the rest of `make check` is its time in the CI log less the check's own. Signoff's checks other than the planted faults are scaled from the scratch build by side-state arcs, and the faults, which rebuild one cell each, are taken as measured in the timed CI. The runs are combined as measured, so they must come from one machine (section 1).

Each row of architecture.md section 13.3 is listed below with its target.

| step                                                                                  | target (min) | estimate (min) | 1.71 times slower (min) | from                                                                       |
|---------------------------------------------------------------------------------------|--------------|----------------|-------------------------|----------------------------------------------------------------------------|
| install (apt and pip)                                                                 |            3 | 0.3            | 0.5                     | `apt-get install` and `make install` in the CI log                         |
| Magic RC extraction, 5 sky130 cells                                                   |            1 | not timed      | not timed               | not timed apart from `make library` by any input                           |
| delay, slew, capacitance, leakage and energy, 9 cells, 6 corners                      |           25 | 55.2           | 94.4                    | scratch build's cells as measured, the rest scaled by arcs                 |
| stress operating points and own checks                                                |            3 | 24.3           | 41.6                    | stress and check scaled by arcs, `make check` in the CI log less its check |
| signoff run, both kits, with single-cell fault builds                                 |           15 | 7.9            | 13.5                    | scratch build's checks scaled by arcs, faults as measured in the timed CI  |
| studies in CI (closed forms, current loss, noise margin, Monte Carlo on one inverter) |            6 | not timed      | not timed               | no study runs in `.ci/run`                                                 |
| tests                                                                                 |            2 | 2.0            | 3.4                     | `make test` in the CI log                                                  |
| total                                                                                 |           55 | 89.7           | 153.4                   |                                                                            |

The nine cells would take about 89.7 minutes on 2 cores, over the 55 planned, and 153.4 on the slower machine, over the 120 past which nothing lands. The total leaves out the 2 rows marked not timed.
