# CPU budget

CI is planned at 55 minutes on 2 cores, and a run past 120 minutes never lands. Machines differ in speed, so every run carries the ngspice CPU of one fixed reference deck (jiage/decks/machine.sp.j2), run three times by `python3 -m jiage.machine` at the start of `make library`. Each figure below names its run and that run's reference deck CPU. A deck found in the cache counts at the CPU of the run that filled it. This report was written by `python3 -m jiage.budget` at commit 6850a2b.

## 1 Machines

Each input run is listed below with the commit, usable cores and date of its machine record and the median CPU of its reference deck.

| input         | run                                                                                                                                                                                                                                                                                                                                                                                                                             | commit  | cores  | date                      | reference deck (s) |
|---------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|---------|--------|---------------------------|--------------------|
| timed CI      | a clean clone of 0a1cb10 with an empty HOME, taskset on cores 4 and 5 and JIAGE_JOBS=2, with the state arcs, sg13g2_mux2_1's joined grids, and sky130_fd_sc_hd__mux2i_2 and sg13g2_mux2_1 in the aged corners, while a scratch run used cores 0 to 3 in its first 6 minutes                                                                                                                                                     | 0a1cb10 | 2 of 8 | 2026-12-21T16:29:39+00:00 |              0.959 |
| CI before     | a clean clone of 3f0b353 in the same way on cores 6 and 7 of the same machine and boot, while scratch builds and a helper's study used other cores                                                                                                                                                                                                                                                                              | 3f0b353 | 2 of 8 | 2026-12-21T15:09:46+00:00 |              1.487 |
| scratch build | the final build of main at 36b20f3 on 4 workers with its make check and both signoff runs, after which sg13g2_a21oi_1's aged row was taken out of signoff/pending and IHP was written again and the aging-shift check run again on cores 0 to 3, so that it holds all four multi-input cells at every corner; its decks count at the CPU of the runs that filled them, most of which ran on a machine loaded 12 to 15 runs deep | 36b20f3 | 8 of 8 | 2026-12-21T15:09:29+00:00 |              1.407 |

## 2 Timed CI run

`.ci/run` was timed in a clean clone of 0a1cb10 with an empty HOME, taskset on cores 4 and 5 and JIAGE_JOBS=2, with the state arcs, sg13g2_mux2_1's joined grids, and sky130_fd_sc_hd__mux2i_2 and sg13g2_mux2_1 in the aged corners, while a scratch run used cores 0 to 3 in its first 6 minutes (reference deck 0.959 s), and before in a clean clone of 3f0b353 in the same way on cores 6 and 7 of the same machine and boot, while scratch builds and a helper's study used other cores (reference deck 1.487 s). Its steps took the times below.

| step                                     | time (s) | time (min) | before (s) | before (min) |
|------------------------------------------|----------|------------|------------|--------------|
| `apt-get install`                        |        3 |        0.1 |          5 |          0.1 |
| `make install`                           |        8 |        0.1 |         15 |          0.2 |
| `make library`                           |     2046 |       34.1 |       1117 |         18.6 |
| `make check`                             |      904 |       15.1 |        646 |         10.8 |
| `make test`                              |      112 |        1.9 |        122 |          2.0 |
| `signoff run signoff/sky130hd_nbti.toml` |      164 |        2.7 |        191 |          3.2 |
| `signoff run signoff/sg13g2_nbti.toml`   |      186 |        3.1 |        169 |          2.8 |
| `.ci/run`                                |     3423 |       57.0 |       2265 |         37.8 |

The timed run took 57.0 minutes, over the 55 planned. No step failed in either run.

## 3 Aging-shift check

The aging-shift check runs in `make check` on every cell written at an aged corner, and again at the end of each planted fault. In a clean clone of 0a1cb10 with an empty HOME, taskset on cores 4 and 5 and JIAGE_JOBS=2, with the state arcs, sg13g2_mux2_1's joined grids, and sky130_fd_sc_hd__mux2i_2 and sg13g2_mux2_1 in the aged corners, while a scratch run used cores 0 to 3 in its first 6 minutes (reference deck 0.959 s) it took 476 s of wall time on 2 workers and 912 s of ngspice CPU in `make check`.

On the scratch build, the final build of main at 36b20f3 on 4 workers with its make check and both signoff runs, after which sg13g2_a21oi_1's aged row was taken out of signoff/pending and IHP was written again and the aging-shift check run again on cores 0 to 3, so that it holds all four multi-input cells at every corner; its decks count at the CPU of the runs that filled them, most of which ran on a machine loaded 12 to 15 runs deep (reference deck 1.407 s), the check ran on every cell that the build holds at the aged corners. Each cell is listed below beside the CPU per side-state arc at commit 9063569 (a multi-input cell at its kit's figure), measured on the developers' machine before the reference deck existed, and a third of that as the target.

| kit             | cell                      | side-state arcs | decks | decks run | CPU (s) | CPU per arc (s) | at 9063569 (s) | target (s) | largest step error (% of bound) |
|-----------------|---------------------------|-----------------|-------|-----------|---------|-----------------|----------------|------------|---------------------------------|
| sg13g2_stdcell  | sg13g2_inv_8              |               1 |    53 |         0 |     8.3 |             8.3 | none           | none       |                             4.5 |
| sg13g2_stdcell  | sg13g2_a21oi_1            |               5 |   321 |         0 |   114.1 |            22.8 | 91.0           | 30.3       |                             5.8 |
| sg13g2_stdcell  | sg13g2_mux2_1             |               6 |   469 |         0 |   484.0 |            80.7 | 91.0           | 30.3       |                             5.3 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 |               1 |    46 |         0 |    57.0 |            57.0 | 233.0          | 77.7       |                             4.6 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__a2bb2o_1 |              12 |   289 |         0 |   305.6 |            25.5 | 111.0          | 37.0       |                             6.5 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__mux2i_2  |               6 |   315 |         0 |   340.5 |            56.8 | 111.0          | 37.0       |                             7.9 |

The largest step error at 9063569 was 26.6 % of the bound, against the check's limit of 10 % of it. On the scratch build it is 7.9 %, on sky130_fd_sc_hd__mux2i_2.

## 4 Planted faults

Each planted fault rebuilds one cell at one aged corner and ends in the aging-shift check. Its build and check times are read from the fault's build.log and command.log, before in a clean clone of 3f0b353 in the same way on cores 6 and 7 of the same machine and boot, while scratch builds and a helper's study used other cores (reference deck 1.487 s) and after in a clean clone of 0a1cb10 with an empty HOME, taskset on cores 4 and 5 and JIAGE_JOBS=2, with the state arcs, sg13g2_mux2_1's joined grids, and sky130_fd_sc_hd__mux2i_2 and sg13g2_mux2_1 in the aged corners, while a scratch run used cores 0 to 3 in its first 6 minutes (reference deck 0.959 s). A check that predates the count of decks run leaves it not recorded.

| kit             | fault                  | build before (s) | check before (s) | decks run before | build after (s) | check after (s) | decks run after |
|-----------------|------------------------|------------------|------------------|------------------|-----------------|-----------------|-----------------|
| sky130_fd_sc_hd | activation_energy_sign |               37 |                7 | 4 of 48          |              29 |               4 | 4 of 48         |
| sky130_fd_sc_hd | shift_on_nmos          |               59 |               23 | 18 of 47         |              53 |              14 | 18 of 47        |
| sky130_fd_sc_hd | shift_sign             |               64 |               11 | 3 of 45          |              50 |               6 | 3 of 45         |
| sg13g2_stdcell  | activation_energy_sign |               58 |                2 | 1 of 53          |              47 |               3 | 1 of 53         |
| sg13g2_stdcell  | shift_criterion_loose  |               35 |                9 | 40 of 49         |              28 |               8 | 40 of 49        |
| sg13g2_stdcell  | shift_on_nmos          |               54 |                5 | 21 of 53         |              59 |               5 | 21 of 53        |
| sg13g2_stdcell  | shift_sign             |               50 |                3 | 8 of 53          |              58 |               4 | 8 of 53         |

Signoff's reports give the planted faults of the timed run 139 s on sky130_fd_sc_hd and 167 s on sg13g2_stdcell.

## 5 Scratch build

The scratch build, the final build of main at 36b20f3 on 4 workers with its make check and both signoff runs, after which sg13g2_a21oi_1's aged row was taken out of signoff/pending and IHP was written again and the aging-shift check run again on cores 0 to 3, so that it holds all four multi-input cells at every corner; its decks count at the CPU of the runs that filled them, most of which ran on a machine loaded 12 to 15 runs deep (reference deck 1.407 s), holds the cells below. Their CPU is read from its run records.

| kit             | cell                      | side-state arcs | characterisation CPU (s) | stress CPU (s) |
|-----------------|---------------------------|-----------------|--------------------------|----------------|
| sg13g2_stdcell  | sg13g2_inv_8              |               1 |                     65.7 |            0.0 |
| sg13g2_stdcell  | sg13g2_a21oi_1            |               5 |                    459.7 |            0.1 |
| sg13g2_stdcell  | sg13g2_mux2_1             |               6 |                   3173.9 |            0.1 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 |               1 |                    113.9 |            0.4 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__a2bb2o_1 |              12 |                   1050.3 |            0.5 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__mux2i_2  |               6 |                    527.5 |            0.5 |

Its grids after refinement are listed below, one a pin, side state and output edge of a cell at a corner group.

| cell                      | corner                 | pin  | state | edge | slews x loads | kept points |
|---------------------------|------------------------|------|-------|------|---------------|-------------|
| sg13g2_inv_8              | typ_1p20V_25C          | A    |     0 | rise | 9 x 11        |          99 |
| sg13g2_inv_8              | typ_1p20V_25C          | A    |     0 | fall | 8 x 10        |          80 |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A    |     0 | rise | 37 x 34       |        1258 |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A    |     0 | fall | 10 x 11       |         110 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A1   |     0 | rise | 7 x 9         |          63 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A1   |     0 | fall | 9 x 9         |          81 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A2   |     0 | rise | 7 x 9         |          63 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A2   |     0 | fall | 7 x 9         |          63 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   |     0 | rise | 8 x 9         |          72 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   |     0 | fall | 8 x 9         |          72 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   |     1 | rise | 8 x 9         |          72 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   |     1 | fall | 8 x 9         |          72 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   |     2 | rise | 9 x 9         |          81 |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   |     2 | fall | 8 x 9         |          72 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   |     0 | rise | 13 x 12       |         156 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   |     0 | fall | 9 x 9         |          81 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   |     0 | rise | 13 x 13       |         169 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   |     0 | fall | 9 x 9         |          81 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   |     0 | rise | 27 x 28       |         756 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   |     0 | fall | 10 x 9        |          90 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   |     1 | rise | 26 x 30       |         780 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   |     1 | fall | 10 x 9        |          90 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   |     2 | rise | 25 x 25       |         625 |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   |     2 | fall | 10 x 9        |          90 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   |     0 | rise | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   |     0 | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   |     1 | rise | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   |     1 | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   |     0 | rise | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   |     0 | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   |     1 | rise | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   |     1 | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    |     0 | rise | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    |     0 | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    |     1 | rise | 7 x 7         |          49 |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    |     1 | fall | 7 x 7         |          49 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   |     0 | rise | 11 x 16       |         176 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   |     0 | fall | 17 x 15       |         255 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   |     1 | rise | 11 x 16       |         176 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   |     1 | fall | 17 x 15       |         255 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   |     0 | rise | 11 x 17       |         187 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   |     0 | fall | 13 x 14       |         182 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   |     1 | rise | 11 x 17       |         187 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   |     1 | fall | 13 x 14       |         182 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    |     0 | rise | 15 x 19       |         285 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    |     0 | fall | 22 x 13       |         286 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    |     1 | rise | 15 x 19       |         285 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    |     1 | fall | 22 x 13       |         286 |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    |     0 | rise | 8 x 9         |          72 |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    |     0 | fall | 10 x 9        |          90 |
| sky130_fd_sc_hd__clkinv_8 | tt_100C_1v80_eol10y    | A    |     0 | rise | 11 x 14       |         154 |
| sky130_fd_sc_hd__clkinv_8 | tt_100C_1v80_eol10y    | A    |     0 | fall | 10 x 9        |          90 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N |     2 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N |     2 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N |     2 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N |     2 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   |     2 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   |     2 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   |     2 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   |     2 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A1_N |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A1_N |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A1_N |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A1_N |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A1_N |     2 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A1_N |     2 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A2_N |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A2_N |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A2_N |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A2_N |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A2_N |     2 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | A2_N |     2 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B1   |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B1   |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B1   |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B1   |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B1   |     2 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B1   |     2 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B2   |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B2   |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B2   |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B2   |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B2   |     2 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_100C_1v80_eol10y    | B2   |     2 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   |     1 | fall | 8 x 7         |          56 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   |     1 | fall | 8 x 7         |          56 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    |     0 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    |     1 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A0   |     0 | rise | 10 x 9        |          90 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A0   |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A0   |     1 | rise | 13 x 10       |         130 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A0   |     1 | fall | 8 x 7         |          56 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A1   |     0 | rise | 11 x 8        |          88 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A1   |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A1   |     1 | rise | 12 x 9        |         108 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | A1   |     1 | fall | 8 x 7         |          56 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | S    |     0 | rise | 9 x 8         |          72 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | S    |     0 | fall | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | S    |     1 | rise | 7 x 7         |          49 |
| sky130_fd_sc_hd__mux2i_2  | tt_100C_1v80_eol10y    | S    |     1 | fall | 7 x 7         |          49 |

## 6 Estimate for all nine cells

The estimate is given on 2 cores of the machine of the timed CI run, a clean clone of 0a1cb10 with an empty HOME, taskset on cores 4 and 5 and JIAGE_JOBS=2, with the state arcs, sg13g2_mux2_1's joined grids, and sky130_fd_sc_hd__mux2i_2 and sg13g2_mux2_1 in the aged corners, while a scratch run used cores 0 to 3 in its first 6 minutes (reference deck 0.959 s), and on a machine 1.71 times slower. Each cell that the scratch build holds counts at its own measured CPU, and each other cell at the CPU per side-state arc of the kit's built multi-input cells times its own arcs. The sum is divided by 2 cores. Stress decks and the aging-shift check are estimated the same way, and the rest of `make check` is its time in the CI log less the check's own. Signoff's checks other than the planted faults are scaled from the scratch build by side-state arcs, and the faults, which rebuild one cell each, are taken as measured in the timed CI. The runs are combined as measured, so they must come from one machine (section 1).

Each row of architecture.md section 13.3 is listed below with its target.

| step                                                                                  | target (min) | estimate (min) | 1.71 times slower (min) | from                                                                       |
|---------------------------------------------------------------------------------------|--------------|----------------|-------------------------|----------------------------------------------------------------------------|
| install (apt and pip)                                                                 |            3 | 0.2            | 0.3                     | `apt-get install` and `make install` in the CI log                         |
| Magic RC extraction, 5 sky130 cells                                                   |            1 | not timed      | not timed               | not timed apart from `make library` by any input                           |
| delay, slew, capacitance, leakage and energy, 9 cells, 6 corners                      |           25 | 65.0           | 111.2                   | scratch build's cells as measured, the rest scaled by arcs                 |
| stress operating points and own checks                                                |            3 | 25.0           | 42.7                    | stress and check scaled by arcs, `make check` in the CI log less its check |
| signoff run, both kits, with single-cell fault builds                                 |           15 | 8.1            | 13.8                    | scratch build's checks scaled by arcs, faults as measured in the timed CI  |
| studies in CI (closed forms, current loss, noise margin, Monte Carlo on one inverter) |            6 | not timed      | not timed               | no study runs in `.ci/run`                                                 |
| tests                                                                                 |            2 | 1.9            | 3.2                     | `make test` in the CI log                                                  |
| total                                                                                 |           55 | 100.1          | 171.2                   |                                                                            |

The nine cells would take about 100.1 minutes on 2 cores, over the 55 planned, and 171.2 on the slower machine, over the 120 past which nothing lands. The total leaves out the 2 rows marked not timed.
