# CPU budget

CI is planned at 55 minutes on 2 cores, and a run past 120 minutes never lands. Machines differ in speed, so every run carries the ngspice CPU of one fixed reference deck (jiage/decks/machine.sp.j2), run three times by `python3 -m jiage.machine` at the start of `make library`. Each figure below names its run and that run's reference deck CPU. A deck found in the cache counts at the CPU of the run that filled it. This report was written by `python3 -m jiage.budget` at commit d1bb4a3.

## 1 Machines

Each input run is listed below with the commit, usable cores and date of its machine record and the median CPU of its reference deck.

| input         | run                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                          | commit  | cores  | date                      | reference deck (s) |
|---------------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|---------|--------|---------------------------|--------------------|
| timed CI      | a clean clone of aedf31f with an empty HOME, taskset on two cores and JIAGE_JOBS=2, with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 built beside the inverters                                                                                                                                                                                                                                                                                                                                                                                                    | aedf31f | 2 of 8 | 2026-12-21T11:45:07+00:00 |              1.714 |
| CI before     | a clean clone of d91b60f in the same way on the same machine and boot, whose reference deck was run after it, at 06:47 from main at ac89124                                                                                                                                                                                                                                                                                                                                                                                                                                                                  | ac89124 | 2 of 8 | 2026-12-21T06:47:50+00:00 |              1.378 |
| scratch build | a scratch tree of main at 5f1d730 with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells with their step rules from the sweep at 6a3d7df, written at every corner, built on 4 workers on cores 4 to 7 while other runs used other cores (sky130 decks of the kit grids from the deck cache of an earlier scratch build at 0a92c0b, counted at their own CPU), with the product's aged netlists of the four cells copied as their reference netlists because their gate tables were not written yet, its aging-shift check and both signoff runs | 3e79b1f | 4 of 8 | 2026-12-21T10:34:59+00:00 |              1.600 |

## 2 Timed CI run

`.ci/run` was timed in a clean clone of aedf31f with an empty HOME, taskset on two cores and JIAGE_JOBS=2, with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 built beside the inverters (reference deck 1.714 s), and before in a clean clone of d91b60f in the same way on the same machine and boot, whose reference deck was run after it, at 06:47 from main at ac89124 (reference deck 1.378 s). Its steps took the times below.

| step                                     | time (s) | time (min) | before (s) | before (min) |
|------------------------------------------|----------|------------|------------|--------------|
| `apt-get install`                        |        4 |        0.1 |          6 |          0.1 |
| `make install`                           |       13 |        0.2 |         12 |          0.2 |
| `make library`                           |     1197 |       19.9 |        134 |          2.2 |
| `make check`                             |      550 |        9.2 |        422 |          7.0 |
| `make test`                              |      123 |        2.0 |        128 |          2.1 |
| `signoff run signoff/sky130hd_nbti.toml` |      193 |        3.2 |       1222 |         20.4 |
| `signoff run signoff/sg13g2_nbti.toml`   |      195 |        3.2 |        323 |          5.4 |
| `.ci/run`                                |     2275 |       37.9 |       2247 |         37.5 |

The timed run took 37.9 minutes, within the 55 planned. No step failed in either run.

## 3 Aging-shift check

The aging-shift check runs in `make check` on every cell written at an aged corner, and again at the end of each planted fault. In a clean clone of aedf31f with an empty HOME, taskset on two cores and JIAGE_JOBS=2, with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 built beside the inverters (reference deck 1.714 s) it took 176 s of wall time on 2 workers and 327 s of ngspice CPU in `make check`.

On the scratch build, a scratch tree of main at 5f1d730 with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells with their step rules from the sweep at 6a3d7df, written at every corner, built on 4 workers on cores 4 to 7 while other runs used other cores (sky130 decks of the kit grids from the deck cache of an earlier scratch build at 0a92c0b, counted at their own CPU), with the product's aged netlists of the four cells copied as their reference netlists because their gate tables were not written yet, its aging-shift check and both signoff runs (reference deck 1.600 s), the check ran on every cell that the build holds at the aged corners. Each cell is listed below beside the CPU per side-state arc at commit 9063569 (a multi-input cell at its kit's figure), measured on the developers' machine before the reference deck existed, and a third of that as the target.

| kit             | cell                      | side-state arcs | decks | decks run | CPU (s) | CPU per arc (s) | at 9063569 (s) | target (s) | largest step error (% of bound) |
|-----------------|---------------------------|-----------------|-------|-----------|---------|-----------------|----------------|------------|---------------------------------|
| sg13g2_stdcell  | sg13g2_inv_8              |               1 |    53 |         0 |     6.9 |             6.9 | none           | none       |                             4.5 |
| sg13g2_stdcell  | sg13g2_a21oi_1            |               5 |   321 |         0 |   101.6 |            20.3 | 91.0           | 30.3       |                             5.8 |
| sg13g2_stdcell  | sg13g2_mux2_1             |               6 |   551 |        33 |   583.8 |            97.3 | 91.0           | 30.3       |                             8.1 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 |               1 |    46 |        46 |    57.5 |            57.5 | 233.0          | 77.7       |                             4.6 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__a2bb2o_1 |              12 |   291 |       291 |   342.5 |            28.5 | 111.0          | 37.0       |                             6.6 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__mux2i_2  |               6 |   358 |       358 |   379.5 |            63.2 | 111.0          | 37.0       |                             7.9 |

The largest step error at 9063569 was 26.6 % of the bound, against the check's limit of 10 % of it. On the scratch build it is 8.1 %, on sg13g2_mux2_1.

## 4 Planted faults

Each planted fault rebuilds one cell at one aged corner and ends in the aging-shift check. Its build and check times are read from the fault's build.log and command.log, before in a clean clone of d91b60f in the same way on the same machine and boot, whose reference deck was run after it, at 06:47 from main at ac89124 (reference deck 1.378 s) and after in a clean clone of aedf31f with an empty HOME, taskset on two cores and JIAGE_JOBS=2, with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 built beside the inverters (reference deck 1.714 s). A check that predates the count of decks run leaves it not recorded.

| kit             | fault                  | build before (s) | check before (s) | decks run before | build after (s) | check after (s) | decks run after |
|-----------------|------------------------|------------------|------------------|------------------|-----------------|-----------------|-----------------|
| sky130_fd_sc_hd | activation_energy_sign |               29 |              281 | not recorded     |              36 |               6 | 4 of 48         |
| sky130_fd_sc_hd | shift_on_nmos          |               72 |              576 | not recorded     |              67 |              20 | 18 of 47        |
| sky130_fd_sc_hd | shift_sign             |               76 |              566 | not recorded     |              69 |              11 | 3 of 45         |
| sg13g2_stdcell  | activation_energy_sign |               86 |               38 | not recorded     |              60 |               2 | 1 of 53         |
| sg13g2_stdcell  | shift_criterion_loose  |               49 |               56 | not recorded     |              38 |              10 | 40 of 49        |
| sg13g2_stdcell  | shift_on_nmos          |               87 |               59 | not recorded     |              69 |               6 | 21 of 53        |
| sg13g2_stdcell  | shift_sign             |               85 |               61 | not recorded     |              72 |               5 | 8 of 53         |

Signoff's reports give the planted faults of the timed run 158 s on sky130_fd_sc_hd and 175 s on sg13g2_stdcell.

## 5 Scratch build

The scratch build, a scratch tree of main at 5f1d730 with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells with their step rules from the sweep at 6a3d7df, written at every corner, built on 4 workers on cores 4 to 7 while other runs used other cores (sky130 decks of the kit grids from the deck cache of an earlier scratch build at 0a92c0b, counted at their own CPU), with the product's aged netlists of the four cells copied as their reference netlists because their gate tables were not written yet, its aging-shift check and both signoff runs (reference deck 1.600 s), holds the cells below. Their CPU is read from its run records.

| kit             | cell                      | side-state arcs | characterisation CPU (s) | stress CPU (s) |
|-----------------|---------------------------|-----------------|--------------------------|----------------|
| sg13g2_stdcell  | sg13g2_inv_8              |               1 |                     64.3 |            0.0 |
| sg13g2_stdcell  | sg13g2_a21oi_1            |               5 |                    445.0 |            0.1 |
| sg13g2_stdcell  | sg13g2_mux2_1             |               6 |                   1100.2 |            0.2 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 |               1 |                    115.9 |            0.5 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__a2bb2o_1 |              12 |                    949.0 |            0.5 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__mux2i_2  |               6 |                    473.2 |            0.5 |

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
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   |     0 | rise | 9 x 10        |          90 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   |     0 | fall | 10 x 11       |         110 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   |     1 | rise | 11 x 12       |         132 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   |     1 | fall | 9 x 7         |          63 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   |     0 | rise | 9 x 10        |          90 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   |     0 | fall | 10 x 12       |         120 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   |     1 | rise | 10 x 12       |         120 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   |     1 | fall | 7 x 7         |          49 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    |     0 | rise | 10 x 9        |          90 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    |     0 | fall | 8 x 8         |          64 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    |     1 | rise | 7 x 7         |          49 |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    |     1 | fall | 9 x 7         |          63 |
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

The estimate is given on 2 cores of the machine of the timed CI run, a clean clone of aedf31f with an empty HOME, taskset on two cores and JIAGE_JOBS=2, with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 built beside the inverters (reference deck 1.714 s), and on a machine 1.71 times slower. Each cell that the scratch build holds counts at its own measured CPU, and each other cell at the CPU per side-state arc of the kit's built multi-input cells times its own arcs. The sum is divided by 2 cores. Stress decks and the aging-shift check are estimated the same way, and the rest of `make check` is its time in the CI log less the check's own. Signoff's checks other than the planted faults are scaled from the scratch build by side-state arcs, and the faults, which rebuild one cell each, are taken as measured in the timed CI. The runs are combined as measured, so they must come from one machine (section 1).

Each row of architecture.md section 13.3 is listed below with its target.

| step                                                                                  | target (min) | estimate (min) | 1.71 times slower (min) | from                                                                       |
|---------------------------------------------------------------------------------------|--------------|----------------|-------------------------|----------------------------------------------------------------------------|
| install (apt and pip)                                                                 |            3 | 0.3            | 0.5                     | `apt-get install` and `make install` in the CI log                         |
| Magic RC extraction, 5 sky130 cells                                                   |            1 | not timed      | not timed               | not timed apart from `make library` by any input                           |
| delay, slew, capacitance, leakage and energy, 9 cells, 6 corners                      |           25 | 41.7           | 71.4                    | scratch build's cells as measured, the rest scaled by arcs                 |
| stress operating points and own checks                                                |            3 | 26.2           | 44.9                    | stress and check scaled by arcs, `make check` in the CI log less its check |
| signoff run, both kits, with single-cell fault builds                                 |           15 | 7.6            | 13.0                    | scratch build's checks scaled by arcs, faults as measured in the timed CI  |
| studies in CI (closed forms, current loss, noise margin, Monte Carlo on one inverter) |            6 | not timed      | not timed               | no study runs in `.ci/run`                                                 |
| tests                                                                                 |            2 | 2.0            | 3.5                     | `make test` in the CI log                                                  |
| total                                                                                 |           55 | 77.9           | 133.3                   |                                                                            |

The nine cells would take about 77.9 minutes on 2 cores, over the 55 planned, and 133.3 on the slower machine, over the 120 past which nothing lands. The total leaves out the 2 rows marked not timed.
