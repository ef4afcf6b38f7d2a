# State arcs

A pin with several side states is written as one timing group per state with `when` and `sdf_cond`, the state that is slowest at the most points of its grids first with `default_timing`, and no group without `when` (README section 1, doc/liberty.rst). Before this rule landed, a scratch build of the four multi-input cells with the new arcs was put through both signoff configurations and the aging-shift check. This report gives what those runs said. It was written from the runs' logs and reports, which are not committed.

## 1 Runs

The runs are listed below. All ran on this 8-core machine while other builds and a timed CI used other cores, so their CPU figures are as measured under load.

| run | what it is |
|---|---|
| scratch | a clone of main with the state arcs, whose characterisation, record and Liberty code landed in b7c1778, with no pin under shared_grids and with the rows that left sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 out of their aged corners removed from signoff/pending, built by `jiage run profiles/eol10y.toml` on 6 workers, then `signoff run` on both configurations |
| before | a clone of 3f0b353, the last commit with the arc without `when`, with the same pending list, built from the scratch build's deck cache on 2 workers, then `signoff run --only reference` on both configurations |
| union | sg13g2_mux2_1 built again at slow_1p08V_125C and its aged corner with S, A0 and A1 listed under shared_grids, each pin's states on the union of their refined grids |
| joined | the same, with the union grid refined again on every state's tables and on the largest state's shift (jiage/characterise.py share_grids), the IHP corners written again on 4 workers |
| final | `make library` and `make check` of main at 36b20f3 on 4 workers, after one reviewer's reading of the joined grids (design review J1 to J3): a split cell of a joined grid is checked again, and the largest state's shift is also held with every state's shift halved and doubled |

## 2 Signoff on pins without an arc without when

Signoff's liberty, arcs and reference checks said nothing of a pin that has state groups and no group without `when`. The liberty check failed only on the parts that signoff/pending lists (sky130_fd_sc_hd__fa_1, both ebufn_2 cells and the sky130 slow pair), with no note on a missing arc. The arcs check passed 538 of 538 items on sky130 and 348 of 348 on IHP, and the reference check passed at every fresh corner. The logic check passed 9 of 9 on each kit. The sky130 fault runs of the scratch run were stopped by a process kill in this workspace (exit -15) and say nothing of the arcs; IHP's four faults were caught.

The number of tables that signoff's reference check compares per cell, the entries in them and each cell's median of the absolute relative error over its entries, read from signoff's models/reference.CORNER.csv, are listed below.

| kit | cell | corner | tables before | tables after | entries before | entries after | median before (%) | median after (%) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | clkinv_8 | tt_025C_1v80 | 4 | 4 | 324 | 324 | 4.93 | 4.93 |
| sky130_fd_sc_hd | a2bb2o_1 | tt_025C_1v80 | 64 | 48 | 3136 | 2352 | 5.01 | 5.07 |
| sky130_fd_sc_hd | mux2i_2 | tt_025C_1v80 | 36 | 24 | 1820 | 1204 | 8.78 | 8.94 |
| sky130_fd_sc_hd | clkinv_8 | tt_100C_1v80 | 4 | 4 | 488 | 488 | 5.27 | 5.27 |
| sky130_fd_sc_hd | a2bb2o_1 | tt_100C_1v80 | 64 | 48 | 3136 | 2352 | 4.22 | 4.30 |
| sky130_fd_sc_hd | mux2i_2 | tt_100C_1v80 | 36 | 24 | 2828 | 1690 | 6.87 | 6.61 |
| sg13g2_stdcell | inv_8 | typ_1p20V_25C | 4 | 4 | 358 | 358 | 7.75 | 7.75 |
| sg13g2_stdcell | a21oi_1 | typ_1p20V_25C | 32 | 20 | 2268 | 1422 | 3.82 | 4.05 |
| sg13g2_stdcell | mux2_1 | typ_1p20V_25C | 36 | 24 | 2396 | 1476 | 1.66 | 1.66 |
| sg13g2_stdcell | inv_8 | slow_1p08V_125C | 4 | 4 | 2736 | 2736 | 7.13 | 7.13 |
| sg13g2_stdcell | a21oi_1 | slow_1p08V_125C | 32 | 20 | 9506 | 5836 | 4.39 | 4.61 |
| sg13g2_stdcell | mux2_1 | slow_1p08V_125C | 36 | 24 | 4898 | 2080 | 2.24 | 1.62 |

Each pin with side states lost its four default tables, and signoff's pooled medians moved as below.

| corner | before (%) | after (%) |
|---|---|---|
| tt_025C_1v80 | 5.959 | 5.954 |
| tt_100C_1v80 | 5.258 | 5.153 |
| typ_1p20V_25C | 2.364 | 2.576 |
| slow_1p08V_125C | 4.049 | 4.254 |

## 3 Aging shift

The aging-shift check with the largest-state comparison (README section 1) ran on each build at its aged corner. Its figures are listed below, with the worst use of the bound among the state arcs and among the largest-state comparisons.

| build | corner | cell | points outside | worst state arc | worst largest state | decks | CPU (s) |
|---|---|---|---|---|---|---|---|
| scratch | tt_100C_1v80_eol10y | sky130_fd_sc_hd__clkinv_8 | 0 | 52 % | none | 46 | 57.0 |
| scratch | tt_100C_1v80_eol10y | sky130_fd_sc_hd__a2bb2o_1 | 0 | 20 % | 20 % | 289 | 305.6 |
| scratch | tt_100C_1v80_eol10y | sky130_fd_sc_hd__mux2i_2 | 0 | 63 % | 93 % (A1>Y rise_transition) | 315 | 340.5 |
| scratch | slow_1p08V_125C_eol10y | sg13g2_inv_8 | 0 | 56 % | none | 53 | 8.3 |
| scratch | slow_1p08V_125C_eol10y | sg13g2_a21oi_1 | 2 | 119 % (B1>Y [A1&!A2] rise_transition) | 52 % | 321 | 114.1 |
| scratch | slow_1p08V_125C_eol10y | sg13g2_mux2_1 | 18 | 49 % | 1109 % (S>X cell_rise) | 476 | 655.5 |
| union | slow_1p08V_125C_eol10y | sg13g2_mux2_1 | 3 | 49 % | 207 % (S>X cell_rise) | 375 | 476.3 |
| joined | slow_1p08V_125C_eol10y | sg13g2_mux2_1 | 0 | 50 % | 74 % (S>X cell_rise) | 420 | 477.8 |
| final | slow_1p08V_125C_eol10y | sg13g2_mux2_1 | 0 | 39 % | 46 % (A0>X cell_rise) | 469 | 484.0 |

Every state arc of sg13g2_mux2_1 passed on its own grid, while the largest aged state less the largest fresh state missed on S, A0 and A1, where the slowest state is not the same in the twins and each state's interpolation error falls on another grid. On the union of the states' grids it still missed on S>X by 207 %, at 2.196 ns and 17.8 fF, where the states' interpolation errors differ. Refined again on the largest state's shift, the joined grids stayed small (S rise 12 x 15 and fall 14 x 10, A0 and A1 rise 11 x 16), and every point passed, the worst at 74 % at 1.963 ns and 31.2 fF, which lay in a part of a cell that had passed before it was split and that refinement never read again (design review J1). In the final build every cell of a joined grid passed itself, with the shifts halved and doubled too, and the grids grew to S rise 15 x 19 and fall 22 x 13, A0 rise 11 x 16 and fall 17 x 15, A1 rise 11 x 17 and fall 13 x 14. The kit file therefore lists S, A0 and A1 of sg13g2_mux2_1 under shared_grids. sky130_fd_sc_hd__mux2i_2 passed on its states' own grids.

sg13g2_a21oi_1 misses on two of B1's own state arcs, not on their largest state, and the refinement of B1 [A1&!A2]'s rise grid kept 2 grid cells at 129 % of the between-point bound after 8 rounds. It stays out of slow_1p08V_125C_eol10y with that figure in signoff/pending.

On the mux cells the check's decks fell with the default arcs' points: at 5f1d730 (reports/budget.md section 3) sg13g2_mux2_1 took 551 decks and 583.8 s of CPU, and sky130_fd_sc_hd__mux2i_2 358 decks and 379.5 s, against 469 decks and 484.0 s in the final build and 315 decks and 340.5 s here.

## 4 Kit medians

With no arc without `when`, a kit group without `when` is compared with the largest of the state arcs that stand for it at each kit index point, each read by bilinear interpolation on its own grid (doc/datasheet.rst section 5). Both medians were measured again. The datasheet's per-cell medians come from the final build of section 1 with its signoff reports, and the kit-agreement study was run again with `python3 -m jiage.studies.kit_agreement --variants product --diagnostics` on 2 workers at 36b20f3 (594 decks, 6868 s of ngspice CPU). The study already compared each kit table with the slowest state at each kit index point from its own runs there, so its method did not change, and reports/kit_agreement.md keeps its run at 1e79e63, whose libs.tech/ngspice sections a product-only run would drop. The figures are listed below in percent.

| cell | corner | datasheet before (6401825) | datasheet after | study at 1e79e63 | study again |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | tt_025C_1v80 / tt_100C_1v80 / ss_100C_1v60 | 5.09 / 5.82 / none | 5.09 / 5.82 / none | 5.09 / 5.82 / 10.09 | 5.09 / 5.82 / 10.09 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_025C_1v80 / tt_100C_1v80 / ss_100C_1v60 | 4.82 / 4.09 / none | 4.82 / 4.09 / none | 4.81 / 4.08 / 12.38 | 4.82 / 4.09 / 12.37 |
| sky130_fd_sc_hd__mux2i_2 | tt_025C_1v80 / tt_100C_1v80 / ss_100C_1v60 | 8.89 / 8.23 / none | 8.89 / 8.23 / none | 8.94 / 8.30 / 10.10 | 8.89 / 8.23 / 10.09 |
| sg13g2_inv_8 | typ_1p20V_25C / slow_1p08V_125C | 6.45 / 6.26 | 6.45 / 6.26 | not run | not run |
| sg13g2_a21oi_1 | typ_1p20V_25C / slow_1p08V_125C | 3.61 / 2.64 | 3.61 / 2.64 | not run | not run |
| sg13g2_mux2_1 | typ_1p20V_25C / slow_1p08V_125C | 1.56 / 1.26 | 1.56 / 1.27 | not run | not run |

Every kit index point is a node of each state's grid, so the largest state read there equals the arc without `when` that the build wrote before. No written fresh corner misses its bound. At ss_100C_1v60, which signoff/pending already leaves out, the three sky130 cells still miss the 10 % bound, for the drive-ratio cause that reports/kit_agreement.md gives.
