# CPU budget

CI must end within 60 minutes on a machine that may have only 2 cores. A build costs the model load of every deck, the CPU of every simulated point, which the step limit and integration options set, and the number of points, which refinement sets. Each ngspice run is one thread, and its CPU time is read from the operating system for the child process. A deck found in the cache counts at the CPU of the run that filled it.

The figures were read from the files below, except the model loads of section 1.1, which were measured while this report was generated.

| input         | file                         | run                                                                                                                                                                                                                                                                                                                                                                                                                                                                                 |
|---------------|------------------------------|-------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| build after   | `after_25c18d1.json`         | the inverter build at commit 25c18d1 with --cells sky130_fd_sc_hd__clkinv_8 sg13g2_inv_8, so that sky130's slow corners are built too, in a clean clone on 2 workers on two of eight cores while the scratch build's signoff used four others                                                                                                                                                                                                                                       |
| build before  | `run.json`                   | the inverter build at commit de039b7, run again in a worktree on 2 workers on two of eight cores while the scratch build's step sweep and a signoff run used the others                                                                                                                                                                                                                                                                                                             |
| step sweep    | `jiage/parameters/step.toml` | the step study at commit f287c69                                                                                                                                                                                                                                                                                                                                                                                                                                                    |
| timed CI run  | `ci_25c18d1.log`             | a clean clone of 25c18d1 with an empty HOME, taskset on two cores and JIAGE_JOBS=2                                                                                                                                                                                                                                                                                                                                                                                                  |
| scratch build | `scratch19`                  | a scratch tree at 25c18d1 with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells, sky130's slow corners taken off its pending list and added to its signoff configuration, its own step sweep over every pin, built and checked on 6 workers on six cores, signoff on 2 cores a kit, and at the aged corners the product's aged netlists of the four new cells, which have no gate tables for the reference writer yet |

## 1 Levers

Each lever is compared over a whole inverter build per kit. The build before is the inverter build at commit de039b7, run again in a worktree on 2 workers on two of eight cores while the scratch build's step sweep and a signoff run used the others, and the build after is the inverter build at commit 25c18d1 with --cells sky130_fd_sc_hd__clkinv_8 sg13g2_inv_8, so that sky130's slow corners are built too, in a clean clone on 2 workers on two of eight cores while the scratch build's signoff used four others.

### 1.1 Model load

Each load is the median CPU of 3 ngspice runs, made by this generator at commit 9063569, that load the models of the kit's slow corner section and solve one resistor. The full section is the kit's own, and the product lines are those that product decks load. The load CPU is the load times the delay decks (probes and rounds) of the build after.

| kit             | section | full load (s) | product load (s) | delay decks | load CPU, full (s) | load CPU, product (s) |
|-----------------|---------|---------------|------------------|-------------|--------------------|-----------------------|
| sg13g2_stdcell  | mos_ss  |          0.11 |             0.10 |         121 |               13.1 |                  12.6 |
| sky130_fd_sc_hd | ss      |          4.94 |             0.18 |         106 |              524.0 |                  18.7 |

### 1.2 Step limit

The CPU of an instance point is read from the sweeps of section 2 (step study at commit f287c69) at a 400th of the window with ngspice's own tolerances, and at the step and integration options that the rule picks for each cell and input pin. The build before stepped at an 800th of a window that held both edges with ngspice's own tolerances. That is about the step of a 400th of today's window, which holds one edge. A sweep transient simulates the aged corner and its fresh twin, so its CPU is divided between the two instances.

| kit             | cell                      | pin | CPU per instance point at 400 steps (s) | chosen steps per window | chosen options           | CPU per instance point at the chosen setting (s) |
|-----------------|---------------------------|-----|-----------------------------------------|-------------------------|--------------------------|--------------------------------------------------|
| sg13g2_stdcell  | sg13g2_inv_8              | A   |                                  0.0176 |                     200 | ngspice's own tolerances |                                           0.0088 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 | A   |                                  0.1001 |                     250 | ngspice's own tolerances |                                           0.0778 |

### 1.3 Points

Before, one grid served every pin of a cell at a corner group, so its figures repeat on each pin and edge. Its check points are the delay transients that ran for the pin at that corner, less the kept points. After, each pin has its own grid, one per output edge where an edge is named. A twin group is listed under its aged corner, and its points serve the fresh twin too.

| cell                      | corner                 | pin | edge | kept before | check before | kept after | check after |
|---------------------------|------------------------|-----|------|-------------|--------------|------------|-------------|
| sg13g2_inv_8              | typ_1p20V_25C          | A   | rise |         117 |          160 |         99 |         107 |
| sg13g2_inv_8              | typ_1p20V_25C          | A   | fall |         117 |          160 |         80 |         103 |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A   | rise |         360 |          542 |       1258 |         145 |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A   | fall |         360 |          542 |        110 |         116 |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A   | rise |         143 |          226 |         72 |          44 |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A   | fall |         143 |          226 |         90 |          60 |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A   | rise |         285 |          449 |       1056 |         138 |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A   | fall |         285 |          449 |        132 |         131 |

The instance points below are counted over every deck of each build, cached or not. An instance point is one transient of one cell instance, and a twin deck simulates two.

| kit             | instance points before | instance points after |
|-----------------|------------------------|-----------------------|
| sg13g2_stdcell  |                   2087 |                  3659 |
| sky130_fd_sc_hd |                   1843 |                  3192 |

### 1.4 Build

The CPU of each whole build per kit is listed below, over every deck, a deck taken from the cache at the CPU of the run that filled it.

| kit             | decks before | cached before | CPU before (s) | decks after | cached after | CPU after (s) |
|-----------------|--------------|---------------|----------------|-------------|--------------|---------------|
| sg13g2_stdcell  |           77 |             0 |           75.8 |         128 |            0 |          51.5 |
| sky130_fd_sc_hd |           70 |             0 |          855.9 |         113 |            0 |         244.4 |

The build before took 584 s of wall time on 2 workers, and the build after took 165 s on 2 workers.

## 2 Step sweep

The step limit and integration options of the product decks were chosen by the step study at commit f287c69. On a twin deck per input pin of each built cell, every step limit below was run with each set of integration options and compared with a reference at 6400 steps per window with ngspice's own tolerances, whose crossings are ngspice's own linear meas. The product's crossings are taken from the written time points with a cubic at each output crossing. The rule is taken per cell and input pin and per set of integration options. Pins are kept apart because a select pin's path can end in a far shorter output edge than a data pin's. Within a set, a step is admitted when the worst single-value error is within 0.25 % and the aged-minus-fresh difference uses no more than a quarter of the aging-shift tolerance, at that step and at every finer one, and the largest admitted step is kept. A setting whose deck failed is not admitted. Of the settings that the sets keep, those within 25 % of the least CPU per point count as equal, and of these the one with the smallest difference error is used. The difference usage is given as a share of that quarter, and the CPU per transient is the deck's CPU less one model load, divided by its transients.

### 2.1 sg13g2_stdcell sg13g2_inv_8 A

The sweep ran sg13g2_inv_8 pin A at slow_1p08V_125C and slow_1p08V_125C_eol10y, 34 points a setting, with a model load of 0.167 s. Its rows are listed below.

| options                   | steps per window | single error (%) | where                                                   | difference usage (%) | where                                                                   | CPU per transient (s) |
|---------------------------|------------------|------------------|---------------------------------------------------------|----------------------|-------------------------------------------------------------------------|-----------------------|
| ngspice's own tolerances  |             3200 |            0.017 | member 0 state 0 rise transition at 0.6408 ns, 0.001 pF |                   21 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.2297 |
| ngspice's own tolerances  |             1600 |            0.029 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                    5 | member 1 state 0 rise transition at 0.6408 ns, 0.001 pF, shift 1.340 ps |                0.1303 |
| ngspice's own tolerances  |              800 |            0.068 | member 1 state 0 fall cell at 0.0186 ns, 2.4 pF         |                    3 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0695 |
| ngspice's own tolerances  |              600 |            0.076 | member 1 state 0 fall cell at 0.0186 ns, 2.4 pF         |                    3 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0494 |
| ngspice's own tolerances  |              400 |            0.138 | member 0 state 0 rise cell at 0.0186 ns, 0.864 pF       |                    5 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0352 |
| ngspice's own tolerances  |              300 |            0.179 | member 1 state 0 fall cell at 0.0186 ns, 0.864 pF       |                    5 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0285 |
| ngspice's own tolerances  |              250 |            0.205 | member 1 state 0 fall cell at 0.0186 ns, 0.864 pF       |                    3 | member 1 state 0 rise cell at 0.0186 ns, 0.864 pF, shift 23.409 ps      |                0.0258 |
| ngspice's own tolerances  |              200 |            0.205 | member 1 state 0 fall cell at 0.0186 ns, 0.864 pF       |                   10 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0175 |
| ngspice's own tolerances  |              150 |            0.371 | member 0 state 0 rise cell at 0.0186 ns, 0.312 pF       |                   21 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0113 |
| ngspice's own tolerances  |              100 |            0.519 | member 1 state 0 fall cell at 0.0186 ns, 0.312 pF       |                   57 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF, shift 1.554 ps  |                0.0085 |
| ngspice's own tolerances  |               75 |            0.823 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF  |                  336 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0062 |
| ngspice's own tolerances  |               50 |            2.813 | member 1 state 0 fall transition at 2.507 ns, 0.001 pF  |                 1046 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0051 |
| `chgtol=1e-20 trtol=0.03` |             3200 |            0.017 | member 0 state 0 rise transition at 0.6408 ns, 0.001 pF |                   22 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.2688 |
| `chgtol=1e-20 trtol=0.03` |             1600 |            0.028 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                    5 | member 1 state 0 rise transition at 0.6408 ns, 0.001 pF, shift 1.340 ps |                0.1532 |
| `chgtol=1e-20 trtol=0.03` |              800 |            0.034 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                    3 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0999 |
| `chgtol=1e-20 trtol=0.03` |              600 |            0.036 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                    4 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0727 |
| `chgtol=1e-20 trtol=0.03` |              400 |            0.041 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   30 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0424 |
| `chgtol=1e-20 trtol=0.03` |              300 |            0.049 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   25 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0407 |
| `chgtol=1e-20 trtol=0.03` |              250 |            0.059 | member 0 state 0 fall transition at 0.0186 ns, 0.001 pF |                   29 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0421 |
| `chgtol=1e-20 trtol=0.03` |              200 |            0.076 | member 0 state 0 fall transition at 0.0186 ns, 0.001 pF |                   21 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0382 |
| `chgtol=1e-20 trtol=0.03` |              150 |            0.087 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   36 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0418 |
| `chgtol=1e-20 trtol=0.03` |              100 |            0.077 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   29 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0279 |
| `chgtol=1e-20 trtol=0.03` |               75 |            0.080 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                   21 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0363 |
| `chgtol=1e-20 trtol=0.03` |               50 |            0.085 | member 0 state 0 fall transition at 0.0186 ns, 0.001 pF |                   12 | member 1 state 0 rise transition at 2.507 ns, 0.312 pF, shift 5.550 ps  |                0.0335 |
| `chgtol=1e-20 trtol=0.1`  |             3200 |            0.017 | member 0 state 0 rise transition at 0.6408 ns, 0.001 pF |                   22 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.2042 |
| `chgtol=1e-20 trtol=0.1`  |             1600 |            0.028 | member 1 state 0 rise transition at 0.0186 ns, 0.001 pF |                    5 | member 1 state 0 rise transition at 0.6408 ns, 0.001 pF, shift 1.340 ps |                0.0866 |
| `chgtol=1e-20 trtol=0.1`  |              800 |            0.034 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                    3 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0757 |
| `chgtol=1e-20 trtol=0.1`  |              600 |            0.036 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                    3 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0428 |
| `chgtol=1e-20 trtol=0.1`  |              400 |            0.042 | member 0 state 0 rise transition at 0.0186 ns, 0.001 pF |                    8 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0450 |
| `chgtol=1e-20 trtol=0.1`  |              300 |            0.060 | member 0 state 0 rise transition at 2.507 ns, 0.001 pF  |                   32 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0311 |
| `chgtol=1e-20 trtol=0.1`  |              250 |            0.080 | member 0 state 0 rise transition at 2.507 ns, 0.001 pF  |                   46 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0266 |
| `chgtol=1e-20 trtol=0.1`  |              200 |            0.099 | member 0 state 0 rise transition at 2.507 ns, 0.001 pF  |                   61 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0309 |
| `chgtol=1e-20 trtol=0.1`  |              150 |            0.132 | member 1 state 0 fall transition at 0.0186 ns, 0.001 pF |                   37 | member 1 state 0 rise transition at 2.507 ns, 0.001 pF, shift 2.066 ps  |                0.0272 |
| `chgtol=1e-20 trtol=0.1`  |              100 |            0.165 | member 1 state 0 fall transition at 0.6408 ns, 0.001 pF |                   34 | member 1 state 0 rise transition at 0.6408 ns, 0.001 pF, shift 1.340 ps |                0.0322 |
| `chgtol=1e-20 trtol=0.1`  |               75 |            0.170 | member 0 state 0 fall transition at 0.0186 ns, 0.001 pF |                   67 | member 1 state 0 rise transition at 2.507 ns, 0.864 pF, shift 2.068 ps  |                0.0283 |
| `chgtol=1e-20 trtol=0.1`  |               50 |            0.169 | member 0 state 0 rise transition at 2.507 ns, 0.864 pF  |                  146 | member 1 state 0 rise transition at 2.507 ns, 0.864 pF, shift 2.068 ps  |                0.0259 |

The rule picks 200 steps per window with ngspice's own tolerances for sg13g2_inv_8 pin A.

### 2.2 sky130_fd_sc_hd sky130_fd_sc_hd__clkinv_8 A

The sweep ran sky130_fd_sc_hd__clkinv_8 pin A at ss_100C_1v60 and ss_100C_1v60_eol10y, 34 points a setting, with a model load of 0.205 s. Its rows are listed below.

| options                   | steps per window | single error (%) | where                                                                                                                            | difference usage (%) | where                                                                  | CPU per transient (s) |
|---------------------------|------------------|------------------|----------------------------------------------------------------------------------------------------------------------------------|----------------------|------------------------------------------------------------------------|-----------------------|
| ngspice's own tolerances  |             3200 | 0.025            | member 1 state 0 rise cell at 0.01 ns, 0.0005 pF                                                                                 | 7                    | member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.312 ps |                1.3699 |
| ngspice's own tolerances  |             1600 | 0.049            | member 1 state 0 fall cell at 0.01 ns, 0.008906 pF                                                                               | 7                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.7903 |
| ngspice's own tolerances  |              800 | 0.072            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 5                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.4044 |
| ngspice's own tolerances  |              600 | 0.074            | member 1 state 0 fall cell at 0.07937 ns, 2.825 pF                                                                               | 5                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.3155 |
| ngspice's own tolerances  |              400 | 0.112            | member 0 state 0 rise cell at 0.07937 ns, 2.825 pF                                                                               | 5                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.2001 |
| ngspice's own tolerances  |              300 | 0.166            | member 0 state 0 rise cell at 0.01 ns, 0.1586 pF                                                                                 | 11                   | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.1571 |
| ngspice's own tolerances  |              250 | 0.213            | member 0 state 0 rise cell at 0.01 ns, 0.1586 pF                                                                                 | 10                   | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.466 ps    |                0.1556 |
| ngspice's own tolerances  |              200 | 0.329            | member 1 state 0 rise cell at 0.01 ns, 0.1586 pF                                                                                 | 22                   | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.466 ps    |                0.1363 |
| ngspice's own tolerances  |              150 | 0.417            | member 1 state 0 rise cell at 0.01 ns, 0.1586 pF                                                                                 | 62                   | member 1 state 0 fall transition at 5 ns, 0.0005 pF, shift 4.466 ps    |                0.1236 |
| ngspice's own tolerances  |              100 | 0.370            | member 1 state 0 rise cell at 0.01 ns, 0.1586 pF                                                                                 | 335                  | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.0739 |
| ngspice's own tolerances  |               75 | 0.567            | member 0 state 0 fall cell at 0.63 ns, 2.825 pF                                                                                  | 579                  | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.0792 |
| ngspice's own tolerances  |               50 | 0.924            | member 0 state 0 fall cell at 0.63 ns, 2.825 pF                                                                                  | 1089                 | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.0669 |
| `chgtol=1e-20 trtol=0.03` |             3200 | 0.025            | member 1 state 0 rise cell at 0.01 ns, 0.0005 pF                                                                                 | 6                    | member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.312 ps |                1.9106 |
| `chgtol=1e-20 trtol=0.03` |             1600 | 0.047            | member 1 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 7                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                1.1231 |
| `chgtol=1e-20 trtol=0.03` |              800 | failed           | deck sky130_fd_sc_hd__clkinv_8 A ss_100C_1v60+ss_100C_1v60_eol10y step sweep 800 chgtol=1e-20 trtol=0.03 failed with exit code 1 | failed               |                                                                        |                0.7726 |
| `chgtol=1e-20 trtol=0.03` |              600 | 0.073            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 6                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.7533 |
| `chgtol=1e-20 trtol=0.03` |              400 | 0.072            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 7                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.6624 |
| `chgtol=1e-20 trtol=0.03` |              300 | 0.068            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 10                   | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.6502 |
| `chgtol=1e-20 trtol=0.03` |              250 | 0.072            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 12                   | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.6900 |
| `chgtol=1e-20 trtol=0.03` |              200 | 0.072            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 13                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.6630 |
| `chgtol=1e-20 trtol=0.03` |              150 | 0.072            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 18                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.6141 |
| `chgtol=1e-20 trtol=0.03` |              100 | 0.077            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 25                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.6071 |
| `chgtol=1e-20 trtol=0.03` |               75 | 0.079            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 28                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.5781 |
| `chgtol=1e-20 trtol=0.03` |               50 | 0.081            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 22                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.5337 |
| `chgtol=1e-20 trtol=0.1`  |             3200 | 0.025            | member 1 state 0 rise cell at 0.01 ns, 0.0005 pF                                                                                 | 7                    | member 1 state 0 rise transition at 0.63 ns, 0.0005 pF, shift 0.312 ps |                1.6431 |
| `chgtol=1e-20 trtol=0.1`  |             1600 | 0.048            | member 1 state 0 fall cell at 0.01 ns, 0.008906 pF                                                                               | 7                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.9553 |
| `chgtol=1e-20 trtol=0.1`  |              800 | 0.072            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 5                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.6334 |
| `chgtol=1e-20 trtol=0.1`  |              600 | 0.073            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 5                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.4901 |
| `chgtol=1e-20 trtol=0.1`  |              400 | 0.072            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 4                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.4661 |
| `chgtol=1e-20 trtol=0.1`  |              300 | 0.072            | member 0 state 0 rise transition at 0.01 ns, 0.0005 pF                                                                           | 5                    | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.4005 |
| `chgtol=1e-20 trtol=0.1`  |              250 | 0.074            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 4                    | member 1 state 0 rise transition at 5 ns, 0.008906 pF, shift 6.987 ps  |                0.3887 |
| `chgtol=1e-20 trtol=0.1`  |              200 | 0.085            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 21                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.3745 |
| `chgtol=1e-20 trtol=0.1`  |              150 | 0.097            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 24                   | member 1 state 0 rise transition at 5 ns, 0.0005 pF, shift 6.137 ps    |                0.3436 |
| `chgtol=1e-20 trtol=0.1`  |              100 | 0.113            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 43                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.3200 |
| `chgtol=1e-20 trtol=0.1`  |               75 | 0.123            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 46                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.2754 |
| `chgtol=1e-20 trtol=0.1`  |               50 | 0.123            | member 0 state 0 rise transition at 0.07937 ns, 0.0005 pF                                                                        | 61                   | member 1 state 0 rise transition at 5 ns, 0.1586 pF, shift 3.155 ps    |                0.2868 |

The rule picks 250 steps per window with ngspice's own tolerances for sky130_fd_sc_hd__clkinv_8 pin A.

## 3 Grids and check points

The grids of the build after (the inverter build at commit 25c18d1 with --cells sky130_fd_sc_hd__clkinv_8 sg13g2_inv_8, so that sky130's slow corners are built too, in a clean clone on 2 workers on two of eight cores while the scratch build's signoff used four others) are listed below as refinement left them. A grid serves the tables counted beside it, and a twin group's grid (two members) serves the aged corner and its fresh twin.

| cell                      | corner                 | pin | edge | slews | loads | tables | members | kept points | check points | check per kept | rounds | fixed |
|---------------------------|------------------------|-----|------|-------|-------|--------|---------|-------------|--------------|----------------|--------|-------|
| sg13g2_inv_8              | typ_1p20V_25C          | A   | rise |     9 |    11 |      2 |       1 |          99 |          107 |           1.08 |      4 | no    |
| sg13g2_inv_8              | typ_1p20V_25C          | A   | fall |     8 |    10 |      2 |       1 |          80 |          103 |           1.29 |      4 | no    |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A   | rise |    37 |    34 |      2 |       2 |        1258 |          145 |           0.12 |      6 | no    |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A   | fall |    10 |    11 |      2 |       2 |         110 |          116 |           1.05 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A   | rise |     8 |     9 |      2 |       1 |          72 |           44 |           0.61 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A   | fall |    10 |     9 |      2 |       1 |          90 |           60 |           0.67 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A   | rise |    32 |    33 |      2 |       2 |        1056 |          138 |           0.13 |      7 | no    |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A   | fall |    11 |    12 |      2 |       2 |         132 |          131 |           0.99 |      4 | no    |

sg13g2_stdcell kept 1547 points and simulated 471 check points, 0.30 for every kept point.
sky130_fd_sc_hd kept 1350 points and simulated 373 check points, 0.28 for every kept point.

## 4 Timed CI run on 2 cores

`.ci/run` was timed on a clean clone (a clean clone of 25c18d1 with an empty HOME, taskset on two cores and JIAGE_JOBS=2). Its steps took the times below.

| step                                     | time (s) | time (min) |
|------------------------------------------|----------|------------|
| `apt-get install`                        |        3 |        0.1 |
| `make install`                           |        8 |        0.1 |
| `make library`                           |       46 |        0.8 |
| `make check`                             |       44 |        0.7 |
| `make test`                              |       53 |        0.9 |
| `signoff run signoff/sky130hd_nbti.toml` |     1066 |       17.8 |
| `signoff run signoff/sg13g2_nbti.toml`   |      169 |        2.8 |
| `.ci/run`                                |     1389 |       23.1 |

The whole run took 23.1 minutes, within the limit of 60.

## 5 Scratch build

The scratch build (a scratch tree at 25c18d1 with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells, sky130's slow corners taken off its pending list and added to its signoff configuration, its own step sweep over every pin, built and checked on 6 workers on six cores, signoff on 2 cores a kit, and at the aged corners the product's aged netlists of the four new cells, which have no gate tables for the reference writer yet) holds sg13g2_a21oi_1 and sg13g2_mux2_1 and sky130_fd_sc_hd__a2bb2o_1 and sky130_fd_sc_hd__mux2i_2 besides the inverters. It was built to measure the cost of multi-input cells and is not committed as a library. Its last build run took 519 s of wall time on 6 workers, and the steps at the end of this section give each run from its log. Its decks took the CPU below, a deck taken from the cache at the CPU of the run that filled it.

| kit             | cells                                                                          | decks | cached | CPU (s) | of it stress (s) |
|-----------------|--------------------------------------------------------------------------------|-------|--------|---------|------------------|
| sg13g2_stdcell  | sg13g2_inv_8, sg13g2_a21oi_1, sg13g2_mux2_1                                    |   874 |    130 |  1392.0 |              0.6 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2 |   787 |    117 |  1857.1 |              1.0 |

Its grids after refinement are listed below.

| cell                      | corner                 | pin  | edge | slews | loads | tables | members | kept points | check points | check per kept | rounds | fixed |
|---------------------------|------------------------|------|------|-------|-------|--------|---------|-------------|--------------|----------------|--------|-------|
| sg13g2_inv_8              | typ_1p20V_25C          | A    | rise |     9 |    11 |      2 |       1 |          99 |          107 |           1.08 |      4 | no    |
| sg13g2_inv_8              | typ_1p20V_25C          | A    | fall |     8 |    10 |      2 |       1 |          80 |          103 |           1.29 |      4 | no    |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A    | rise |    37 |    34 |      2 |       2 |        1258 |          145 |           0.12 |      6 | no    |
| sg13g2_inv_8              | slow_1p08V_125C_eol10y | A    | fall |    10 |    11 |      2 |       2 |         110 |          116 |           1.05 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A1   | rise |     7 |     9 |      2 |       1 |          63 |           71 |           1.13 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A1   | fall |     9 |     9 |      2 |       1 |          81 |           82 |           1.01 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A2   | rise |     7 |     9 |      2 |       1 |          63 |           69 |           1.10 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | A2   | fall |     7 |     9 |      2 |       1 |          63 |           65 |           1.03 |      2 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   | rise |     8 |     9 |      6 |       1 |          72 |           86 |           1.19 |      3 | no    |
| sg13g2_a21oi_1            | typ_1p20V_25C          | B1   | fall |     8 |     9 |      6 |       1 |          72 |           88 |           1.22 |      3 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   | rise |    13 |    12 |      2 |       2 |         156 |           76 |           0.49 |      5 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A1   | fall |     9 |     9 |      2 |       2 |          81 |           77 |           0.95 |      3 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   | rise |    13 |    13 |      2 |       2 |         169 |           75 |           0.44 |      6 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | A2   | fall |     9 |     9 |      2 |       2 |          81 |           69 |           0.85 |      2 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   | rise |    40 |    40 |      6 |       2 |        1600 |          173 |           0.11 |      8 | no    |
| sg13g2_a21oi_1            | slow_1p08V_125C_eol10y | B1   | fall |    10 |     9 |      6 |       2 |          90 |           81 |           0.90 |      3 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   | rise |     8 |     8 |      4 |       1 |          64 |           80 |           1.25 |      2 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | A0   | fall |     8 |     8 |      4 |       1 |          64 |           80 |           1.25 |      2 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   | rise |     8 |     8 |      4 |       1 |          64 |           68 |           1.06 |      2 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | A1   | fall |     8 |     8 |      4 |       1 |          64 |           80 |           1.25 |      2 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    | rise |     8 |     8 |      4 |       1 |          64 |           60 |           0.94 |      3 | no    |
| sg13g2_mux2_1             | typ_1p20V_25C          | S    | fall |     8 |     8 |      4 |       1 |          64 |           60 |           0.94 |      2 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   | rise |    11 |    12 |      4 |       2 |         132 |          110 |           0.83 |      4 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A0   | fall |    10 |    11 |      4 |       2 |         110 |           95 |           0.86 |      3 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   | rise |    10 |    12 |      4 |       2 |         120 |          108 |           0.90 |      4 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | A1   | fall |    10 |    12 |      4 |       2 |         120 |          102 |           0.85 |      4 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    | rise |    10 |     9 |      4 |       2 |          90 |           72 |           0.80 |      4 | no    |
| sg13g2_mux2_1             | slow_1p08V_125C_eol10y | S    | fall |    10 |     8 |      4 |       2 |          80 |           76 |           0.95 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    | rise |     8 |     9 |      2 |       1 |          72 |           44 |           0.61 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80           | A    | fall |    10 |     9 |      2 |       1 |          90 |           60 |           0.67 |      3 | no    |
| sky130_fd_sc_hd__clkinv_8 | ss_100C_1v60_eol10y    | A    | rise |    32 |    33 |      2 |       2 |        1056 |          138 |           0.13 |      7 | no    |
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
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B1   | rise |     8 |     7 |      6 |       2 |          56 |           40 |           0.71 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B1   | fall |     8 |     7 |      6 |       2 |          56 |           40 |           0.71 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B2   | rise |     8 |     7 |      6 |       2 |          56 |           42 |           0.75 |      2 | no    |
| sky130_fd_sc_hd__a2bb2o_1 | ss_100C_1v60_eol10y    | B2   | fall |     8 |     7 |      6 |       2 |          56 |           38 |           0.68 |      2 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   | rise |     7 |     7 |      4 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A0   | fall |     8 |     7 |      4 |       1 |          56 |           42 |           0.75 |      2 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   | rise |     7 |     7 |      4 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | A1   | fall |     8 |     7 |      4 |       1 |          56 |           44 |           0.79 |      2 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    | rise |     7 |     7 |      4 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__mux2i_2  | tt_025C_1v80           | S    | fall |     7 |     7 |      4 |       1 |          49 |           36 |           0.73 |      1 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | A0   | rise |    29 |    26 |      4 |       2 |         754 |           95 |           0.13 |      8 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | A0   | fall |    11 |    10 |      4 |       2 |         110 |           59 |           0.54 |      3 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | A1   | rise |    36 |    32 |      4 |       2 |        1152 |          118 |           0.10 |      8 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | A1   | fall |     9 |    10 |      4 |       2 |          90 |           58 |           0.64 |      3 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | S    | rise |    12 |     9 |      4 |       2 |         108 |           61 |           0.56 |      3 | no    |
| sky130_fd_sc_hd__mux2i_2  | ss_100C_1v60_eol10y    | S    | fall |     9 |     8 |      4 |       2 |          72 |           50 |           0.69 |      3 | no    |

Its steps took the times below, from its log.

| step                                                                                              | time (s) | time (min) |
|---------------------------------------------------------------------------------------------------|----------|------------|
| `taskset -c 2-7 python3 -m jiage.cli run profiles/eol10y.toml`                                    |      521 |        8.7 |
| `taskset -c 2-7 python3 -m jiage.verify.reference --cells sky130_fd_sc_hd__clkinv_8 sg13g2_inv_8` |        1 |        0.0 |
| `taskset -c 2-7 python3 -m jiage.verify.aging_shift`                                              |      581 |        9.7 |
| `signoff run signoff/sky130hd_nbti.toml`                                                          |     1234 |       20.6 |
| `signoff run signoff/sg13g2_nbti.toml`                                                            |      390 |        6.5 |

The step `taskset -c 2-7 python3 -m jiage.verify.aging_shift` failed on the scratch build's cells, and its time is counted as measured. The aging-shift check failed at 60 of 3434 points, all on the multi-input cells, whose side states are not finished, and on 13 tables of sky130_fd_sc_hd__a2bb2o_1 and sky130_fd_sc_hd__mux2i_2 whose step error passes a tenth of the bound, the worst 26.6 % on a2bb2o_1's rise_transition at 3.39 ns and 0.99 fF, where an output edge of 58 ps follows an input ramp of 5.6 ns and a step of a 4000th of the run is 6.4 ps.

Signoff's checks took the times below, from each run's report.json. The checks run side by side and the planted faults after them, so the wall time of each signoff run is read from the log. Each planted fault rebuilds the one cell on which it is shown.

| check                   | sg13g2_nbti (s) | sky130hd_nbti (s) |
|-------------------------|-----------------|-------------------|
| lock                    |             0.0 |               0.1 |
| logic                   |             7.4 |               9.5 |
| liberty                 |             1.3 |               2.2 |
| arcs                    |            17.5 |              24.8 |
| reference               |             4.2 |               7.4 |
| spec                    |             0.0 |               0.0 |
| rebuilt                 |             0.0 |               0.0 |
| goals                   |             0.0 |               0.0 |
| faults                  |           371.3 |            1207.0 |
| whole run, from the log |             390 |              1234 |

The verdicts were OPEN on sg13g2_nbti and OPEN on sky130hd_nbti. The liberty check is open on both kits because the scratch tree keeps the rows of sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__ebufn_2 and sg13g2_ebufn_2, which it did not build.

## 6 Aging-shift check

The aging-shift check runs in `make check` on every cell that the build writes at an aged corner, and again at the end of each planted fault's command. In the timed CI run (a clean clone of 25c18d1 with an empty HOME, taskset on two cores and JIAGE_JOBS=2) it took 17 s of wall time on 2 workers and 27 s of ngspice CPU in `make check`. The planted faults, each of which rebuilds one cell and ends in the check, took 166 s of the sg13g2_stdcell signoff run and 1064 s of the sky130_fd_sc_hd signoff run.

The scratch build (a scratch tree at 25c18d1 with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells, sky130's slow corners taken off its pending list and added to its signoff configuration, its own step sweep over every pin, built and checked on 6 workers on six cores, signoff on 2 cores a kit, and at the aged corners the product's aged netlists of the four new cells, which have no gate tables for the reference writer yet) ran the check on every cell that it holds at the aged corners. Each cell's decks and CPU are listed below, a deck taken from the cache at the CPU of the run that filled it.

| kit             | cell                      | side-state arcs | CPU (s) | CPU per arc (s) |
|-----------------|---------------------------|-----------------|---------|-----------------|
| sg13g2_stdcell  | sg13g2_inv_8              |               1 |    24.5 |            24.5 |
| sg13g2_stdcell  | sg13g2_a21oi_1            |               5 |   325.8 |            65.2 |
| sg13g2_stdcell  | sg13g2_mux2_1             |               6 |   674.1 |           112.4 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__clkinv_8 |               1 |   233.4 |           233.4 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__a2bb2o_1 |              12 |   881.2 |            73.4 |
| sky130_fd_sc_hd | sky130_fd_sc_hd__mux2i_2  |               6 |  1123.3 |           187.2 |

The nine-cell estimate of the check takes each checked cell at its own CPU and each other cell at the CPU per side-state arc of the kit's checked multi-input cells, and divides the sum by 2 cores. It is listed below per kit.

| kit             | checked cells | multi-input CPU per arc (s) | arcs not checked | nine cells (min) |
|-----------------|---------------|-----------------------------|------------------|------------------|
| sg13g2_stdcell  |             3 |                        90.9 |                2 |             10.1 |
| sky130_fd_sc_hd |             3 |                       111.4 |               20 |             37.2 |

On the scratch build the check's worst point used 5866 % of its bound, and its largest step error was 26.6 % of the bound at 4000 steps a point.

The next lever is the fine runs at 8000 steps a point instead of 16000, in a copy of the scratch build's check. It was run on the scratch build's cells, and the check's nine-cell estimate with it is listed below per kit beside the one without it, scaled in the same way.

| kit             | multi-input CPU per arc (s) | with the lever (s) | nine cells (min) | with the lever (min) |
|-----------------|-----------------------------|--------------------|------------------|----------------------|
| sg13g2_stdcell  |                        90.9 |               77.9 |             10.1 |                  8.6 |
| sky130_fd_sc_hd |                       111.4 |               95.3 |             37.2 |                 31.8 |

With the lever the worst point used 5866 % of its bound and the largest step error was 30.8 % of the bound, against the check's limit of 10 %.

## 7 Estimate for all nine cells

The estimate is scaled from the multi-input cells of the scratch build (a scratch tree at 25c18d1 with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 added to the built cells, sky130's slow corners taken off its pending list and added to its signoff configuration, its own step sweep over every pin, built and checked on 6 workers on six cores, signoff on 2 cores a kit, and at the aged corners the product's aged netlists of the four new cells, which have no gate tables for the reference writer yet), not from the inverters. Each cell that the scratch build holds counts at its own measured CPU. Each other cell of the kit is taken at the CPU per side-state arc of the kit's multi-input cells in the scratch build, the cells with more than one input, times its own side-state arcs. The sum is divided by 2 cores. Stress decks are estimated the same way. Signoff's time other than the planted faults is scaled by the side-state arcs of every cell against those of the built cells, and the faults are taken as measured, because each fault build rebuilds one cell. Install, own checks and tests are taken from the timed CI run (a clean clone of 25c18d1 with an empty HOME, taskset on two cores and JIAGE_JOBS=2).

The figures of each kit are listed below, with the characterisation CPU of each built cell.

| kit             | cells | side-state arcs | built in the scratch build                                                     | their CPU (s)       | multi-input CPU per arc (s) | arcs not built | characterisation (min) | stress (min) | signoff (min) |
|-----------------|-------|-----------------|--------------------------------------------------------------------------------|---------------------|-----------------------------|----------------|------------------------|--------------|---------------|
| sg13g2_stdcell  |     4 |              14 | sg13g2_inv_8, sg13g2_a21oi_1, sg13g2_mux2_1                                    | 66.8, 493.6, 831.0  |                       120.4 |              2 |                   13.6 |          0.0 |           6.6 |
| sky130_fd_sc_hd |     5 |              39 | sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2 | 316.2, 636.8, 903.0 |                        85.5 |             20 |                   29.7 |          0.0 |          21.0 |

Each row of architecture.md section 13.3 is listed below with its target on 2 cores.

| step                                                                                  | target (min) | estimate (min) | from                                                                                                                                                   |
|---------------------------------------------------------------------------------------|--------------|----------------|--------------------------------------------------------------------------------------------------------------------------------------------------------|
| install (apt and pip)                                                                 |            3 | 0.2            | `apt-get install` and `make install` in the CI log                                                                                                     |
| Magic RC extraction, 5 sky130 cells                                                   |            1 | not timed      | not timed apart from `make library` by any input                                                                                                       |
| delay, slew, capacitance, leakage and energy, 9 cells, 6 corners                      |           25 | 43.3           | scratch build's cells as measured, the rest scaled by arcs from its multi-input cells                                                                  |
| stress operating points and own checks                                                |            3 | 47.7           | stress decks estimated the same way, `make check` in the CI log less the aging-shift check's own time, and the check's nine-cell estimate of section 6 |
| signoff run, both kits, with single-cell fault builds                                 |           15 | 27.6           | scratch build, scaled by arcs, with the faults as measured                                                                                             |
| studies in CI (closed forms, current loss, noise margin, Monte Carlo on one inverter) |            6 | 0.0            | not built in CI                                                                                                                                        |
| tests                                                                                 |            2 | 0.9            | `make test` in the CI log                                                                                                                              |
| total                                                                                 |           55 | 119.7          |                                                                                                                                                        |

The nine cells would take about 119.7 minutes of CI on 2 cores against the limit of 60, which is over the 55 minutes planned. The total leaves out Magic RC extraction, which no input times. With the lever of section 6 it would take 112.9 minutes.

## 8 Sky130 signoff at the hot typical base

Sky130's signoff run was timed on the same machine in two timed CI runs, one before sky130 gained tt_100C_1v80 as its first aging base and one after. Before, each planted fault built sky130_fd_sc_hd__clkinv_8 at ss_100C_1v60 and its aged corner with --cells, refining the pair from no grid because the list leaves the cell out of that pair, and wrote its reference aged netlist before the check. After, each rebuilds tt_100C_1v80_eol10y alone on the grids that the main build wrote for its twin, as IHP's faults do, while signoff also judges the hot typical pair. A step that failed is named in the last column.

The times are listed below.

| run                                                                                                                        | sky130 signoff (s) | of which planted faults (s) | sg13g2 signoff (s) | whole CI run (s) | failed steps                                                                     |
|----------------------------------------------------------------------------------------------------------------------------|--------------------|-----------------------------|--------------------|------------------|----------------------------------------------------------------------------------|
| a clean clone of 3ea3a5a with an empty HOME, taskset on two cores and JIAGE_JOBS=2, while a study ran on three other cores |               2357 |                        2351 |                320 |             2994 | `signoff run signoff/sky130hd_nbti.toml`, `signoff run signoff/sg13g2_nbti.toml` |
| a clean clone of d91b60f in the same way, on the same machine                                                              |               1222 |                        1211 |                323 |             2247 | none                                                                             |

The sky130 signoff run after takes 0.52 times its time before. Both signoff runs before failed on signoff's lock check alone, because the locked sky130 limits already held the hot typical corners that 3ea3a5a's copy lacked; every other check ran, and its planted faults were caught 3 of 3 on sky130 and 4 of 4 on IHP.
