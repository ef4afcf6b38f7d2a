# CPU budget

CI must end within 60 minutes on a machine that may have only 2 cores. A build costs the model load of every deck, the CPU of every simulated point, which the step limit sets, and the number of points, which refinement sets. Each ngspice run is one thread, and its CPU time is read from the operating system for the child process. A deck found in the cache counts at the CPU of the run that filled it.

The figures were read from the files below, except the model loads of section 1.1, which were measured while this report was generated.

| input         | file                         | run                                                                                                                                                                                                                                                                                                                                                                                                                     |
|---------------|------------------------------|-------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| build after   | `run.json`                   | the make library step of the timed CI run at 447fe7b, on 2 workers                                                                                                                                                                                                                                                                                                                                                      |
| build before  | `run.json`                   | the inverter build at commit de039b7                                                                                                                                                                                                                                                                                                                                                                                    |
| step sweep    | `jiage/parameters/step.toml` | the step study at commit 5bddb07                                                                                                                                                                                                                                                                                                                                                                                        |
| timed CI run  | `ci.log`                     | a clean clone of 447fe7b with an empty HOME, taskset on two cores and JIAGE_JOBS=2                                                                                                                                                                                                                                                                                                                                      |
| scratch build | `main`                       | a scratch tree at af27ca8 with sky130_fd_sc_hd__a2bb2o_1 and sg13g2_a21oi_1 added to the built cells and its own step sweep over them (3200 steps per window on sky130, 400 on IHP), built on 6 workers, signoff on 2, the sky130 signoff run limited to the checks other than faults, and at the aged corners the product's aged netlists of the two new cells, which have no gate tables for the reference writer yet |

## 1 Levers

Each lever is compared over a whole inverter build per kit. The build before is the inverter build at commit de039b7, and the build after is the make library step of the timed CI run at 447fe7b, on 2 workers.

### 1.1 Model load

Each load is the median CPU of 3 ngspice runs, made by this generator at commit 12e63b3, that load the models of the kit's slow corner section and solve one resistor. The full section is the kit's own, and the product lines are those that product decks load. The load CPU is the load times the delay decks (probes and rounds) of the build after.

| kit             | section | full load (s) | product load (s) | delay decks | load CPU, full (s) | load CPU, product (s) |
|-----------------|---------|---------------|------------------|-------------|--------------------|-----------------------|
| sg13g2_stdcell  | mos_ss  |          0.13 |             0.13 |         116 |               15.2 |                  15.5 |
| sky130_fd_sc_hd | ss      |          8.21 |             0.26 |         102 |              837.4 |                  26.4 |

### 1.2 Step limit

The CPU of an instance point is read from the sweep of section 2 (step study at commit 5bddb07) at a 400th of the window and at the step that the rule picks. The build before stepped at an 800th of a window that held both edges, about the step of a 400th of today's window, which holds one edge. A sweep transient simulates the aged corner and its fresh twin, so its CPU is divided between the two instances.

| kit             | CPU per instance point at 400 steps (s) | chosen steps per window | CPU per instance point at the chosen step (s) |
|-----------------|-----------------------------------------|-------------------------|-----------------------------------------------|
| sg13g2_stdcell  |                                  0.0257 |                     400 |                                        0.0257 |
| sky130_fd_sc_hd |                                  0.2621 |                     300 |                                        0.2038 |

### 1.3 Points

Before, one grid served every pin of a cell at a corner group, so its figures repeat on each pin and edge. Its check points are the delay transients that ran for the pin at that corner, less the kept points. After, each pin has its own grid, one per output edge where an edge is named. A twin group is listed under its aged corner, and its points serve the fresh twin too.

| cell                      | corner                 | pin | edge | kept before | check before | kept after | check after |
|---------------------------|------------------------|-----|------|-------------|--------------|------------|-------------|
| sg13g2_inv_8              | typ_1p20V_25C          | A   | rise |         117 |          160 |         99 |         105 |
| sg13g2_inv_8              | typ_1p20V_25C          | A   | fall |         117 |          160 |         80 |         103 |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A   | rise |         360 |          542 |       1188 |         145 |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A   | fall |         360 |          542 |        110 |         116 |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A   | rise |         143 |          226 |         72 |          44 |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A   | fall |         143 |          226 |         90 |          56 |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A   | rise |         285 |          449 |        952 |         133 |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A   | fall |         285 |          449 |        132 |         131 |

The instance points below are counted over every deck of each build, cached or not. An instance point is one transient of one cell instance, and a twin deck simulates two.

| kit             | instance points before | instance points after |
|-----------------|------------------------|-----------------------|
| sg13g2_stdcell  |                   2087 |                  3517 |
| sky130_fd_sc_hd |                   1843 |                  2970 |

### 1.4 Build

The CPU of each whole build per kit is listed below, over every deck, a deck taken from the cache at the CPU of the run that filled it.

| kit             | decks before | cached before | CPU before (s) | decks after | cached after | CPU after (s) |
|-----------------|--------------|---------------|----------------|-------------|--------------|---------------|
| sg13g2_stdcell  |           77 |             0 |           97.9 |         120 |            0 |         116.7 |
| sky130_fd_sc_hd |           70 |             0 |         1255.2 |         106 |            0 |         561.5 |

The build before took 384 s of wall time on 4 workers, and the build after took 361 s on 2 workers.

## 2 Step sweep

The step limit of the product decks was chosen by the step study at commit 5bddb07. On one twin deck per kit, every step limit below was compared with a fine-step reference. The rule admits a step when the worst single-value error is within 0.25 % and the aged-minus-fresh difference uses no more than a quarter of the aging-shift tolerance, at that step and at every finer one. The largest admitted step is used. The difference usage is given as a share of that quarter, and the CPU per transient is the deck's CPU less one model load, divided by its transients.

### 2.1 sg13g2_stdcell

The sweep ran sg13g2_inv_8 pin A at slow_1p08V_125C and slow_1p08V_125C_eol10y, with a model load of 0.164 s. Its rows are listed below.

| steps per window | single error (%) | where                                                                | difference usage (%) | where                                                                               | CPU per transient (s) |
|------------------|------------------|----------------------------------------------------------------------|----------------------|-------------------------------------------------------------------------------------|-----------------------|
|             3200 |            0.018 | sg13g2_inv_8 member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                   21 | sg13g2_inv_8 member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps |                0.2453 |
|             1600 |            0.034 | sg13g2_inv_8 member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                    5 | sg13g2_inv_8 member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps |                0.1425 |
|              800 |            0.068 | sg13g2_inv_8 member 1 state 0 fall cell at 0.0186 ns, 2.4 pF         |                   13 | sg13g2_inv_8 member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps |                0.0984 |
|              600 |            0.075 | sg13g2_inv_8 member 1 state 0 fall cell at 0.0186 ns, 2.4 pF         |                   31 | sg13g2_inv_8 member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps |                0.0739 |
|              400 |            0.137 | sg13g2_inv_8 member 0 state 0 rise cell at 0.0186 ns, 0.864 pF       |                   76 | sg13g2_inv_8 member 1 state 0 rise transition at 2.507 ns, 0.864 pF, shift 2.068 ps |                0.0514 |
|              300 |            0.180 | sg13g2_inv_8 member 1 state 0 fall cell at 0.0186 ns, 0.864 pF       |                  141 | sg13g2_inv_8 member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps |                0.0398 |
|              250 |            0.219 | sg13g2_inv_8 member 1 state 0 fall transition at 2.507 ns, 0.001 pF  |                   80 | sg13g2_inv_8 member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps |                0.0321 |
|              200 |            0.382 | sg13g2_inv_8 member 1 state 0 rise transition at 2.507 ns, 0.001 pF  |                  298 | sg13g2_inv_8 member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps |                0.0274 |
|              150 |            0.624 | sg13g2_inv_8 member 1 state 0 rise transition at 2.507 ns, 0.001 pF  |                  182 | sg13g2_inv_8 member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps |                0.0244 |
|              100 |            1.737 | sg13g2_inv_8 member 0 state 0 fall transition at 2.507 ns, 0.001 pF  |                  980 | sg13g2_inv_8 member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps |                0.0175 |

The rule picks 400 steps per window for sg13g2_stdcell.

### 2.2 sky130_fd_sc_hd

The sweep ran sky130_fd_sc_hd__clkinv_8 pin A at ss_100C_1v60 and ss_100C_1v60_eol10y, with a model load of 0.257 s. Its rows are listed below.

| steps per window | single error (%) | where                                                                               | difference usage (%) | where                                                                                            | CPU per transient (s) |
|------------------|------------------|-------------------------------------------------------------------------------------|----------------------|--------------------------------------------------------------------------------------------------|-----------------------|
|             3200 |            0.027 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 rise cell at 0.01 ns, 0.0005 pF          |                    8 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps |                2.3008 |
|             1600 |            0.055 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 rise transition at 0.07937 ns, 0.0005 pF |                    8 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 5.968 ps    |                1.4235 |
|              800 |            0.075 | sky130_fd_sc_hd__clkinv_8 member 0 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   16 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.8587 |
|              600 |            0.077 | sky130_fd_sc_hd__clkinv_8 member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF |                   22 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.6694 |
|              400 |            0.104 | sky130_fd_sc_hd__clkinv_8 member 0 state 0 rise cell at 0.07937 ns, 2.825 pF        |                   54 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.5242 |
|              300 |            0.174 | sky130_fd_sc_hd__clkinv_8 member 0 state 0 rise cell at 0.01 ns, 0.1586 pF          |                   80 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.4076 |
|              250 |            0.210 | sky130_fd_sc_hd__clkinv_8 member 0 state 0 rise cell at 0.01 ns, 0.1586 pF          |                  118 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 fall transition at 5 ns, 0.008906 pF, shift 5.071 ps  |                0.3627 |
|              200 |            0.301 | sky130_fd_sc_hd__clkinv_8 member 0 state 0 fall cell at 0.01 ns, 0.1586 pF          |                  120 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 fall transition at 5 ns, 0.008906 pF, shift 5.071 ps  |                0.3060 |
|              150 |            0.442 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 rise cell at 0.01 ns, 0.1586 pF          |                  212 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.2206 |
|              100 |            1.022 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 fall transition at 5 ns, 0.0005 pF       |                  454 | sky130_fd_sc_hd__clkinv_8 member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.1791 |

The rule picks 300 steps per window for sky130_fd_sc_hd.

## 3 Grids and check points

The grids of the build after (the make library step of the timed CI run at 447fe7b, on 2 workers) are listed below as refinement left them. A grid serves the tables counted beside it, and a twin group's grid (two members) serves the aged corner and its fresh twin.

| cell                      | corner                 | pin | edge | slews | loads | tables | members | kept points | check points | check per kept | rounds | fixed |
|---------------------------|------------------------|-----|------|-------|-------|--------|---------|-------------|--------------|----------------|--------|-------|
| sg13g2_inv_8              | typ_1p20V_25C          | A   | rise |     9 |    11 |      2 |       1 |          99 |          105 |           1.06 |      4 | no    |
| sg13g2_inv_8              | typ_1p20V_25C          | A   | fall |     8 |    10 |      2 |       1 |          80 |          103 |           1.29 |      4 | no    |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A   | rise |    36 |    33 |      2 |       2 |        1188 |          145 |           0.12 |      6 | no    |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A   | fall |    10 |    11 |      2 |       2 |         110 |          116 |           1.05 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A   | rise |     8 |     9 |      2 |       1 |          72 |           44 |           0.61 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A   | fall |    10 |     9 |      2 |       1 |          90 |           56 |           0.62 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A   | rise |    28 |    34 |      2 |       2 |         952 |          133 |           0.14 |      8 | no    |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A   | fall |    11 |    12 |      2 |       2 |         132 |          131 |           0.99 |      4 | no    |

sg13g2_stdcell kept 1477 points and simulated 469 check points, 0.32 for every kept point.
sky130_fd_sc_hd kept 1246 points and simulated 364 check points, 0.29 for every kept point.

## 4 Timed CI run on 2 cores

`.ci/run` was timed on a clean clone (a clean clone of 447fe7b with an empty HOME, taskset on two cores and JIAGE_JOBS=2). Its steps took the times below.

| step                                     | time (s) | time (min) |
|------------------------------------------|----------|------------|
| `apt-get install`                        |        7 |        0.1 |
| `make install`                           |       15 |        0.2 |
| `make library`                           |      365 |        6.1 |
| `make check`                             |      165 |        2.8 |
| `make test`                              |       30 |        0.5 |
| `signoff run signoff/sky130hd_nbti.toml` |      871 |       14.5 |
| `signoff run signoff/sg13g2_nbti.toml`   |      180 |        3.0 |
| `.ci/run`                                |     1633 |       27.2 |

The whole run took 27.2 minutes, within the limit of 60.

## 5 Scratch build

The scratch build (a scratch tree at af27ca8 with sky130_fd_sc_hd__a2bb2o_1 and sg13g2_a21oi_1 added to the built cells and its own step sweep over them (3200 steps per window on sky130, 400 on IHP), built on 6 workers, signoff on 2, the sky130 signoff run limited to the checks other than faults, and at the aged corners the product's aged netlists of the two new cells, which have no gate tables for the reference writer yet) holds sg13g2_a21oi_1 and sky130_fd_sc_hd__a2bb2o_1 besides the inverters. It was built to measure the cost of multi-input cells and is not committed as a library. Its last build run took 22 s of wall time on 6 workers, and the steps at the end of this section give each run from its log. Its decks took the CPU below, a deck taken from the cache at the CPU of the run that filled it.

| kit             | cells                                                | decks | cached | CPU (s) | of it stress (s) |
|-----------------|------------------------------------------------------|-------|--------|---------|------------------|
| sg13g2_stdcell  | sg13g2_inv_8, sg13g2_a21oi_1                         |   608 |    578 |  1227.0 |              0.4 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__a2bb2o_1 |   361 |    307 |  8326.3 |              1.0 |

Its grids after refinement are listed below.

| cell                      | corner                 | pin  | edge | slews | loads | tables | members | kept points | check points | check per kept | rounds | fixed |
|---------------------------|------------------------|------|------|-------|-------|--------|---------|-------------|--------------|----------------|--------|-------|
| sg13g2_inv_8              | typ_1p20V_25C          | A    | rise |     9 |    11 |      2 |       1 |          99 |          105 |           1.06 |      4 | no    |
| sg13g2_inv_8              | typ_1p20V_25C          | A    | fall |     8 |    10 |      2 |       1 |          80 |          103 |           1.29 |      4 | no    |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A    | rise |    36 |    33 |      2 |       2 |        1188 |          145 |           0.12 |      6 | no    |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A    | fall |    10 |    11 |      2 |       2 |         110 |          116 |           1.05 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A1   | rise |     7 |     9 |      2 |       1 |          63 |           71 |           1.13 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A1   | fall |     9 |     9 |      2 |       1 |          81 |           82 |           1.01 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A2   | rise |     7 |     9 |      2 |       1 |          63 |           69 |           1.10 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A2   | fall |     7 |     9 |      2 |       1 |          63 |           65 |           1.03 |      2 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   | rise |     8 |     9 |      6 |       1 |          72 |           84 |           1.17 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   | fall |     8 |     9 |      6 |       1 |          72 |           88 |           1.22 |      3 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   | rise |    13 |    12 |      2 |       2 |         156 |           76 |           0.49 |      5 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   | fall |     9 |     9 |      2 |       2 |          81 |           77 |           0.95 |      3 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   | rise |    13 |    13 |      2 |       2 |         169 |           75 |           0.44 |      6 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   | fall |    10 |     9 |      2 |       2 |          90 |           71 |           0.79 |      3 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   | rise |    37 |    40 |      6 |       2 |        1480 |          161 |           0.11 |      8 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   | fall |    10 |     9 |      6 |       2 |          90 |           81 |           0.90 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    | rise |     8 |     8 |      2 |       1 |          64 |           43 |           0.67 |      2 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    | fall |     9 |     9 |      2 |       1 |          81 |           54 |           0.67 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A    | rise |    30 |    30 |      2 |       2 |         900 |          126 |           0.14 |      8 | no    |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A    | fall |    11 |    12 |      2 |       2 |         132 |          131 |           0.99 |      4 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N | rise |     7 |     7 |      6 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A1_N | fall |     7 |     7 |      6 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N | rise |     7 |     7 |      6 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | A2_N | fall |     7 |     7 |      6 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   | rise |     7 |     7 |      6 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B1   | fall |     7 |     7 |      6 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   | rise |     7 |     7 |      6 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80           | B2   | fall |     7 |     7 |      6 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | A1_N | rise |     7 |     7 |      6 |       2 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | A1_N | fall |     7 |     7 |      6 |       2 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | A2_N | rise |     7 |     7 |      6 |       2 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | A2_N | fall |     7 |     7 |      6 |       2 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B1   | rise |     8 |     7 |      6 |       2 |          56 |           38 |           0.68 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B1   | fall |     8 |     7 |      6 |       2 |          56 |           38 |           0.68 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B2   | rise |     8 |     7 |      6 |       2 |          56 |           40 |           0.71 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B2   | fall |     8 |     7 |      6 |       2 |          56 |           38 |           0.68 |      2 | no    |

Its steps took the times below, from its log.

| step                                                                                  | time (s) | time (min) |
|---------------------------------------------------------------------------------------|----------|------------|
| `python3 -m jiage.cli run profiles/eol10y.toml on 6 workers, up to its leakage decks` |     1522 |       25.4 |
| `python3 -m jiage.cli run profiles/eol10y.toml on 6 workers, again from the cache`    |       24 |        0.4 |
| `python3 -m jiage.verify.reference --cells sky130_fd_sc_hd__clkinv_8 sg13g2_inv_8`    |        1 |        0.0 |
| `signoff run signoff/sky130hd_nbti.toml`                                              |       22 |        0.4 |
| `signoff run signoff/sg13g2_nbti.toml`                                                |      249 |        4.2 |

Signoff's checks took the times below, from each run's report.json. The checks run side by side and the planted faults after them, so the wall time of each signoff run is read from the log. Each planted fault rebuilds the one cell on which it is shown.

| check                   | sg13g2_nbti (s) | sky130hd_nbti (s) |
|-------------------------|-----------------|-------------------|
| lock                    |             0.0 |               0.0 |
| logic                   |             3.8 |              10.0 |
| liberty                 |             1.5 |               2.2 |
| arcs                    |             9.0 |              19.8 |
| reference               |             3.2 |               7.9 |
| spec                    |             0.0 |                   |
| rebuilt                 |             0.0 |                   |
| goals                   |             0.0 |                   |
| faults                  |           237.8 |                   |
| whole run, from the log |             249 |                22 |

The verdicts were OPEN on sg13g2_nbti and FAIL on sky130hd_nbti. The planted faults were not run on sky130hd_nbti, whose run was limited to the other checks.

## 6 Estimate for all nine cells

The estimate is scaled from the scratch build (a scratch tree at af27ca8 with sky130_fd_sc_hd__a2bb2o_1 and sg13g2_a21oi_1 added to the built cells and its own step sweep over them (3200 steps per window on sky130, 400 on IHP), built on 6 workers, signoff on 2, the sky130 signoff run limited to the checks other than faults, and at the aged corners the product's aged netlists of the two new cells, which have no gate tables for the reference writer yet), not from the inverters. The CPU per side-state arc of each kit is taken from the scratch build's cells and multiplied by the side-state arcs of every cell of the kit, then divided by 2 cores. Stress decks are scaled the same way. Signoff's time other than the planted faults is scaled by arcs too, and the faults are taken as measured, because each fault build rebuilds one cell. Install, own checks and tests are taken from the timed CI run (a clean clone of 447fe7b with an empty HOME, taskset on two cores and JIAGE_JOBS=2).

| kit             | cells | side-state arcs | built in the scratch build                           | their arcs | CPU per arc (s) | characterisation (min) | stress (min) | signoff (min) |
|-----------------|-------|-----------------|------------------------------------------------------|------------|-----------------|------------------------|--------------|---------------|
| sg13g2_stdcell  |     4 |              14 | sg13g2_inv_8, sg13g2_a21oi_1                         |          6 |           204.4 |                   23.9 |          0.0 |           4.4 |
| sky130_fd_sc_hd |     5 |              39 | sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__a2bb2o_1 |         13 |           640.4 |                  208.1 |          0.0 |           1.1 |

Each row of architecture.md section 13.3 is listed below with its target on 2 cores.

| step                                                                                  | target (min) | estimate (min) | from                                                                                                           |
|---------------------------------------------------------------------------------------|--------------|----------------|----------------------------------------------------------------------------------------------------------------|
| install (apt and pip)                                                                 |            3 | 0.4            | `apt-get install` and `make install` in the CI log                                                             |
| Magic RC extraction, 5 sky130 cells                                                   |            1 | not timed      | not timed apart from `make library` by any input                                                               |
| delay, slew, capacitance, leakage and energy, 9 cells, 6 corners                      |           25 | 232.0          | scratch build, scaled by arcs                                                                                  |
| stress operating points and own checks                                                |            3 | 2.8            | stress decks scaled by arcs, and `make check` in the CI log                                                    |
| signoff run, both kits, with single-cell fault builds                                 |           15 | 5.5            | scratch build, scaled by arcs, with the faults as measured, but for sky130_fd_sc_hd, whose faults were not run |
| studies in CI (closed forms, current loss, noise margin, Monte Carlo on one inverter) |            6 | 0.0            | not built in CI                                                                                                |
| tests                                                                                 |            2 | 0.5            | `make test` in the CI log                                                                                      |
| total                                                                                 |           55 | 241.1          |                                                                                                                |

The nine cells would take at least 241.1 minutes of CI on 2 cores against the limit of 60, which is over the 55 minutes planned. The total leaves out Magic RC extraction, which no input times.
