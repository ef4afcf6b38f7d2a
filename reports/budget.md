# CPU budget

The figures below were measured by `make library on this machine, commit 1a91c3c`. Each ngspice run is one thread, and its CPU time is read
from the operating system for the child process, so cached decks are not counted again.

## 1 Measured costs

Model loading, delay decks and grid points were measured per kit as listed below.

| kit | model load (s) | delay decks | grid points | CPU per deck (s) | CPU per point after loading (s) | CPU of the build (s) |
|---|---|---|---|---|---|---|
| sg13g2_stdcell | 0.3 | 70 | 2081 | 2.1 | 0.06 | 145 |
| sky130_fd_sc_hd | 9.9 | 63 | 1837 | 23.7 | 0.47 | 1495 |

The whole build took 285 s of wall time on 8 workers. Its grids after refinement are listed below, per cell and aged or fresh corner group.

| cell and corner | slews | loads |
|---|---|---|
| sg13g2_inv_8 slow_1p08V_125C_eol10y | 18 | 20 |
| sg13g2_inv_8 typ_1p20V_25C | 9 | 13 |
| sky130_fd_sc_hd__clkinv_8 ss_100C_1v60_eol10y | 15 | 19 |
| sky130_fd_sc_hd__clkinv_8 tt_025C_1v80 | 11 | 13 |

Signoff's checks took the wall times below, each from its report.json. The planted faults each rebuild the aged corner alone in a copy of the project, on the fresh twin's grid.

| signoff run | wall time (s) |
|---|---|
| sg13g2_nbti, other checks | 5 |
| sg13g2_nbti, planted faults | 42 |
| sky130hd_nbti, other checks | 19 |
| sky130hd_nbti, planted faults | 212 |

## 2 Estimate for all nine cells

The CPU time of each kit's build is scaled from its built cells to every cell of the kit by the count of side-state arcs, which sets the number of tables measured.

| kit | cells | built | side-state arcs | of them built | estimated CPU (s) |
|---|---|---|---|---|---|
| sg13g2_stdcell | 4 | 1 | 14 | 1 | 2032 |
| sky130_fd_sc_hd | 5 | 1 | 39 | 1 | 58300 |

On 2 cores the build of all nine cells would take about 503 minutes. With signoff's wall time taken 4 times, as if it used all 8 cores, and 10 minutes for installation and tests, CI would take about 531 minutes, against a limit of 60.
