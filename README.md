# Jiage

Jiage writes end-of-life timing corners for standard-cell libraries. A mission profile states how long and how hot a chip lives, at which supply, and how often each input pin is low. Jiage computes the NBTI threshold shift of every PMOS of a cell from it, places that shift as a DC source in series with the PMOS gate, measures the cell again in ngspice and writes an NLDM Liberty corner that OpenSTA and Yosys read. The fresh corner at the same conditions is written by the same run, so the aging shift of every arc can be read off the two files.

## 1 Use

On a fresh machine two commands are needed. The first installs what is missing and writes every corner of both kits into build/lib/. The second installs the test tools and runs the tests.

```
make library
make test
```

`make library` runs `jiage run profiles/eol10y.toml` and then writes the reference aged netlists that verification simulates. `make test` installs pytest with the package and runs the tests under tests/. `make check` runs the project's own checks on the written corners. They compare each cell's timing groups across the corners of its kit, each PMOS's series source with the reference writer's, the aging shift of each arc with direct ngspice runs, and pin capacitance, leakage and internal energy with a second method. CI runs all three, then signoff on both kits, from .ci/run.

The files that `make library` writes into build/lib/ are listed below. A corner that holds no cell gets no Liberty file, and a file left there by an earlier build is removed, because OpenSTA would read a library with no cell and turn every instance of a design into a black box. The run names each such corner on stderr with the rows of signoff/pending that empty it.

| kit | Liberty file | corner | kind |
|---|---|---|---|
| sky130_fd_sc_hd | sky130_fd_sc_hd__tt_025C_1v80.lib | tt_025C_1v80 | fresh |
| sky130_fd_sc_hd | sky130_fd_sc_hd__tt_100C_1v80.lib | tt_100C_1v80 | fresh, aging base |
| sky130_fd_sc_hd | sky130_fd_sc_hd__tt_100C_1v80_eol10y.lib | tt_100C_1v80_eol10y | aged |
| sky130_fd_sc_hd | none while signoff/pending leaves every cell out | ss_100C_1v60 and ss_100C_1v60_eol10y | fresh aging base and its aged corner |
| sg13g2_stdcell | sg13g2_stdcell_typ_1p20V_25C.lib | typ_1p20V_25C | fresh |
| sg13g2_stdcell | sg13g2_stdcell_slow_1p08V_125C.lib | slow_1p08V_125C | fresh, aging base |
| sg13g2_stdcell | sg13g2_stdcell_slow_1p08V_125C_eol10y.lib | slow_1p08V_125C_eol10y | aged |

A fresh and an aged corner can be compared in OpenSTA with sta/aged_arc.tcl, which reads both as two corners of one session and reports one arc of a cell in each. Its first lines say how to give it the files, the cell, the pins, the slew and the load. sta/corner_pair.tcl times a path of Jiage's cells and a kit cell at a fresh and an aged corner in one session, reading Jiage's corner, the kit's library and Jiage's corner again at each corner, because the kit's library read last would put its own tables and pins on Jiage's cells (doc/liberty.rst).

`jiage run` takes these options. `jiage run --help` lists them too.

| option | meaning |
|---|---|
| --kit NAME | one kit only, repeatable |
| --corners WORD ... | all (the default), fresh, aged, or corner names; an aged corner alone is simulated beside its fresh twin on the grids the twin was written with |
| --cells CELL ... | only these cells |
| --backend loky or dask | joblib's loky workers, or a dask.distributed LocalCluster of the same size |
| --quiet | no progress lines on stderr |

The number of workers is JIAGE_JOBS, every core when it is not set. Each worker runs one single-threaded ngspice at a time.

A mission profile is a TOML file, and any number of them can be used without editing a kit file. Its fields are listed below. Every probability lies in 0 to 1, and a cell or pin that no kit has is an error, so one profile serves both kits.

| field | unit | meaning |
|---|---|---|
| years | year | stress time |
| temperature | °C | junction temperature during the stress |
| supply | V or "nominal" | supply during the stress, "nominal" takes each kit's nominal voltage |
| probability.default | 1 | share of time an input pin is at logic 0 |
| probability."PIN" | 1 | the same for a pin name in every cell |
| probability."CELL/PIN" | 1 | the same for one pin of one cell, taken before the pin name |
| bus_low | 1 | share of time a shared bus is low while a three-state driver on it is off, required because both kits have three-state cells |

Each kit file names its aging bases, the fresh corners that a profile ages: tt_100C_1v80 and ss_100C_1v60 for sky130, slow_1p08V_125C for IHP. A profile writes one aged corner BASE_NAME at each base that holds a cell, where NAME is the profile's file name and must be a letter followed by letters, digits or underscores. The aged Liberty's header states the whole profile (years, temperature, stress supply, every probability and bus_low). The shipped profile profiles/eol10y.toml is the one `make library` runs, and its build writes the fresh corners and their grids. Any other profile writes only its own aged corners, simulated beside each base corner on the grids that the base was written with, and never removes or rewrites a fresh corner or another profile's corner. `make library` must therefore have been run first. The run checks that the base corner holds each cell and that the cell's netlist is the one the base was measured from, and otherwise stops and says to run `make library`. The build folder is the repository's own build/, wherever the run is started, unless JIAGE_BUILD names another, and each error names the file it looked for. The example below ages both kits with tests/cases/profiles/hot15y.toml (15 years at 125 °C).

```
python3 -m jiage.cli run tests/cases/profiles/hot15y.toml
```

It writes build/lib/sg13g2_stdcell_slow_1p08V_125C_hot15y.lib and build/lib/sky130_fd_sc_hd__tt_100C_1v80_hot15y.lib. The slow sky130 base holds no cell while signoff/pending leaves every sky130 cell out of ss_100C_1v60, so it gets no aged corner, and the run says so on stderr. Each run keeps a record per profile and kit, build/budget/run_PROFILE_KIT.json, so a run of one kit never overwrites another's. A profile outside the model's range in jiage/parameters/nbti.toml (30 years, 233 to 423 K, and 7 MV/cm at the stress supply across the core PMOS oxide) or with a field that cannot be read is refused before any file is removed or any deck runs, and so is a run that would write nothing (no built cell named by `--cells`, `--corners fresh` with another profile, every chosen cell left out of every chosen corner, or a profile named like a fresh corner or like eol10y outside profiles/).

A row of signoff/pending at an aged corner of eol10y, such as one that leaves a cell out for a miss of its aged model, holds at every profile's aged corner on the same base, because no CI run checks a user's corner. While the list leaves sg13g2_a21oi_1 out of slow_1p08V_125C_eol10y, a run of hot15y does not write it at slow_1p08V_125C_hot15y. The run names each such row on stderr, also with `--quiet`. As at eol10y's corners, a cell is written there only when `--cells` names it and `--corners` names that corner by its name.

Signoff and the device-shift check judge the shipped profile's corners only. The aging-shift check runs on a profile's own aged corners by the command below. It writes the reference aged netlists of those corners from the profile file, which `make library` does for eol10y alone, and then checks every cell that the build writes there against its base corner by the same method, with the same rows of signoff/pending. A corner whose aged Liberty is missing fails the check. Its record is build/verify/aging_shift_PROFILE.json, beside the shipped profile's build/verify/aging_shift.json.

```
python3 -m jiage.verify.aging_shift --profile tests/cases/profiles/hot15y.toml
```

The build leaves out of a corner every cell that signoff/pending lists there as NAME:liberty:CELL/CORNER/present, and leaves out of an aged corner every cell that its fresh twin lacks, because an aged table faster than the kit's own fresh table would make end-of-life sign-off more optimistic than fresh sign-off. The project's own checks take the same cells. A corner that the list leaves with no cell has no lib in its signoff configuration, because a library with no cell cannot be read, and stands on the list whole as NAME:liberty:CORNER/present with the figures of the cells it lost. A run writes a cell that the list leaves out of a corner only when `--cells` names the cell and `--corners` names that corner by its name, and the run says so on stderr. Where the named corner is an aged corner whose twin leaves the cell out, the pair is refined together and the twin is written only if `--corners` names it too.

Each sky130 cell is extracted from the kit's layout by Magic with resistance and capacitance. The extraction holds the contacts and diffusion of each device as they are laid out, which is also what the models' rsh times nrd and nrs stands for, so every device is written with nrd = nrs = 0 and each series resistance is counted once. Every device also carries BSIM4's sa, sb and sd, measured on the kit's GDS through any shared diffusion (jiage/layout.py) and matched to Magic's device by position, model, W, L and nets. A device that cannot be matched stops the build. reports/kit_agreement.md gives each cell's error against the kit's tables on this netlist at every fresh corner, with the drive ratio of each corner over the typical one on both model sets. The comparison with four other netlists and the fine-step diagnostic were last run at 590c635, and that report stays in the file's history.

Each input pin, side state and output edge has a grid of its own. It starts on the kit's index and is refined on that state's tables alone until bilinear interpolation holds the between-point bound, less twice the step error, at the check points of every grid cell, and the share of the bound used in each cell is kept in the table record. A pin with several side states is written as one timing group per state with `when` and `sdf_cond` and no group without `when`, so every written table is one that characterisation ran. Of a pin's states to one output, the state that is slowest at the most points of the union of their grids is written first and carries `default_timing : true`, the group that a tool takes when it cannot evaluate `when`. Every corner of a kit writes the same timing groups for a cell, and `make check` compares them (jiage/verify/groups.py). doc/liberty.rst gives the measured reasons for this rule and the order in which OpenSTA must read Jiage's corner and the kit's library. A pin that a kit file lists under `shared_grids` gives its states one grid per output edge at each aged corner and its twin, the union of their refined grids, refined again on every state's tables and on the largest aged state less the largest fresh state, each state read by bilinear interpolation as OpenSTA reads it, with every state's shift also halved and doubled, because another profile's aged corner is written on the same grids. On a joined grid a cell that is split after it passed is checked again, because where the largest state changes inside a cell, that shift is one state's interpolation error less another's and need not shrink in a part of the cell. sg13g2_mux2_1's S, A0 and A1 are listed, because on the states' own grids that shift missed the aging-shift bound by up to 1109 % and on the union alone by 207 % (reports/state_arcs.md).

Delay and transition are taken from the time points that each product deck writes, with a cubic through the four points around each output crossing (jiage/waveform.py), because ngspice's linear interpolation of a crossing leaves errors that do not cancel between an aged output and its fresh twin. Each deck also prints the same intervals from ngspice's own meas, and a cubic crossing more than two steps from it is an error that names the deck. The verification decks measure with ngspice's meas alone.

The aging-shift check (jiage/verify/aging_shift.py) compares the shift of each aged table, read from the two Liberty files by bilinear interpolation, with direct ngspice runs of the fresh netlist and the reference aged netlist. Its bound is 20 % of the direct shift or 0.5 ps, whichever is larger. The points of a table are fixed by its axes and its shift alone. They are the centres of the grid cells in its last slew and load intervals and of its four corner cells, eight cells picked by a Halton sequence in bases 2 and 3 over the cell indices, and the eight cells where the shift table bends most against the bound. Both netlists of a point share each transient, because in separate transients the step error of the IHP rise_transition shift was 20.6 % of the bound (design review K5), and each input edge has a transient of its own, run only where a table of its output edge has a point, so a point of the rise tables alone runs no falling output. The step of a transient follows its output edge, not the length of the run: it is at most a 20th of the fresh transition at the point, and short enough that a crossing read by ngspice's meas, which interpolates linearly between time points, is off by at most 0.02 ps on an exponential edge (h^2 / 8 tau). The edge and corner points are run again at half the step, the step error is taken as 4/3 of the shift's move there, and where a table's step error passes a tenth of the bound, every point of that table is run again at half the step at that table's output edge, twice at most, and a run shared by two such tables is halved once a round. The check fails where a table's step error still passes a tenth of the bound, as it does at any point outside the bound. For a pin with several side states it also compares the largest aged state less the largest fresh state, each read by bilinear interpolation as OpenSTA takes the worst of the arcs that it times, with the largest of the direct aged runs less the largest of the direct fresh runs, at points picked by the same rule on the union of the states' indices. It prints each table's worst use of the bound and its step error. Each point of a side state is a deck of its own, holding the transients that its tables need, cached by its text like the product's decks, so a second run on an unchanged build runs no deck, and a run after an aged table changed runs only the points that the new table moves. Each planted fault rebuilds its cell at one aged corner on its fresh twin's written grids, sky130's at tt_100C_1v80_eol10y and IHP's at slow_1p08V_125C_eol10y, and ends in this check, which reruns only the points that its faulty shift moves, because the check simulates the reference writer's aged netlist, which no planted patch touches.

The step limit and the integration tolerances of the product decks of each cell and input pin are read from jiage/parameters/step.toml, which the step sweep writes from the twin group of each aging base. A twin group and its base take the base's rule, and a fresh corner that no profile ages takes the finest of its bases' rules. A cell or base that the sweep has not run cannot be built, so the sweep is run again whenever a cell is added to a kit's `built` list or a base to its `aging_bases`. The sweep, the datasheet and the budget report are written from their own runs and committed.

```
python3 -m jiage.studies.step
python3 -m jiage.studies.kit_agreement
python3 -m jiage.studies.logic_threshold
python3 -m jiage.datasheet
python3 -m jiage.machine
python3 -m jiage.budget --ci CI --ci-log CI.log --ci-label TEXT \
                        --before BEFORE --before-log BEFORE.log --before-label TEXT \
                        --scratch SCRATCH --scratch-label TEXT
```

The logic-threshold study measures the switching voltage of each single-input inverting cell at each aged corner, fresh and aged, in one DC sweep, and the datasheet reads it to explain the aged entries that are faster than their fresh twins. It runs on a build that `make library` wrote, before the datasheet.

The hinge study (`python3 -m jiage.studies.hinge --build FOLDER ...`) reads the table and run records of one or more builds and writes reports/hinge.md. For every grid of a twin group it gives the CPU of a point at the pin's step rule beside the step sweep's other settings, and which interior grid lines the refinement's interval check still needs on the written tables. It runs no deck and changes no grid.

The CPU of one fixed reference deck, an inverter chain on IHP's typical models at a fixed step (jiage/decks/machine.sp.j2), names the machine of every run. `python3 -m jiage.machine` runs it three times, each stamped as a deck of its own so that no run is read from the deck cache, and writes the median with the usable cores, the date and the commit to build/budget/machine.json. It is the first step of `make library`, so every CI run and build folder carries the figure, and a failed or unparsed run fails the step.

The budget report reads three folders as the runs leave them, each with its machine record: a clean clone after a timed `.ci/run` on 2 cores with its log, an earlier timed CI run laid out the same way, whose planted faults ran before the check's decks were cached, and a scratch build with sky130_fd_sc_hd__a2bb2o_1, sky130_fd_sc_hd__mux2i_2, sg13g2_a21oi_1 and sg13g2_mux2_1 built beside the inverters. From them it takes each CI step's time, each fault's build and check time from its build.log and command.log, the scratch build's run records, aging-shift record and signoff reports, and it estimates all nine cells on 2 cores of the developers' machine and on a machine 1.71 times slower. A folder without a readable machine record, a CI log without a step's time and a fault log without its timing line each fail the report. Without `--scratch` the report is written without the nine-cell estimate and the command exits 1, which serves for a trial only.

## 2 Requirements

The machine must hold ngspice, Magic, OpenSTA and Yosys on the PATH, and the kits sky130A and ihp-sg13g2 under $PDK_ROOT. The Python packages are listed in pyproject.toml and are installed by `make library` and `make test`.

The project's sign-off is the command `signoff`, which must be on the PATH. It reads each written Liberty with OpenSTA and Yosys, simulates the cells again and compares them with the kits' own tables. Each kit has one configuration, signoff/sky130hd_nbti.toml and signoff/sg13g2_nbti.toml.

```
signoff run signoff/sky130hd_nbti.toml
signoff run signoff/sg13g2_nbti.toml
```

Only a run whose last line is SIGNOFF PASS is signed off. Every figure that is not met yet, and every cell, check and study that is not built yet, stands in signoff/pending with its reason, and no release is cut while that file holds a row.

## 3 Layout

The repository is laid out as below.

| path | contents |
|---|---|
| jiage/ | kit, profile, stress, aging, netlist, characterise, liberty, spice and cli modules |
| jiage/decks/ | SPICE deck templates |
| jiage/templates/ | Liberty templates |
| jiage/magic/ | the Magic scripts that extract a sky130 cell, with resistance and with capacitance only |
| jiage/layout.py | sa, sb and sd of each sky130 device from the kit's GDS, matched to Magic's devices |
| jiage/leftout.py | the cells and corners that signoff/pending leaves out of the written libraries |
| jiage/parameters/nbti.toml | the threshold-shift parameters with their sources |
| jiage/parameters/step.toml | the step limit and integration tolerances per cell and input pin, written by the step sweep |
| jiage/studies/ | the step sweep and the kit-agreement study |
| sta/ | Tcl for OpenSTA: a fresh and an aged corner side by side |
| jiage/verify/ | reference writer, device-shift, aging-shift and second-method checks |
| kits/ | one description per kit |
| profiles/ | mission profiles |
| signoff/ | signoff configurations, the locked limits and the pending list |
| tests/ | pytest tests, with cases/ for inputs written here and faults/ for planted bugs |
| doc/ | datasheet and design review |
| reports/ | short reports, each naming the run that made it |
