# CPU budget

CI must end within 60 minutes on a machine that may have only 2 cores. A build costs the model load of every deck, the CPU of every simulated point, which the step limit and integration options set, and the number of points, which refinement sets. Each ngspice run is one thread, and its CPU time is read from the operating system for the child process. A deck found in the cache counts at the CPU of the run that filled it.

The figures were read from the files below, except the model loads of section 1.1, which were measured while this report was generated.

| input         | file                         | run                                                                                                                                                                                                                                                                                                                                                                          |
|---------------|------------------------------|------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| build after   | `ci_run_fd95549.json`        | the make library step of the timed CI run at fd95549, on 2 workers                                                                                                                                                                                                                                                                                                           |
| build before  | `run.json`                   | the inverter build at commit de039b7                                                                                                                                                                                                                                                                                                                                         |
| step sweep    | `jiage/parameters/step.toml` | the step study at commit ac300d3                                                                                                                                                                                                                                                                                                                                             |
| timed CI run  | `ci_fd95549.log`             | a clean clone of fd95549 with an empty HOME, taskset on two cores and JIAGE_JOBS=2, whose product decks are those of 061eb8b                                                                                                                                                                                                                                                 |
| scratch build | `scratch`                    | a scratch tree at 061eb8b with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells and its own step sweep over every pin of them, built on 6 workers, signoff on 2 cores a kit, and at the aged corners the product's aged netlists of the four new cells, which have no gate tables for the reference writer yet |

## 1 Levers

Each lever is compared over a whole inverter build per kit. The build before is the inverter build at commit de039b7, and the build after is the make library step of the timed CI run at fd95549, on 2 workers.

### 1.1 Model load

Each load is the median CPU of 3 ngspice runs, made by this generator at commit a454b1d, that load the models of the kit's slow corner section and solve one resistor. The full section is the kit's own, and the product lines are those that product decks load. The load CPU is the load times the delay decks (probes and rounds) of the build after.

| kit             | section | full load (s) | product load (s) | delay decks | load CPU, full (s) | load CPU, product (s) |
|-----------------|---------|---------------|------------------|-------------|--------------------|-----------------------|
| sg13g2_stdcell  | mos_ss  |          0.17 |             0.18 |         116 |               19.4 |                  20.6 |
| sky130_fd_sc_hd | ss      |          5.21 |             0.15 |         102 |              531.0 |                  14.9 |

### 1.2 Step limit

The CPU of an instance point is read from the sweeps of section 2 (step study at commit ac300d3) at a 400th of the window with ngspice's own tolerances, and at the step and integration options that the rule picks for each cell and input pin. The build before stepped at an 800th of a window that held both edges with ngspice's own tolerances. That is about the step of a 400th of today's window, which holds one edge. A sweep transient simulates the aged corner and its fresh twin, so its CPU is divided between the two instances.

| kit             | cell                      | pin | CPU per instance point at 400 steps (s) | chosen steps per window | chosen options           | CPU per instance point at the chosen setting (s) |
|-----------------|---------------------------|-----|-----------------------------------------|-------------------------|--------------------------|--------------------------------------------------|
| sg13g2_stdcell  | sg13g2_inv_8              | A   |                                  0.0245 |                     400 | ngspice's own tolerances |                                           0.0245 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 | A   |                                  0.0895 |                     300 | ngspice's own tolerances |                                           0.0798 |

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
| sg13g2_stdcell  |           77 |             0 |           86.3 |         123 |            0 |          77.2 |
| sky130_fd_sc_hd |           70 |             0 |          948.8 |         109 |            0 |         265.6 |

The build before took 540 s of wall time on 2 workers, and the build after took 183 s on 2 workers.

## 2 Step sweep

The step limit and integration options of the product decks were chosen by the step study at commit ac300d3. On a twin deck per input pin of each built cell, every step limit below was run with each set of integration options and compared with a reference at 6400 steps per window with ngspice's own tolerances. The rule is taken per cell and input pin and per set of integration options. Pins are kept apart because a select pin's path can end in a far shorter output edge than a data pin's. Within a set, a step is admitted when the worst single-value error is within 0.25 % and the aged-minus-fresh difference uses no more than a quarter of the aging-shift tolerance, at that step and at every finer one, and the largest admitted step is kept. Of the settings that the sets keep, the one with the least CPU per point is used. The difference usage is given as a share of that quarter, and the CPU per transient is the deck's CPU less one model load, divided by its transients.

### 2.1 sg13g2_stdcell sg13g2_inv_8 A

The sweep ran sg13g2_inv_8 pin A at slow_1p08V_125C and slow_1p08V_125C_eol10y, 34 points a setting, with a model load of 0.152 s. Its rows are listed below.

| options                   | steps per window | single error (%) | where                                                   | difference usage (%) | where                                                                   | CPU per transient (s) |
|---------------------------|------------------|------------------|---------------------------------------------------------|----------------------|-------------------------------------------------------------------------|-----------------------|
| ngspice's own tolerances  |             3200 |            0.018 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                   21 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.2218 |
| ngspice's own tolerances  |             1600 |            0.034 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                    5 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.1125 |
| ngspice's own tolerances  |              800 |            0.068 | member 1 state 0 fall cell at 0.0186 ns, 2.4 pF         |                   13 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0473 |
| ngspice's own tolerances  |              600 |            0.075 | member 1 state 0 fall cell at 0.0186 ns, 2.4 pF         |                   31 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0570 |
| ngspice's own tolerances  |              400 |            0.137 | member 0 state 0 rise cell at 0.0186 ns, 0.864 pF       |                   76 | member 1 state 0 rise transition at 2.507 ns, 0.864 pF, shift 2.068 ps  |                0.0491 |
| ngspice's own tolerances  |              300 |            0.180 | member 1 state 0 fall cell at 0.0186 ns, 0.864 pF       |                  141 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0326 |
| ngspice's own tolerances  |              250 |            0.219 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF  |                   80 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0343 |
| ngspice's own tolerances  |              200 |            0.382 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF  |                  298 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0252 |
| ngspice's own tolerances  |              150 |            0.624 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF  |                  182 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0234 |
| ngspice's own tolerances  |              100 |            1.737 | member 0 state 0 fall transition at 2.507 ns, 0.001 pF  |                  980 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0148 |
| `chgtol=1e-20 trtol=0.03` |             3200 |            0.018 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                   20 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.2360 |
| `chgtol=1e-20 trtol=0.03` |             1600 |            0.032 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                    3 | member 1 state 0 rise transition at 0.6408 ns, 0.001 pF, shift 1.340 ps |                0.1084 |
| `chgtol=1e-20 trtol=0.03` |              800 |            0.042 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   12 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0863 |
| `chgtol=1e-20 trtol=0.03` |              600 |            0.049 | member 0 state 0 rise transition at 2.507 ns, 0.001 pF  |                   13 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0799 |
| `chgtol=1e-20 trtol=0.03` |              400 |            0.100 | member 0 state 0 rise transition at 2.507 ns, 0.001 pF  |                   63 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0517 |
| `chgtol=1e-20 trtol=0.03` |              300 |            0.135 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   92 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0507 |
| `chgtol=1e-20 trtol=0.03` |              250 |            0.183 | member 0 state 0 fall transition at 2.507 ns, 0.001 pF  |                  205 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0345 |
| `chgtol=1e-20 trtol=0.03` |              200 |            0.234 | member 1 state 0 fall transition at 0.0186 ns, 0.001 pF |                  106 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0331 |
| `chgtol=1e-20 trtol=0.03` |              150 |            0.280 | member 1 state 0 fall transition at 0.0186 ns, 0.001 pF |                  238 | member 1 state 0 rise transition at 2.507 ns, 0.864 pF, shift 2.068 ps  |                0.0215 |
| `chgtol=1e-20 trtol=0.03` |              100 |            0.265 | member 0 state 0 fall transition at 0.174 ns, 0.001 pF  |                  467 | member 1 state 0 rise transition at 2.507 ns, 0.864 pF, shift 2.068 ps  |                0.0289 |
| `chgtol=1e-20 trtol=0.1`  |             3200 |            0.018 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                   21 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.2364 |
| `chgtol=1e-20 trtol=0.1`  |             1600 |            0.032 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                    5 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.1631 |
| `chgtol=1e-20 trtol=0.1`  |              800 |            0.048 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   16 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0883 |
| `chgtol=1e-20 trtol=0.1`  |              600 |            0.060 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   41 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0556 |
| `chgtol=1e-20 trtol=0.1`  |              400 |            0.112 | member 0 state 0 rise transition at 2.507 ns, 0.001 pF  |                   80 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0524 |
| `chgtol=1e-20 trtol=0.1`  |              300 |            0.191 | member 0 state 0 rise transition at 2.507 ns, 0.001 pF  |                  134 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0319 |
| `chgtol=1e-20 trtol=0.1`  |              250 |            0.233 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF  |                  259 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0386 |
| `chgtol=1e-20 trtol=0.1`  |              200 |            0.306 | member 0 state 0 fall transition at 0.0186 ns, 0.001 pF |                  340 | member 1 state 0 rise transition at 2.507 ns, 0.864 pF, shift 2.068 ps  |                0.0192 |
| `chgtol=1e-20 trtol=0.1`  |              150 |            0.394 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                  265 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0298 |
| `chgtol=1e-20 trtol=0.1`  |              100 |            0.540 | member 0 state 0 fall transition at 0.6408 ns, 0.001 pF |                  950 | member 1 state 0 rise transition at 2.507 ns, 0.864 pF, shift 2.068 ps  |                0.0243 |

The rule picks 400 steps per window with ngspice's own tolerances for sg13g2_inv_8 pin A.

### 2.2 sky130_fd_sc_hd sky130_fd_sc_hd__clkinv_8 A

The sweep ran sky130_fd_sc_hd__clkinv_8 pin A at ss_100C_1v60 and ss_100C_1v60_eol10y, 34 points a setting, with a model load of 0.195 s. Its rows are listed below.

| options                   | steps per window | single error (%) | where                                                     | difference usage (%) | where                                                                  | CPU per transient (s) |
|---------------------------|------------------|------------------|-----------------------------------------------------------|----------------------|------------------------------------------------------------------------|-----------------------|
| ngspice's own tolerances  |             3200 |            0.027 | member 1 state 0 rise cell at 0.01 ns, 0.0005 pF          |                    8 | member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps |                1.4485 |
| ngspice's own tolerances  |             1600 |            0.055 | member 1 state 0 rise transition at 0.07937 ns, 0.0005 pF |                    8 | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 5.968 ps    |                0.6911 |
| ngspice's own tolerances  |              800 |            0.075 | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   16 | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.3632 |
| ngspice's own tolerances  |              600 |            0.077 | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF |                   22 | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.2610 |
| ngspice's own tolerances  |              400 |            0.104 | member 0 state 0 rise cell at 0.07937 ns, 2.825 pF        |                   54 | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.1789 |
| ngspice's own tolerances  |              300 |            0.174 | member 0 state 0 rise cell at 0.01 ns, 0.1586 pF          |                   80 | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.1596 |
| ngspice's own tolerances  |              250 |            0.210 | member 0 state 0 rise cell at 0.01 ns, 0.1586 pF          |                  118 | member 1 state 0 fall transition at 5 ns, 0.008906 pF, shift 5.071 ps  |                0.1139 |
| ngspice's own tolerances  |              200 |            0.301 | member 0 state 0 fall cell at 0.01 ns, 0.1586 pF          |                  120 | member 1 state 0 fall transition at 5 ns, 0.008906 pF, shift 5.071 ps  |                0.1066 |
| ngspice's own tolerances  |              150 |            0.442 | member 1 state 0 rise cell at 0.01 ns, 0.1586 pF          |                  212 | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.0881 |
| ngspice's own tolerances  |              100 |            1.022 | member 1 state 0 fall transition at 5 ns, 0.0005 pF       |                  454 | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.0620 |
| `chgtol=1e-20 trtol=0.03` |             3200 |            0.026 | member 1 state 0 rise cell at 0.01 ns, 0.0005 pF          |                    8 | member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps |                1.9202 |
| `chgtol=1e-20 trtol=0.03` |             1600 |            0.049 | member 1 state 0 rise transition at 0.07937 ns, 0.0005 pF |                    8 | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 5.968 ps    |                1.2173 |
| `chgtol=1e-20 trtol=0.03` |              800 |            0.075 | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   19 | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.8789 |
| `chgtol=1e-20 trtol=0.03` |              600 |            0.075 | member 1 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   23 | member 1 state 0 fall transition at 5 ns, 0.1586 pF, shift 2.801 ps    |                0.7686 |
| `chgtol=1e-20 trtol=0.03` |              400 |            0.084 | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   35 | member 1 state 0 fall transition at 5 ns, 0.008906 pF, shift 5.071 ps  |                0.6781 |
| `chgtol=1e-20 trtol=0.03` |              300 |            0.096 | member 0 state 0 rise transition at 5 ns, 0.0005 pF       |                   68 | member 1 state 0 fall transition at 5 ns, 0.008906 pF, shift 5.071 ps  |                0.5633 |
| `chgtol=1e-20 trtol=0.03` |              250 |            0.101 | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   78 | member 1 state 0 rise transition at 5 ns, 0.008906 pF, shift 6.854 ps  |                0.5541 |
| `chgtol=1e-20 trtol=0.03` |              200 |            0.100 | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF |                   75 | member 1 state 0 fall transition at 5 ns, 0.1586 pF, shift 2.801 ps    |                0.5579 |
| `chgtol=1e-20 trtol=0.03` |              150 |            0.143 | member 1 state 0 rise transition at 0.07937 ns, 0.0005 pF |                  136 | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.5695 |
| `chgtol=1e-20 trtol=0.03` |              100 |            0.140 | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF |                  123 | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.4547 |
| `chgtol=1e-20 trtol=0.1`  |             3200 |            0.027 | member 1 state 0 rise cell at 0.01 ns, 0.0005 pF          |                    8 | member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.324 ps |                1.1787 |
| `chgtol=1e-20 trtol=0.1`  |             1600 |            0.053 | member 1 state 0 rise transition at 0.07937 ns, 0.0005 pF |                    9 | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 5.968 ps    |                0.7284 |
| `chgtol=1e-20 trtol=0.1`  |              800 |            0.073 | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   15 | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.4118 |
| `chgtol=1e-20 trtol=0.1`  |              600 |            0.076 | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   28 | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 5.968 ps    |                0.3698 |
| `chgtol=1e-20 trtol=0.1`  |              400 |            0.082 | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF    |                   34 | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 5.968 ps    |                0.3026 |
| `chgtol=1e-20 trtol=0.1`  |              300 |            0.110 | member 0 state 0 rise transition at 5 ns, 0.0005 pF       |                  115 | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.2775 |
| `chgtol=1e-20 trtol=0.1`  |              250 |            0.157 | member 0 state 0 rise transition at 5 ns, 0.0005 pF       |                  120 | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.2671 |
| `chgtol=1e-20 trtol=0.1`  |              200 |            0.159 | member 1 state 0 rise transition at 5 ns, 0.0005 pF       |                  126 | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.420 ps    |                0.2614 |
| `chgtol=1e-20 trtol=0.1`  |              150 |            0.190 | member 1 state 0 rise transition at 5 ns, 0.008906 pF     |                  107 | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.2737 |
| `chgtol=1e-20 trtol=0.1`  |              100 |            0.256 | member 1 state 0 rise transition at 0.63 ns, 0.0005 pF    |                  765 | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.247 ps    |                0.2409 |

The rule picks 300 steps per window with ngspice's own tolerances for sky130_fd_sc_hd__clkinv_8 pin A.

## 3 Grids and check points

The grids of the build after (the make library step of the timed CI run at fd95549, on 2 workers) are listed below as refinement left them. A grid serves the tables counted beside it, and a twin group's grid (two members) serves the aged corner and its fresh twin.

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

`.ci/run` was timed on a clean clone (a clean clone of fd95549 with an empty HOME, taskset on two cores and JIAGE_JOBS=2, whose product decks are those of 061eb8b). Its steps took the times below.

| step                                     | time (s) | time (min) |
|------------------------------------------|----------|------------|
| `apt-get install`                        |        4 |        0.1 |
| `make install`                           |        9 |        0.1 |
| `make library`                           |      186 |        3.1 |
| `make check`                             |       72 |        1.2 |
| `make test`                              |       24 |        0.4 |
| `signoff run signoff/sky130hd_nbti.toml` |      471 |        7.8 |
| `signoff run signoff/sg13g2_nbti.toml`   |      122 |        2.0 |
| `.ci/run`                                |      888 |       14.8 |

The whole run took 14.8 minutes, within the limit of 60.

## 5 Scratch build

The scratch build (a scratch tree at 061eb8b with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells and its own step sweep over every pin of them, built on 6 workers, signoff on 2 cores a kit, and at the aged corners the product's aged netlists of the four new cells, which have no gate tables for the reference writer yet) holds sg13g2_a21oi_1 and sg13g2_mux2_1 and sky130_fd_sc_hd__a2bb2o_1 and sky130_fd_sc_hd__mux2i_2 besides the inverters. It was built to measure the cost of multi-input cells and is not committed as a library. Its last build run took 304 s of wall time on 6 workers, and the steps at the end of this section give each run from its log. Its decks took the CPU below, a deck taken from the cache at the CPU of the run that filled it.

| kit             | cells                                                                          | decks | cached | CPU (s) | of it stress (s) |
|-----------------|--------------------------------------------------------------------------------|-------|--------|---------|------------------|
| sg13g2_stdcell  | sg13g2_inv_8, sg13g2_a21oi_1, sg13g2_mux2_1                                    |   844 |    702 |  1654.4 |              0.6 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2 |   717 |    558 |  2501.2 |              0.9 |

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
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   | rise |     8 |     9 |      6 |       1 |          72 |           86 |           1.19 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   | fall |     8 |     9 |      6 |       1 |          72 |           88 |           1.22 |      3 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   | rise |    18 |    15 |      2 |       2 |         270 |           88 |           0.33 |      6 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   | fall |     9 |    10 |      2 |       2 |          90 |           79 |           0.88 |      3 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   | rise |    14 |    15 |      2 |       2 |         210 |           75 |           0.36 |      6 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   | fall |    10 |     9 |      2 |       2 |          90 |           73 |           0.81 |      3 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   | rise |    37 |    37 |      6 |       2 |        1369 |          167 |           0.12 |      8 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   | fall |    10 |     9 |      6 |       2 |          90 |           81 |           0.90 |      3 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   | rise |     8 |     8 |      4 |       1 |          64 |           80 |           1.25 |      2 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   | fall |     8 |     8 |      4 |       1 |          64 |           80 |           1.25 |      2 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   | rise |     8 |     8 |      4 |       1 |          64 |           68 |           1.06 |      2 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   | fall |     8 |     8 |      4 |       1 |          64 |           80 |           1.25 |      2 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    | rise |     8 |     8 |      4 |       1 |          64 |           60 |           0.94 |      3 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    | fall |     8 |     8 |      4 |       1 |          64 |           60 |           0.94 |      2 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   | rise |    11 |    13 |      4 |       2 |         143 |          117 |           0.82 |      5 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   | fall |    10 |    11 |      4 |       2 |         110 |           95 |           0.86 |      3 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   | rise |    11 |    13 |      4 |       2 |         143 |          113 |           0.79 |      5 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   | fall |    10 |    12 |      4 |       2 |         120 |          102 |           0.85 |      4 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    | rise |    10 |     9 |      4 |       2 |          90 |           71 |           0.79 |      4 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    | fall |    10 |     8 |      4 |       2 |          80 |           76 |           0.95 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    | rise |     8 |     9 |      2 |       1 |          72 |           44 |           0.61 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    | fall |    10 |     9 |      2 |       1 |          90 |           56 |           0.62 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A    | rise |    28 |    34 |      2 |       2 |         952 |          133 |           0.14 |      8 | no    |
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
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | A2_N | fall |     7 |     8 |      6 |       2 |          56 |           38 |           0.68 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B1   | rise |     8 |     7 |      6 |       2 |          56 |           38 |           0.68 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B1   | fall |     8 |     7 |      6 |       2 |          56 |           40 |           0.71 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B2   | rise |     8 |     7 |      6 |       2 |          56 |           40 |           0.71 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B2   | fall |     8 |     7 |      6 |       2 |          56 |           40 |           0.71 |      2 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   | rise |     7 |     7 |      4 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   | fall |     8 |     7 |      4 |       1 |          56 |           46 |           0.82 |      2 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   | rise |     7 |     7 |      4 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   | fall |     8 |     7 |      4 |       1 |          56 |           48 |           0.86 |      2 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    | rise |     7 |     7 |      4 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    | fall |     7 |     7 |      4 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | A0   | rise |    26 |    23 |      4 |       2 |         598 |           80 |           0.13 |      8 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | A0   | fall |    10 |    10 |      4 |       2 |         100 |           60 |           0.60 |      3 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | A1   | rise |    28 |    27 |      4 |       2 |         756 |           83 |           0.11 |      8 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | A1   | fall |    10 |    10 |      4 |       2 |         100 |           57 |           0.57 |      3 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | S    | rise |    15 |     9 |      4 |       2 |         135 |           73 |           0.54 |      4 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | S    | fall |     9 |     8 |      4 |       2 |          72 |           50 |           0.69 |      3 | no    |

Its steps took the times below, from its log.

| step                                                                                                    | time (s) | time (min) |
|---------------------------------------------------------------------------------------------------------|----------|------------|
| `python3 -m jiage.cli run profiles/eol10y.toml on 6 workers, its cache filled by runs at earlier rules` |      304 |        5.1 |
| `python3 -m jiage.verify.reference --cells sky130_fd_sc_hd__clkinv_8 sg13g2_inv_8`                      |        1 |        0.0 |
| `signoff run signoff/sky130hd_nbti.toml`                                                                |      490 |        8.2 |
| `signoff run signoff/sg13g2_nbti.toml`                                                                  |      220 |        3.7 |

Signoff's checks took the times below, from each run's report.json. The checks run side by side and the planted faults after them, so the wall time of each signoff run is read from the log. Each planted fault rebuilds the one cell on which it is shown.

| check                   | sg13g2_nbti (s) | sky130hd_nbti (s) |
|-------------------------|-----------------|-------------------|
| lock                    |             0.0 |               1.1 |
| logic                   |             7.8 |              11.8 |
| liberty                 |             1.2 |               2.2 |
| arcs                    |            16.9 |              23.9 |
| reference               |             2.7 |               4.8 |
| spec                    |             0.0 |               0.0 |
| rebuilt                 |             0.0 |               0.0 |
| goals                   |             0.0 |               0.0 |
| faults                  |           202.0 |             464.5 |
| whole run, from the log |             220 |               490 |

The verdicts were FAIL on sg13g2_nbti (failed: liberty) and FAIL on sky130hd_nbti (failed: liberty, reference). The liberty check failed on both kits only because the scratch tree keeps the pending rows of the cells that it built, which signoff asks to remove. The reference check failed at tt_025C_1v80 with a kit median of 13.7 % against 10, sky130_fd_sc_hd__a2bb2o_1 furthest at 14.2 %. The arcs check passed every item on both kits (689 on sky130, 492 on IHP), and the planted faults 3 of 3 on each.

## 6 Estimate for all nine cells

The estimate is scaled from the multi-input cells of the scratch build (a scratch tree at 061eb8b with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells and its own step sweep over every pin of them, built on 6 workers, signoff on 2 cores a kit, and at the aged corners the product's aged netlists of the four new cells, which have no gate tables for the reference writer yet), not from the inverters. Each cell that the scratch build holds counts at its own measured CPU. Each other cell of the kit is taken at the CPU per side-state arc of the kit's multi-input cells in the scratch build, the cells with more than one input, times its own side-state arcs. The sum is divided by 2 cores. Stress decks are estimated the same way. Signoff's time other than the planted faults is scaled by the side-state arcs of every cell against those of the built cells, and the faults are taken as measured, because each fault build rebuilds one cell. Install, own checks and tests are taken from the timed CI run (a clean clone of fd95549 with an empty HOME, taskset on two cores and JIAGE_JOBS=2, whose product decks are those of 061eb8b).

The figures of each kit are listed below, with the characterisation CPU of each built cell.

| kit             | cells | side-state arcs | built in the scratch build                                                     | their CPU (s)         | multi-input CPU per arc (s) | arcs not built | characterisation (min) | stress (min) | signoff (min) |
|-----------------|-------|-----------------|--------------------------------------------------------------------------------|-----------------------|-----------------------------|----------------|------------------------|--------------|---------------|
| sg13g2_stdcell  |     4 |              14 | sg13g2_inv_8, sg13g2_a21oi_1, sg13g2_mux2_1                                    | 84.8, 468.6, 1100.4   |                       142.6 |              2 |                   16.2 |          0.0 |           3.7 |
| sky130_fd_sc_hd |     5 |              39 | sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2 | 286.9, 1143.6, 1069.7 |                       123.0 |             20 |                   41.3 |          0.0 |           8.6 |

Each row of architecture.md section 13.3 is listed below with its target on 2 cores.

| step                                                                                  | target (min) | estimate (min) | from                                                                                  |
|---------------------------------------------------------------------------------------|--------------|----------------|---------------------------------------------------------------------------------------|
| install (apt and pip)                                                                 |            3 | 0.2            | `apt-get install` and `make install` in the CI log                                    |
| Magic RC extraction, 5 sky130 cells                                                   |            1 | not timed      | not timed apart from `make library` by any input                                      |
| delay, slew, capacitance, leakage and energy, 9 cells, 6 corners                      |           25 | 57.5           | scratch build's cells as measured, the rest scaled by arcs from its multi-input cells |
| stress operating points and own checks                                                |            3 | 1.2            | stress decks estimated the same way, and `make check` in the CI log                   |
| signoff run, both kits, with single-cell fault builds                                 |           15 | 12.3           | scratch build, scaled by arcs, with the faults as measured                            |
| studies in CI (closed forms, current loss, noise margin, Monte Carlo on one inverter) |            6 | 0.0            | not built in CI                                                                       |
| tests                                                                                 |            2 | 0.4            | `make test` in the CI log                                                             |
| total                                                                                 |           55 | 71.7           |                                                                                       |

The nine cells would take about 71.7 minutes of CI on 2 cores against the limit of 60, which is over the 55 minutes planned. The total leaves out Magic RC extraction, which no input times.
