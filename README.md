# osocvgen

osocvgen characterises sky130_fd_sc_hd combinational cells in ngspice and writes NLDM Liberty, Verilog models with specify blocks, and AOCV and POCV side files for them. Every table value comes from the project's own ngspice runs on the project's Magic extraction of each kit layout, checked device by device against the kit's SPICE netlist, with the kit's combined device models. The shipped Liberty of the corner is read only for its header (units, thresholds, slew derate, operating condition, voltage map) and for each cell's index grid, and it is the reference that signoff compares the results with.

This version characterises the eight cells of the first set at tt (1.8 V, 25 C): clkinv_8, mux2i_2, a2bb2o_1, o311ai_4, nand2_1, buf_1, the three-state buffer ebufn_2 and the full adder fa_1. Every cell is characterised on the project's own Magic extraction of the kit layout, with parasitic capacitance. o311ai_4 lies furthest from the kit's tables, and with it the library misses the specification's median of 10 %, so it is left out of the library and listed in `signoff/pending` with its figures. ebufn_2 is left out too, because OpenSTA counts Z's own capacitance in the load that its tables already hold, and a path through it misses the path bound (see Three-state outputs). The AOCV derates and POCV coefficients come from Monte Carlo chains with the kit's mismatch models. `make release` characterises every cell and runs every arc, and commits the Liberty files, the AOCV and POCV files and two records of the run under `lib/tt/`. CI characterises a fixed sample of four cells afresh, takes every other cell from `lib/tt/`, and runs the Monte Carlo chains of a fixed sample of three arcs. Yosys maps four small designs onto the written library, OpenSTA writes their SDF, and the project checks that the Liberty, the specify blocks and the SDF carry the same numbers and that OpenSTA's delays of fourteen three-stage chains and of the adder's carry paths agree with ngspice within 10 %. Each missing part stands in `signoff/pending` with its reason.

## Set-up

You need Python 3.11, ngspice, Magic (for the extraction of every cell), Icarus Verilog (for the Verilog tests and the map step's simulation), OpenSTA and Yosys (for the map, views and path checks and their tests), the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. `signoff` is the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make        # installs the Python packages into build/venv, characterises every configured cell at tt
            # and runs the Monte Carlo chains of the CI sample
make test   # runs the unit tests, after making the library if it is out of date
```

`make` leaves one Liberty file per cell in `build/cells/tt/`, the merged library in `build/lib/osocvgen__tt_025C_1v80.lib`, one Verilog model per cell in `build/verilog/`, and the AOCV and POCV files of the CI sample's cells in `build/aocv/tt/` and `build/pocv/tt/`. `make lib` and `make montecarlo` run the two halves alone. `make lib SAMPLE=--sample` characterises only the CI sample of cells (`[ci] cells`) and takes every other cell from `lib/tt/`, as CI does (see Releases and the CI sample). The library is made again only when a file under `osocvgen/`, `config/` or `tcl/`, or a committed Liberty file under `lib/tt/`, is newer than it (remove `build/lib` to force a run). `make map` maps the designs in `designs/` onto the library with Yosys and writes their SDF with OpenSTA, `make views` (which runs `make map` first) holds every SDF value and specify delay to the Liberty lookup, and `make paths` times the three-stage chains and the design paths in OpenSTA and ngspice. `make check` runs the project's own checks on the written files: the tight pin capacitance check, the small-signal check of three-state output capacitance, the disable arc check, the off-grid point check, the derate invariant, derate table, depth-1, sigma and replay checks, the check of CI's values against the Monte Carlo release record, and the check of the committed Liberty files against the nominal release record. `make signoff` runs `signoff run signoff/osocvgen.toml`. `make test` makes the library first when it is out of date, because the Monte Carlo tests read the written Liberty and the logic and nominal results of the flow. CI runs `.ci/run`, which calls `make lib SAMPLE=--sample`, `make views`, `make paths`, `make test`, `make montecarlo` and `make check`, checks the pending list and runs signoff whole.

`make` creates `build/venv` with the machine's `python3` and installs the packages into it. From then on every Python command that `make`, CI and signoff run uses the interpreter in `build/venv`, never a `python3` that happens to carry the packages. The planted faults' builds run `build/venv/bin/python -m osocvgen` for that reason. To try CI as a fresh machine would run it, clone main into an empty folder beside a copy of `shared/`, and put a `python3` with no packages first on `PATH`:

```
git clone /path/to/osocvgen ci-try && cd ci-try
python3 -m venv /tmp/bare && export PATH=/tmp/bare/bin:$PATH
env HOME= CI=true taskset -c 0,1 bash .ci/run
```

The last command runs CI on two cores with an empty `HOME`. `.ci/run` prints the minutes of each step when it ends, however it ends.

## How the flow works

The flow is a chain of steps. Each reads files and writes files under `build/`, and every simulation is cached by the SHA-256 of its deck, the files that the deck includes and the ngspice version. The job pool (`osocvgen/pool.py`) runs each ngspice on one thread in a run folder of its worker, with one worker for each core that the process may run on (its affinity mask, so two under `taskset -c 0,1`). `[pool] workers` in the configuration sets another count.

| step | module | writes |
|---|---|---|
| extract | `osocvgen/extract.py`, `tcl/extract.tcl` | `build/extracted/CELL.spice`: the kit layout extracted by Magic with parasitic capacitance, compared with the kit netlist |
| kit | `osocvgen/kit.py`, `osocvgen/netlist.py` | `build/kit/`: parsed header and index grids, one netlist per cell, one trimmed model copy per cell |
| logic | `osocvgen/logic.py` | `build/logic/CELL.json`: truth table, function, arcs with their side states |
| nominal | `osocvgen/nominal.py` | `build/nominal/tt/CELL.json`: tables and the grid of each, the simulated points, refinement rounds, pin capacitance, timing groups |
| write | `osocvgen/writers/liberty.py`, `osocvgen/writers/verilog.py` | `build/cells/tt/CELL.lib` of each cell made in the run, merged with the released cells of `lib/tt/` into `build/lib/`, and `build/verilog/CELL.v` of every cell |
| map | `osocvgen/map.py`, `tcl/map.ys`, `tcl/sdf.tcl`, `tcl/sdf_readback.tcl` | `build/map/DESIGN.v` from Yosys and `build/sdf/DESIGN.sdf` from OpenSTA |
| montecarlo | `osocvgen/montecarlo.py` | `build/montecarlo/tt/CELL.csv`: the delay of every mismatch sample at every depth |
| side files | `osocvgen/ocv.py`, `osocvgen/writers/aocv.py`, `osocvgen/writers/pocv.py` | `build/aocv/tt/CELL.aocv` and `build/pocv/tt/CELL.pocv`, from the stored samples only |
| qa | `osocvgen/qa/` | `build/qa/pincap_tt.json`, `three_state_cap_tt.json`, `disable_tt.json`, `depth_one_tt.json`, the plots in `build/plots/` and the reports under `reports/` |

A trimmed model copy holds the `tt` section of `libs.tech/combined/sky130.lib.spice` with only the device subcircuits that its cells' netlists use, and in each only the size bins that cover their W and L. A small deck with it loads and runs in 0.11 s where the whole library takes 6.1 s on the benchmark's host (see Benchmark). There is one copy for each set of cells that share a deck, named by the sorted cell names: `build/kit/models/tt/mux2i_2.spice` for an arc deck of mux2i_2, and `build/kit/models/tt/clkinv_8+mux2i_2.spice` for the capacitance deck in which clkinv_8 drives mux2i_2. A deck includes exactly one copy, because two copies define the same device subcircuits twice and ngspice stops with a fatal error. Since the simulation cache keys on every included file, a change to one cell's netlist simulates only the decks that hold that cell again. The copy's header lists its cells and every device and size bin that it keeps. Two unit tests hold the copies to the whole library within 0.01 %. One runs a clkinv_8 arc deck. The other runs one deck for each device and set of size bins that the configured cells use, with drain currents at four biases and the gate charge of a full ramp, and prints each device and bin as it runs. A size that lies on a bin edge keeps both bins. Kit files are named from the PDK root (`sky130A/libs.ref/...`) in every generated file, so no view names this machine's install path.

The extraction step runs before the kit step, and both read netlists through `osocvgen/netlist.py`.

The logic step simulates every input vector at DC with a weak pull to each rail on every output. An output is driven when it stays within 10 % of a rail under both pulls, and floating when it follows each pull to its rail. The function is the minimised sum of products of the truth table, with the floating rows left free, and an arc exists for every input, output and side state in which toggling the input toggles the output. Where toggling the input moves the output between driven and floating, the state gives an enable and a disable arc, and the floating rows give the output's `three_state` condition.

### Measurements

One deck is written for each arc and side state from `osocvgen/decks/arc.sp.j2`. It loads the models once and steps through every (slew, load) point in its `.control` block, with one transient for each input edge.

| quantity | definition |
|---|---|
| input stimulus | a straight ramp whose time between the slew thresholds is the index value times `slew_derate_from_library` |
| delay | input crossing `input_threshold_pct_*` to the last output crossing of `output_threshold_pct_*` |
| transition | time between the output's last crossings of the lower and upper slew thresholds, divided by `slew_derate_from_library` |
| load | an ideal capacitor of the index_2 value |
| side inputs | tied to the rails as the side state says |
| pin capacitance | voltage-weighted capacitance at the slowest slew of the grid: the charge drawn from the input source since the start of the ramp, integrated over the ramp, times 2 / (V T) for a ramp of T seconds (see Pin capacitance). `rise_capacitance` and `fall_capacitance` are the largest over the loads and side states, and `capacitance` is the larger of the two |
| simulator options | `method=gear reltol=1e-4 trtol=0.15` |

The last output crossing is used because a select edge of mux2i_2 makes a small glitch ahead of the real edge. A measure that does not trigger, an output that does not settle to its rail, an ngspice error or a missing result line fails the whole deck, and no value is written for it.

### Grid refinement

The kit's 7 x 7 grids are too coarse for the arc bound between points. Every table starts on its output pin's kit grid and is refined on its own. For every rectangle of every table, the flow simulates the centre point. Where the bilinear value misses it by more than 80 % of the arc bound (4 % or 1.6 ps, whichever is larger), it also simulates the midpoints of the rectangle's edges and adds to that table's grid the slew, the load, or both, whose linear interpolation misses. A centre does not see the grid's outer edges, where a lookup interpolates along one axis only, so in every round the flow also simulates the midpoint of every edge on the grid's boundary, between neighbouring loads on the first and the last slew row and between neighbouring slews on the first and the last load column. A midpoint whose linear interpolation between the edge's two ends misses by more than the same 80 % adds its own slew or load to that table's grid. An interior edge is judged through the centres of the two rectangles that share it. A table whose own centre points and boundary midpoints all pass keeps the pin's grid. Before a round adds its points, the flow simulates the larger grids and renders the cell's Liberty file on them, and the round is not made if the file would pass 50 KB. Refinement stops after three rounds or eight added values per index of one table. A cell whose centre points or boundary midpoints still miss is left out of the library and named, with its figures, at the end of the run, and it must then stand in `signoff/pending`. The flow prints the file's bytes at each round.

Each grid is written once per cell as a named `lu_table_template`. The pin's kit grid keeps the pin's template (`hd_o311ai_4_Y`), each refined grid gets the pin's name and a number (`hd_o311ai_4_Y_1`), and every table with the same grid shares its template. No table carries its own `index_1` or `index_2`, because ABC's Liberty reader asserts when a table's index is longer than its template's, and Yosys then cannot map the library.

Side states that merge into one timing group (see Side states) are compared on the union of their grids, and the group writes each table on the union of its members' grids of that table.

`make reports` writes `reports/refinement-tt.md`, which lists for each cell how many tables kept the pin's grid, every refined table with its grid and added values, and the misses and bytes of each round. o311ai_4 needed per-table grids. With one grid for each output pin its first round gave all 60 tables a 10 x 9 grid, 60367 bytes, and it was left out of the library. Per table, 20 of its 60 plain tables gained points in two rounds (44201 bytes). On its extracted netlist 14 tables gain points in one round, and the file, set aside in `build/left_out/tt/` while the cell is left out, came to 38898 and 41169 bytes at rounds 1 and 2 in the run named in the report.

### Off-grid points

`make check` holds the written tables to direct ngspice runs at points that no table holds (`osocvgen/qa/unseen_points.py`). Each `[[unseen_point]]` row of `config/unseen_points.toml` names a cell, its input and output pin, the side state (`when`, "" for none), one table and a point as an input slew index in ps and an ideal load in fF. The check reads that table from the merged library, in the timing group whose `when` allows the side state, and refuses a point that lies on the written grid in both axes. It simulates the point in the nominal step's own deck with that one point, so that the measure is the characterisation's, and compares the bilinear lookup with ngspice against the arc bound (5 % or 2 ps, whichever is larger). It prints every row, writes `build/qa/unseen_points_tt.json` and fails on any miss. It is an accuracy gate, so no row of it can stand in `signoff/pending`, and a row on a cell left out of the library is an error that names the row.

| row | point | table | ngspice | error | bound |
|---|---|---|---|---|---|
| clkinv_8 A to Y `cell_fall` | 1.5 ns, 622 fF | 932.21 ps | 954.99 ps | -2.39 % | 5 % |
| clkinv_8 A to Y `rise_transition` | 343.7 ps, 199.8 fF | 212.41 ps | 202.69 ps | +4.80 % | 5 % |
| fa_1 CIN to SUM `fall_transition`, `!A&!B` | 863 ps, 1.30 fF | 78.27 ps | 75.13 ps | +4.18 % | 5 % |

The figures come from `python -m osocvgen.qa.unseen_points --corner tt` on the library of the release on commit 1318705, with the three rows as committed. The second and third rows are the points nearest the bound in the design review's sweep of the refined clkinv_8, nand2_1, mux2i_2 and fa_1 tables, at fractions from a quarter to three quarters of every interval in both axes (about 42,000 points, none past the bound). The first point lay a quarter into the last load interval of the last slew row (368.8 to 1381.5 fF). The boundary midpoint at 875.2 fF missed by more than 80 % of the bound, so cell_fall now holds that load, and 622 fF lies at the midpoint of 368.8 to 875.2 fF, which the next round judged.

### Side states

Side states of the same pin pair and sense whose four tables agree within 2 % or 0.5 ps at every point are written as one timing group. Its `when` and `sdf_cond` list the states, and its values are the largest over the states at each point. Other side states keep their own group.

### Pin capacitance

A pin is not one fixed capacitor. The charge that it draws before it crosses the delay threshold sets its driver's delay, and the gate-drain charge that flows while the cell's own output switches slows the second half of the driver's edge. The written `rise_capacitance` and `fall_capacitance` weigh the charge by how early in the swing it flows: they are the voltage-weighted capacitance

    C = 2 / V^2 * integral of Q(v) dv over the swing

where Q(v) is the charge that the pin has drawn since the start of its edge when its voltage is v. An ideal capacitor gives its own value. Driven by a constant current, an ideal capacitor of value C crosses the levels of the swing at the same mean time as the pin. Charge drawn at voltage u counts in proportion to V - u, so the charge of the first half of the swing counts three times as much as that of the second half. On a straight ramp the integral over v is V/T times the integral of Q over the ramp's time T, which the arc deck measures at every point. The written value is taken at the slowest slew of the grid, where the pin's charge follows its voltage, and is the largest over the loads and side states. `capacitance` is the larger of rise and fall.

| pin | rise, fF | fall, fF | whole swing, rise / fall, fF |
|---|---|---|---|
| clkinv_8 A | 23.750 | 19.940 | 22.089 / 22.107 |
| mux2i_2 A0 | 4.952 | 4.400 | 4.814 / 4.808 |
| mux2i_2 A1 | 4.859 | 4.294 | 4.721 / 4.726 |
| mux2i_2 S | 7.145 | 6.353 | 6.952 / 6.934 |
| a2bb2o_1 A1_N | 1.421 | 1.361 | 1.387 / 1.391 |
| a2bb2o_1 A2_N | 1.616 | 1.452 | 1.609 / 1.608 |
| a2bb2o_1 B1 | 1.611 | 1.532 | 1.619 / 1.619 |
| a2bb2o_1 B2 | 1.735 | 1.635 | 1.760 / 1.772 |
| nand2_1 A | 2.557 | 2.309 | 2.477 / 2.479 |
| nand2_1 B | 2.498 | 2.240 | 2.421 / 2.403 |
| buf_1 A | 2.285 | 2.048 | 2.229 / 2.232 |
| fa_1 A | 7.531 | 7.074 | 7.592 / 7.565 |
| fa_1 B | 6.575 | 6.349 | 6.425 / 6.443 |
| fa_1 CIN | 5.128 | 4.889 | 5.033 / 4.998 |

The written values come from the release in `lib/tt/`, and the whole-swing charge over the supply from the tight check below, on the run named there. That charge, which signoff's rough check compares within a factor of 1.35, lies between 7.0 % below (clkinv_8 A rise) and 10.9 % above (clkinv_8 A fall) the written value. With these values the design paths, among them clkinv_8 into four clkinv_8 and the adder4 carry chain where nand2_1 drives clkinv_8 A, and the chains lie within 10 % (see Design paths).

`make check` proves each written value with a second simulation (`osocvgen/qa/pincap.py`). A clkinv_8 driver, whose input ramp has the grid's slowest slew of 1.5 ns, drives the pin through a resistor and a 0 V source, in the side state and at the load that set the value, which the check reads from the nominal release record, because CI has no nominal results of a released cell. clkinv_8 alone gives a pin an edge several times faster than the one where the value is taken, and the pin then draws less of its gate-drain charge within the swing. So the resistor is the one that gives the written value a single-pole edge of 1.5 ns between the slew thresholds, and the check prints the pin's own slew. The check integrates the charge through the source over the pin's own voltage, 2 / V^2 times the integral of Q dv, on its own time axis, and that must lie within 5 % of the written value. The whole charge must have the edge's sign, and the pin must end at its rail and every output of the cell at a rail, or the check fails. The pin's edge is neither the arc deck's straight ramp nor made by an ideal source, so the check tells a window or a weight that is wrong. A miss fails CI unless `signoff/pending` lists it as `own:pin_capacitance:CELL/PIN/EDGE/CORNER`, and a listed row that passes also fails, so that it is removed. The table that the check prints is in the CI log, and `build/qa/pincap_tt.json` holds it.

| pin edges | worst error | pin slew | bound |
|---|---|---|---|
| 28 | -3.26 % (a2bb2o_1 A2_N fall) | 1.44 to 2.04 ns | 5 % |

The figures come from `python -m osocvgen.qa.pincap --corner tt` on commit 64c752b, on the six cells in the library. A pin's rise and fall values differ by 3.6 % (fa_1 B) to 19.1 % (clkinv_8 A). A value swapped between the edges would miss the bound on 11 of the 14 pins. On a2bb2o_1 A1_N, fa_1 B and fa_1 CIN it would stay within 5 %, and the check cannot tell such a swap there.

### Three-state outputs

ebufn_2 drives Z from A while TE_B is low and floats it while TE_B is high, so its Liberty pin Z carries `three_state : "(TE_B)"` and three timing groups: A to Z with `when : "!TE_B"`, a `three_state_enable` group and a `three_state_disable` group, both related to TE_B and each without a `when`. In an enable or disable group `cell_rise` comes from the side state A=1 or A=0 that moves Z that way, as Liberty and OpenSTA read it. Each side state has its own deck from `osocvgen/decks/three_state.sp.j2`.

ebufn_2 is characterised but left out of the library, and it stands in `signoff/pending` as `osocvgen:liberty:sky130_fd_sc_hd__ebufn_2/tt/present` with its figures. OpenSTA adds the written capacitance of Z, which must be measured with the driver off, to the load of the net that the same ebufn_2 drives, while the A-to-Z and enable tables were characterised on the extracted cell, whose Z already holds its own drain capacitance, with index_2 the load outside it. A path through A to Z is therefore timed at the port's load plus 5.24 fF, and the `bus_driver` design path a[0] rise to bus[0] came out +17.00 % (min +15.62 %) against ngspice on commit 0f9e915. Tables on the total net capacitance, characterised with Z's capacitance taken off each deck's load, would suit such an STA, but signoff simulates an ideal capacitor of the index value, and at the points of its `arcs` check those tables would miss every ebufn_2 delay item by 5.1 % to 35.2 %. No table holds both, so the cell stays out. CI still characterises it, writes its file to `build/left_out/tt/`, and the three-state capacitance and disable checks below judge that file and say so.

| arc | deck | delay |
|---|---|---|
| enable (`cell_rise` is Z to 1) | the table's load. Before TE_B falls, Z is held at the other rail by `.ic`, because a disabled Z rests near its driven level and would never cross 50 %. signoff starts an enabled output the same way | TE_B crossing its input threshold to Z crossing its output threshold. The transitions are measured as for any arc |
| disable (`cell_rise` is 0 to Z) | the table's load and a 100 kOhm resistor to the other rail | TE_B crossing its input threshold to Z moving 10 % of the supply away from its level just before the edge. The transitions are written as scalar zeros, because the output does not settle to a level |

The resistor is large enough that the driven level sags by only 4 % (ebufn_2 driving 1 against it sits at 1.72 V), so the 10 % departure starts only when the driver lets go. The delay then holds the resistor's discharge of the load, about 0.1 times R times C. With the largest load of 128 fF, a disable delay is about 1.5 ns. The kit's own disable tables hardly change with the load, so they were measured another way, and signoff does not compare disable tables with the kit's.

Before any disable table was adopted, this convention was tried against signoff on a scratch Liberty of ebufn_2 alone (`signoff run` of a configuration that names only that cell). signoff read it with no warning once each disable group carried its two scalar transitions, and its `arcs` check passed every enable table with Z started at the other rail. It does not simulate disable arcs, and says so ("entry types that are not simulated: three_state_disable"). There was no convention of signoff's to adopt, so the plan's convention stays and the project proves the disable tables itself. `osocvgen/qa/disable.py` checks each disable table at two points that no grid or refinement step simulated, one in the last interval of both axes and one inside the grid. It runs its own deck (`osocvgen/decks/disable_wave.sp.j2`), which writes the waveforms, and finds the threshold crossing and the 10 % departure by linear interpolation in Python. The table's bilinear value must lie within the arc bound (5 % or 2 ps) of that second simulation.

Z's capacitance is measured with the driver off. In every input state that floats Z, a source swings Z from rail to rail at the grid's fastest slew, and the charge it draws, divided by the supply, gives `rise_capacitance` and `fall_capacitance` (the largest over the states). No edge of the cell drives a floating output, so no part of the swing is left out as for an input pin. `osocvgen/qa/three_state_cap.py` checks both values with a second method. With the same inputs, an AC source of 100 MHz on Z is held at 18 bias points spread evenly over the swing, and the susceptance over 2 pi f gives the small-signal capacitance at each point. Their mean is the average over the swing, which the charge over the swing must equal, and the written values must lie within 10 % of the largest mean over the floating states. A conductance as large as the susceptance means that something drives Z, so the check fails there, as it does when the transient measure is given a state with the driver on.

| check | ebufn_2 value | second method | error | bound |
|---|---|---|---|---|
| Z `rise_capacitance` | 5.239 fF | 4.889 fF small-signal | +7.16 % | 10 % |
| Z `fall_capacitance` | 4.676 fF | 4.889 fF small-signal | -4.36 % | 10 % |
| disable `cell_rise`, last interval (0.934 ns, 77.9 fF) | 1047.82 ps | 1051.94 ps | -4.11 ps | 52.60 ps |
| disable `cell_rise`, inside (0.0762 ns, 9.08 fF) | 275.73 ps | 276.30 ps | -0.56 ps | 13.81 ps |
| disable `cell_fall`, last interval | 767.38 ps | 762.68 ps | +4.69 ps | 38.13 ps |
| disable `cell_fall`, inside (0.149 ns, 9.08 fF) | 186.01 ps | 185.93 ps | +0.08 ps | 9.30 ps |

The figures are from `make check` on commit 0e2158e, on the extracted ebufn_2 that the run wrote to `build/left_out/tt/`.

### Extracted cells

Every cell is characterised on `build/extracted/CELL.spice`, which `osocvgen/extract.py` writes by running `tcl/extract.tcl` in Magic on the kit's `CELL.mag`. The script extracts flat, with parasitic and coupling capacitance and no resistance, and the step writes the devices and capacitors into one subcircuit with the kit netlist's port order. The capacitors are sorted by node pair, because Magic lists them in a new order on every run and the simulation cache keys on the file's text.

After it writes the file, the step reads it back and compares it with the kit's netlist as an LVS run would: the same ports in the same order, and the same devices by model, W and L. A difference stops the step with an error that names the first device of the written file that differs, and the file is removed so that no later step can take it. Because the comparison reads the written file, it catches a fault in the step's own writer as well as one in Magic's output. It does not compare the wiring between devices, which signoff's `arcs` check covers by simulating its own extraction. `python -m osocvgen.extract CELL ...` runs the step and the comparison alone.

| cell | devices | capacitors | capacitance, fF | kit median, plain | kit median, extracted |
|---|---|---|---|---|---|
| clkinv_8 | 20 | 15 | 7.539 | 17.8 % (-17.8 %) | 8.7 % (-8.7 %) |
| mux2i_2 | 18 | 68 | 6.727 | 22.9 % (-22.9 %) | 11.9 % (-11.1 %) |
| a2bb2o_1 | 12 | 61 | 5.124 | 17.8 % (-17.8 %) | 10.4 % (+8.7 %) |
| o311ai_4 | 40 | 69 | 13.032 | 29.9 % (-29.9 %) | 18.7 % (-18.6 %), left out |
| nand2_1 | 4 | 23 | 1.974 | 7.3 % (+0.7 %) | 7.9 % (+7.6 %) |
| buf_1 | 4 | 21 | 2.034 | 12.2 % (-6.9 %) | 10.1 % (+10.1 %) |
| ebufn_2 | 12 | 49 | 6.123 | 6.3 % (-4.0 %) | 11.8 % (+11.8 %) |
| fa_1 | 28 | 86 | 12.443 | - | 8.2 % (+6.7 %) |

The kit median is the median of the absolute error of every delay and transition entry against the kit's tt table of the same arc, with the signed median in parentheses. The plain figures come from signoff on the clean CI clone of commit f663e1e, whose libraries were those of the release pass on b2ce7dd. fa_1 was already extracted there. The extracted figures come from signoff on commit 7951bcf, with o311ai_4's row taken out of `signoff/pending` for that run so that all eight cells were in the library. signoff extracts every layout on its own (`parasitics = "c"` in `[library]` of `signoff/osocvgen.toml`), so its `arcs` check compares every table with a netlist that the project did not make. In that run signoff's netlists held the same devices and capacitors as the project's, with the same totals, and every delay and slew item of `arcs` passed. No cell is ever pointed at the project's own netlist with `netlist =`, because `arcs` would then compare the tables with the netlist that made them.

signoff's `reference` judges the pooled extracted median against 10 %. With all eight cells it came to 10.70 %, so o311ai_4, the furthest cell, is left out of the library. It stands in `signoff/pending` as `osocvgen:liberty:sky130_fd_sc_hd__o311ai_4/tt/present` with its figures, and without it the pool came to 9.21 % over 7675 entries, which passes. With ebufn_2 left out as well (see Three-state outputs) the pool of the six cells in the library came to 9.19 % over 7293 entries in the clean-clone CI run on commit f9511cf, mux2i_2 the furthest at 11.9 %. A cell listed that way is still characterised when a run chooses it, but its file goes to `build/left_out/tt/` and it stays out of the merged library, the Verilog models, the map designs, the path list, the Monte Carlo release and the side files. It remains listed until it passes. `reports/kit-correlation-tt.md` gives each cell's medians by table kind, plain and extracted, shows where on the grid the two furthest cells miss, and gives the result of a second simulation that tests one cause of o311ai_4's fast fall tables.

Extraction adds 2.0 to 13.0 fF of wiring capacitance to a cell, so every cell became slower, and every cell but nand2_1 and ebufn_2 came nearer the kit. The plain ebufn_2 and nand2_1 already lay within 7.3 %, and the added wiring capacitance takes them past the kit by 7.6 % to 11.8 %. Extraction is one method for every cell, capacitance only, and no cell gets a method of its own to come nearer the kit, because that would tune the library to its reference.

fa_1's file has 18 timing groups, because no two side states agree within the merge rule, and it needed no refinement round. It comes to 44129 bytes. The writer puts the table rows near the left margin, because with the rows indented like the rest of the file fa_1 came to 49169 bytes. The extracted fa_1's SUM output ends its falling edge about 530 ps after the input at the lightest load. The arc decks stop a fixed time after the edge, so fa_1 gets a longer settle floor (`[settle_floor_ps]` in the configuration, 250 ps where the other cells use 100 ps).

The planted carry fault doubles the channel length of the five PMOS devices that pull up fa_1's internal carry node, in the extraction step's writer. The step's own device comparison stops it: `python -m osocvgen.extract sky130_fd_sc_hd__fa_1` on the faulted copy fails and names X5, the first of the five, with L 0.3 um where the kit has 0.15 um, so nothing is characterised. Before that comparison existed, the fault was an `arcs` fault. In signoff's fault run on commit d61b1f4, 36 of the faulted fa_1's `arcs` items failed against signoff's own, unfaulted extraction, with delays and slews 6.1 % to 58.3 % above ngspice.

### Verilog models

`build/verilog/CELL.v` holds the cell's function as an `assign` and a `specify` block with one path for each timing group of the Liberty file. A three-state output is `assign Z = (TE_B) ? 1'bz : (A);`, and its enable and disable groups become one path with six delays (01, 10, 0z, z1, 1z, z0). z1 and z0 come from the enable tables and 0z and 1z from the disable tables. TE_B cannot move Z between 0 and 1, so 01 and 10 repeat z1 and z0. A group with a `when` becomes a state-dependent path (`if (!S&!A1) (A0 -=> Y) = (rise, fall);`). The delays are the group's `cell_rise` and `cell_fall`, looked up with the project's bilinear lookup in the written tt Liberty at an input slew of 40 ps and a load of 6 fF, and written with four significant digits in the Liberty time unit. The file's header comment states the reference point. The `timescale` precision is 1 fs, so a simulator keeps every written digit. Icarus Verilog applies the specify delays only with `-gspecify`. signoff's `logic` check simulates these models through every input vector, and its `liberty` check holds every specify delay inside the Liberty tables' range.

### Mapped designs and SDF

`designs/` holds five combinational designs: a four-bit ripple adder (`adder4`), a four-to-one multiplexer tree (`mux4`), a three-state bus driver (`bus_driver`), a structural chain of every library cell (`cell_chain`) and a structural clkinv_8 that drives four clkinv_8 (`clkinv_fanout`). ABC never picks fa_1 (a cell with two outputs), and the other designs use only clkinv_8, nand2_1, mux2i_2 and ebufn_2, so `cell_chain` instantiates all eight cells to bring every cell's arcs into an SDF. `make map` runs Yosys on each design and on each library of the corner in `build/lib/` (`read_liberty -lib`, `tribuf`, `synth -flatten`, `abc -liberty`) and writes `build/map/DESIGN.v`. ABC never picks a three-state cell, so `tcl/tbuf_map.v` places ebufn_2 for each three-state buffer. Icarus Verilog then simulates every input vector of the design against the mapped netlist with the cells' Verilog models. OpenSTA reads the merged library and the netlist, applies `tcl/design_constraints.tcl` (a 40 ps input transition on every input and 6 fF on every output), and writes `build/sdf/DESIGN.sdf` with `write_sdf -digits 6`, because the default three decimals in ns move a path by up to 0.5 ps an arc (case R8 of the design review).

A second OpenSTA run reports the worst max and min path to every output, reads the SDF and reports them again. The read-back passes when every line of that run's log is an expected report line and every arrival moves by 0.1 ps or less. The step fails on a Yosys or ABC error, a cell that is not in the library, an internal cell left in the netlist, a design that maps to no cell, a mismatch in the simulation, or any unexpected line of an OpenSTA log. It prints both arrivals of every design, and `build/map/map_tt.json` keeps them with the tool versions.

| design | cells | max path before and after `read_sdf`, ps | annotated cell arcs |
|---|---|---|---|
| adder4 | clkinv_8 x20, nand2_1 x28 | 1777.788, 1777.789 | 76 of 76 |
| mux4 | mux2i_2 x3 | 275.712, 275.712 | 18 of 18 |
| clkinv_fanout | clkinv_8 x5 | 129.346, 129.346 | 5 of 5 |
| bus_driver | not mapped, ebufn_2 is left out | - | - |
| cell_chain | not mapped, ebufn_2 and o311ai_4 are left out | - | - |

These figures come from `make map` on commit bb7ad72. A design whose mapping needs a cell that the library lacks is not mapped, when `signoff/pending` lists the cell as left out, whether the design instantiates the cell (`cell_chain`) or Yosys's techmap places it (`bus_driver`, whose three-state buffers become ebufn_2). The step prints the design with the row, and the views and design path checks read that from `build/map/map_tt.json` and name the row when they skip the design. So a2bb2o_1, buf_1 and fa_1 reach the views check through their specify blocks only, and the path check times them in OpenSTA. OpenSTA 3.1.0 writes one `IOPATH TE_B Z` for ebufn_2 with the enable delays only, and an SDF reader would take them for 0Z and 1Z too. The map step therefore completes each such IOPATH to six values (01, 10, 0Z, Z1, 1Z, Z0), in the order of the specify block. Z1 and Z0 are OpenSTA's own values, and 01 and 10 repeat them. 0Z and 1Z are OpenSTA's delay calculation of the instance's three_state_disable arc, 0Z from cell_rise and 1Z from cell_fall, printed by `tcl/dcalc.tcl` with nine decimals and rounded once to six. Min and max are kept as calculated, so min can lie above max where the disable delay falls with slew. One comment line after the header names the completed IOPATHs. The step fails when such an IOPATH is not in OpenSTA's two-value form or a disable arc has no calculated delay, and the read-back fails when any cell arc stays unannotated. A design that needs a cell that the library does not hold fails the step unless `signoff/pending` lists the cell as left out of the library (`osocvgen:liberty:CELL/tt/present`).

### Views agree

`make views` (`osocvgen/qa/views_agree.py`) holds the three views to each other. For each design in `build/sdf/` it runs OpenSTA once with `tcl/dcalc.tcl`, which applies the same constraints and prints OpenSTA's delay calculation for every arc of every instance with the input slew, the load and the timing group's `when`. Each IOPATH value (min and max, rise and fall) is matched to exactly one Liberty timing group by its pins and `sdf_cond`, and to exactly one calculated arc. The project's bilinear lookup of that group's table, taken over every slew and load that round to the printed ones, must hold the SDF value within half a unit of its sixth decimal plus OpenSTA's single-precision error (8 units in the last place of the table's largest value, because OpenSTA interpolates in 32-bit floats). OpenSTA's own delay must equal the SDF value within both roundings. For every `build/verilog/CELL.v`, each specify delay must equal the lookup at 40 ps and 6 fF within half a unit of its fourth significant digit, and every timing group must have exactly one path. A six-value IOPATH is accepted only without a COND, for a pin pair with one enable and one disable group, and with the map step's one comment line, which must name exactly the completed IOPATHs. Its 0Z and 1Z are judged against the disable group's tables by the same rule as every value, and its 01 and 10 must repeat Z1 and Z0 exactly. A timing group without an IOPATH, a missing instance, cell, pin or COND, a value with fewer than six decimals, a non-zero INTERCONNECT or a line that the readers do not understand fails the check.

| view | values compared | worst difference | bound |
|---|---|---|---|
| SDF of the three mapped designs | 396 | 0.91 of the bound (adder4, clkinv_8 A to Y rise) | half a unit of the sixth decimal in ns, plus OpenSTA's rounding |
| specify blocks of the six cells in the library | 72 | 0.99 of the bound (fa_1, 0.0496 ps) | half a unit of the fourth significant digit |

The figures come from `make views` on commit bb7ad72. No mapped design holds a three-state cell while ebufn_2 is left out, so the six-value IOPATHs are held to the disable tables only by the unit tests, in `tests/test_map.py` on a copy of the library with the left-out ebufn_2 added and in `tests/test_views_agree.py` on a hand-written library. The specify part is judged only at the `[verilog]` corner. `tests/test_views_agree.py` holds the check to cases one unit past the rounding in both directions, swapped rise and fall, swapped CONDs, instances missing on either side, garbled or missing files, and one SDF value worked by hand.

### Three-stage paths

`make paths` (`osocvgen/qa/paths.py`) times each chain of `[[path]]` in `config/library.toml` with OpenSTA on the merged library and with one ngspice run of the same three cells (`osocvgen/decks/path.sp.j2`), for a rising and a falling input. Each stage's output drives the next stage's input pin, every stage is its cell's Magic extraction, and the deck includes one trimmed model copy for its set of cells. The ngspice input is a straight ramp with OpenSTA's input transition, the final load is an ideal capacitor of the same value, and the side inputs are tied by DC sources. OpenSTA holds the side inputs by `set_case_analysis` and also disables their arcs with `set_disable_timing`, because OpenSTA 3.1.0 otherwise passes on the largest slew over every arc into a pin, held arcs included (case R59 of the design review). The check fails when OpenSTA's path delay differs from ngspice's by more than 10 % on any chain and edge. This is an accuracy gate, so a miss fails CI and never stands in `signoff/pending`.

The check times the cells that the corner's library holds, which are the configured cells less those that `signoff/pending` lists as left out (`osocvgen:liberty:CELL/tt/present`). It prints each skipped cell with its row, and a stage that names one is an error that gives the chain, the stage and the row. A configured cell that is missing from the merged library without such a row still fails. At tt o311ai_4 and ebufn_2 are left out, so the list holds chains of the other six cells only.

Before it times anything, the check proves that the list makes every cell of the library a middle stage, covers every side state that a written `when` allows, and has input slews and final loads in the first, a middle and the last interval of the written tables. It also proves that each OpenSTA stage delay is the lookup of that stage's own timing group at the printed slew and load. `python -m osocvgen.qa.path_list` writes the list from the merged library, leaving out the same cells, and prints it. When a cell leaves the library or returns to it, you put its output in place of the `[[path]]` tables. Enable and disable arcs are no stage, because a disabled output cannot drive the next stage.

| chains | chain edges | worst error | mean error | decks |
|---|---|---|---|---|
| 14 | 28 | +4.09 % (path03, rising input) | +0.42 % | 28, 80 CPU-s in ngspice |

`python -m osocvgen.qa.paths_report --corner tt` writes `reports/paths-tt.md`, which gives every chain and edge and splits each error into slew propagation, table and pin capacitance from a second ngspice run with ideal capacitors in place of the next stages' pins. The figures above come from that report, on commit 1d6c296. OpenSTA lies above ngspice on 21 chain edges and below it on 7, and the capacitance term is +0.68 % on average. path03 rise, the worst, splits into +2.32 % of slew propagation and +1.65 % of table error, and its largest single term is the table of its second stage (+14.91 ps). `tests/test_paths.py` holds one two-stage path on a hand-written library to the sum of its two table lookups, worked by hand at the propagated slew and the written pin capacitance.

### Design paths

The three-stage chains hold each stage's side inputs apart from the path, so they do not show what a longer path through a mapped design does, where one cell drives the next through many stages. `config/design_paths.toml` lists paths through the designs as `make map` maps them, each from one input bit to one output bit with every other input bit held at a level that lets the toggling bit through, and `make paths` times them with `osocvgen/qa/design_paths.py` after the chains.

OpenSTA reads the merged library and the mapped netlist, applies `tcl/design_constraints.tcl` and holds the other inputs by `set_case_analysis` alone, as a user of the library would, and reports the max and the min path for a rising and a falling input (`tcl/design_paths.tcl`). ngspice runs the same netlist once for each input edge (`osocvgen/decks/design_path.sp.j2`). Every cell is its Magic extraction, the toggling input is a straight ramp with the constraints' input transition, the held inputs are DC sources, and every output carries an ideal capacitor of the constraints' load. The delay runs from the input's threshold crossing to the output's last crossing, and the output must start and settle at the rails that the row's sense gives. OpenSTA's max and min must each lie within 10 % of ngspice. This is an accuracy gate, so a miss fails CI and never stands in `signoff/pending`.

| row | from | to | held inputs |
|---|---|---|---|
| adder4_a0_cout | a[0] | cout | a[3:1] high, b[3:1] low, b[0] high, cin low |
| adder4_a0_sum3 | a[0] | sum[3] | as adder4_a0_cout |
| adder4_cin_cout | cin | cout | a high, b low |
| adder4_cin_sum3 | cin | sum[3] | as adder4_cin_cout |
| adder4_cin_sum0 | cin | sum[0] | as adder4_cin_cout |
| bus_driver_a0_bus0 | a[0] | bus[0] | enable high, a[3:1] low, b low |
| clkinv_fanout_in_y0 | in | y0 | none |
| clkinv_fanout_in_y0_light | in | y0 | none, 0.5 fF on every output |

In the adder4 cout and sum[3] rows the carry ripples through all four bits: cout follows the toggling input through 8 stages and sum[3] inverts it through 9. sum[0] inverts cin through 3 stages, where nand2_1 drives clkinv_8 A. The bus_driver row runs through ebufn_2 A to Z. In clkinv_fanout, `in` drives one clkinv_8 whose output drives the A pins of four clkinv_8, the ordinary use of a clock inverter. A row may set its own load on every output with `set_load` (library units), which OpenSTA and the deck both take in place of the constraints' load, as the light row does. A row whose design is not mapped, because a cell that it needs is left out of the library, is printed with the cell's pending row and not timed, and the check fails when no row is timed at all. While ebufn_2 is left out, the bus_driver row is not timed, and its last figures stand in ebufn_2's pending row (see Three-state outputs).

| row | input | OpenSTA max, ps | OpenSTA min, ps | ngspice, ps | error max | error min |
|---|---|---|---|---|---|---|
| adder4_a0_cout | rise | 1276.72 | 1208.93 | 1305.71 | -2.22 % | -7.41 % |
| adder4_a0_cout | fall | 1056.30 | 1046.74 | 1117.15 | -5.45 % | -6.30 % |
| adder4_a0_sum3 | rise | 1457.65 | 1389.71 | 1482.01 | -1.64 % | -6.23 % |
| adder4_a0_sum3 | fall | 1196.34 | 1185.98 | 1249.37 | -4.24 % | -5.07 % |
| adder4_cin_cout | rise | 1284.28 | 1216.44 | 1314.93 | -2.33 % | -7.49 % |
| adder4_cin_cout | fall | 1056.91 | 1047.73 | 1118.75 | -5.53 % | -6.35 % |
| adder4_cin_sum3 | rise | 1465.21 | 1397.22 | 1491.23 | -1.75 % | -6.30 % |
| adder4_cin_sum3 | fall | 1196.94 | 1186.97 | 1250.96 | -4.32 % | -5.12 % |
| adder4_cin_sum0 | rise | 331.33 | 330.64 | 329.37 | +0.59 % | +0.39 % |
| adder4_cin_sum0 | fall | 292.70 | 289.79 | 278.76 | +5.00 % | +3.96 % |
| clkinv_fanout_in_y0 | rise | 124.63 | 124.63 | 118.15 | +5.48 % | +5.48 % |
| clkinv_fanout_in_y0 | fall | 129.35 | 129.35 | 124.17 | +4.16 % | +4.16 % |
| clkinv_fanout_in_y0_light | rise | 118.00 | 118.00 | 110.71 | +6.58 % | +6.58 % |
| clkinv_fanout_in_y0_light | fall | 121.60 | 121.60 | 116.82 | +4.09 % | +4.09 % |

The figures come from `python -m osocvgen.qa.design_paths --corner tt` on commit bb7ad72. On a rising input of the carry rows OpenSTA's min lies about 5 % below its max, and those comparisons have the least margin. The clkinv_fanout rows come out slow, and the adder4 carry rows fast (see Pin capacitance). `tests/test_design_paths.py` holds the row reader, the constraints reader, the report parser and the netlist builder to good and garbled inputs, and runs a clkinv_8, nand2_1 and clkinv_8 design whose deck must give the delay of the same chain in the three-stage path deck within 0.5 %.

### Monte Carlo chains

Variation comes from the kit's mismatch models, the `tt_mm` section of the combined library with `MC_MM_SWITCH=1`, which draw a threshold shift for every transistor instance. The kit step cuts a trimmed copy of that section for each cell (`build/kit/models/tt_mm/CELL.spice`) in the same way as the nominal one, and `tests/test_montecarlo.py` holds it to the whole library within 0.01 % on one mismatch deck for each device and size bin, with the same `.option seed`.

A sample is one deck from `osocvgen/decks/chain.sp.j2` with its own seed. The chain is a pre-driver, a driver stage, eight measured stages, a load stage and one more copy that loads the load stage, all copies of the cell with the side inputs tied as the arc's `when` says. The arc's pin of each stage is driven by the output of the stage before it. The pre-driver and the last copy give stages 1 and 8 the same input and load as the stages between them. One pulse into the pre-driver, a 40 ps ramp up and, a half period later, down, launches both edges, and each half period lets the whole chain settle.

The half period and the tail are whole multiples of 100 ps so that a small change of a nominal delay leaves the deck text, its cache key and the samples alone. A change of 0.1 ps to a stage delay would otherwise move the half period by about 1 ps, which moves second-edge delays by up to 0.05 ps and can change a written value's last digit. Every deck of an arc takes the main chain's half period, because a single-stage deck on a half period of its own five copies moved mux2i_2 A0 to Y's second-edge delay by 0.2 ps against the chain's (case R44 of the design review). A deck whose last stage has not settled to within 2 % of its rail before the next edge, or at the end, fails.

| quantity | definition |
|---|---|
| depth n delay | from the driver stage's output crossing `input_threshold_pct_*` to the output of measured stage n crossing `output_threshold_pct_*`, for n from 1 to 8 |
| edge | the output edge of measured stage 1. In the chain of an inverting arc the stages alternate, so the rise table at depth 2 also holds a falling stage |
| late derate | (mean + 3 sigma) / mean of the depth-n delay over the samples, sigma with n - 1 |
| early derate | (mean - 3 sigma) / mean, from the same samples |
| POCV coefficient | sigma / mean of the depth-1 delay |
| seed | the run's base in `[seeds]` plus the sample index, below `span`, so that the ranges of the main run (1000), the sigma run (500000) and the replay (900000) cannot overlap |
| half period | the delay of the arc's written timing group at twice the input slew and twice the pin's written capacitance, once for each of the main chain's twelve copies, rounded up to a whole 100 ps. The written tables are read from the merged library, so CI and a release time a released cell's decks alike. The single-stage and replay decks of the arc take the same half period |
| tail | the run ends this long after the second edge: the nominal delay once for each copy in the deck, rounded up to a whole 100 ps, at most a half period |
| simulator options | `method=gear reltol=1e-4 trtol=0.15` and a largest step of 20 ps (`[montecarlo] trtol` and `max_step_ps`, from the settings study below) |

A measure that does not trigger, a last stage that has not settled before the next edge, a delay that is not positive or an ngspice error fails the sample with a message that names the cell, the arc, the seed and the depth, and the run stops. No sample is dropped or replaced. Every delay of every sample goes to `build/montecarlo/tt/CELL.csv` (columns `cell`, `arc`, `run`, `edge`, `depth`, `seed`, `delay`, the delay in seconds), and every figure after it is computed from that file. A mean that is not positive is an error, because no ratio is taken of it.

The depth-1 check (`osocvgen/qa/depth_one.py`) holds the chain's depth-1 delays against two other sets. The first is the arc's single stage in a deck of its own (`osocvgen/decks/single_stage.sp.j2`, the pre-driver, the driver, the measured stage, the load stage and its load), the 200 samples of the sigma run below, which catches a depth that spans more than one cell. The second is stage 3 of the same chains (the depth-3 delay less the depth-2 delay), which drives the same output edge as stage 1 and is driven through two measured stages, which catches a stage 1 whose input is cleaner or rougher than the chain's. The mean and the sigma of each pair must agree within k times the combined sampling error of the two sets. The sampling error of a mean is sigma / sqrt(n) and that of a sigma is sigma sqrt((K - 1) / (4 n)). K is one kurtosis per arc class (inverting or non-inverting) and run (chain depth 1, single stage, stage 3), the greatest over the class's sets and never above 4, as in the sigma check below. A set whose own kurtosis passes the run's outlier limit (see Outlier limit below) fails until its outliers are explained. k is set so that the chance of any false failure over the run's comparisons would be 1 % for normal samples with a known kurtosis (3.53 for the 24 comparisons of the CI sample). Of 3000 simulated clean runs of the CI sample, 0.93 % failed (`tests/test_depth_one_rate.py`). The check prints the bound of each class once, as a share of sigma, with the counts, the kurtosis of both runs and k, and `build/qa/depth_one_tt.json` keeps these figures and the limits. A listed miss of the check stands in `signoff/pending` as `own:depth_one:CELL/PIN->OUT/WHEN/EDGE/AGAINST/CORNER`, with `AGAINST` either `single` or `stage3`, and does not fail CI.

ebufn_2's enable and disable arcs have no working chain, because a disabled Z rests near its driven level. Each of their samples is one stage from `osocvgen/decks/three_state_stage.sp.j2`. Two copies of ebufn_2 used as buffers drive TE_B, and Z starts at the other rail (enable) or is pulled towards it through 100 kOhm and ends at a 10 % departure (disable), as in the nominal decks. Each such arc has the one edge that its side state gives. Such an arc runs 800 single stages, and depth n of sample i is the sum of stage samples i n to i n + n - 1, so that no stage sample serves twice within a depth and each depth has 100 samples. The side files mark the arc as composed and say that the correlation of neighbouring stages, which a real chain has, is not modelled. The depth-1 check does not apply to them, because their depth 1 is the single-stage deck itself.

### AOCV and POCV files

`python -m osocvgen.ocv` writes one AOCV file and one POCV file for each cell with a samples file, from the stored samples alone, through the Jinja2 templates `osocvgen/templates/cell.aocv.j2` and `cell.pocv.j2`. Each file is written whole and then moved into place, and a file over 50 KB is refused. Values have four significant digits.

| file | content |
|---|---|
| `build/aocv/tt/CELL.aocv` | four `lib_cell` tables (late and early, rise and fall) against depth 1 to 8, each the worst over the arcs run: the greatest late and the least early derate at each depth. Then every arc's tables as comment lines, `# arc A0->Y when !A1&!S rise late: 1.035 1.068 ...` |
| `build/pocv/tt/CELL.pocv` | two `lib_cell` coefficients (rise and fall), each the greatest over the arcs, with `ocvm_type: pocvm`. Then every arc's coefficient per edge as a comment line |

A tool that reads these blocks applies the cell's worst arc to every arc of the cell. On mux2i_2 the readable fall coefficient comes from A1 to Y and is 2.4 times that of S to Y with A0 high in the committed `lib/tt/sky130_fd_sc_hd__mux2i_2.pocv`, so your own OCV code should read the arc lines where it models arcs apart.

The header comment of each file names the samples file, the sample count, the seeds, the definition of depth and edge, and how many of the cell's arcs were run. In CI that is the CI sample only, so mux2i_2's files cover 2 of its 6 arcs and its `lib_cell` tables are the worst over those two. The blocks follow the `key: value` layout of the AOCV and POCV side files that commercial STA tools read. The arc tables are comment lines, so that a reader of that layout finds one set of tables per cell. No tool on this machine reads either file. OpenSTA 3.1.0 has no AOCV or POCV command and offers only flat derates through `set_timing_derate`, so the project's own reader, `osocvgen/qa/side_files.py`, is the only one that has parsed them, and it fails on any line it cannot parse.

`make check` runs two checks on the written tables, and then the sigma check and the replay below.

| check | module | bound |
|---|---|---|
| derate invariants | `osocvgen/qa/derate_invariants.py` | every late derate at least 1 and every early one at most 1, in every table of every AOCV file |
| derate tables | `osocvgen/qa/derate_tables.py` | every written AOCV and POCV entry, `lib_cell` and arc, equal to the one recomputed from the samples file within half a unit of its fourth digit, and no table missing or extra |

Both fail on a missing, garbled or unparsed file or row. Swapping late and early breaks both checks. Reversing the depth order keeps every late derate above 1, so only the table check catches it. A shape rule on derate against depth is not used, because in an inverting chain the two edges alternate and a clean table can rise from depth 1 to 2 (mux2i_2 A0 rise late goes from 1.037 to 1.061 in the AOCV file of the run named in `reports/montecarlo-tt.md`).

`python -m osocvgen.qa.plots` draws late and early derate against depth for each arc in `build/plots/`, and `python -m osocvgen.qa.montecarlo_report` writes `reports/montecarlo-tt.md` with the POCV coefficients, the depth-1 and depth-8 derates, the depth-1 check, the sigma check and the replay of the CI sample, naming its run.

### Sigma check and depth-4 replay

Two more runs of every arc prove the written values against ngspice on seeds of their own. Both are part of the Monte Carlo step and go to the same samples file, with `run` set to `sigma` or `replay`.

| run | decks | samples per arc | seeds |
|---|---|---|---|
| main | chains of depth 8 | 100 | 1000 + i |
| sigma | the single-stage deck (depth 1), or the three-state stage deck of an enable or disable arc | 200 | 500000 + i |
| replay | chains of depth 4, or 400 three-state stages summed in disjoint groups of 4 for a composed arc | 100 | 900000 + i |

The sigma run uses the single-stage deck and not the chain because the POCV coefficient is a depth-1 figure, and the depth-1 check holds that deck to the chain's stage 1. 200 chains of depth 8 would cost about four times as much CPU time as 200 single stages (see the design review, case R29).

The sigma check (`osocvgen/qa/sigma_check.py`) reads each arc line of the written POCV file and compares the coefficient with sigma / mean of the sigma run. The bound is

    bound = k sqrt((c_main r_main)^2 + (c_sigma r_sigma)^2),   r = sqrt((K - 1) / (4 n))

where c is each run's coefficient from its samples, r is the relative sampling error of sigma at n samples, and K is one kurtosis per arc class and run: the greatest over the class's depth-1 sample sets, never above 4. Half a unit of the written coefficient's last digit is added. The classes are inverting, non-inverting and three-state arcs. A sample set whose own kurtosis passes the run's outlier limit fails its arc and edge until its outliers are explained. k = norm.isf(0.01 / 2m) keeps the chance of any false failure over the m comparisons of a run at 1 %, which gives 3.14 for the CI sample's 6. At kurtosis 3, r is 7.1 % at 100 samples and 5.0 % at 200, so the bound of a class is k times 8.7 %, about 27 % of the coefficient. The check prints the bound of each class once, as a share of the coefficient, with the counts, the kurtosis of both runs and k. A coefficient written twice too large lies about 100 % off and fails, while one about 30 % too large can pass. With the fault's patch applied to the writer, the least ratio of difference to bound on the CI sample was 2.56 (clkinv_8 A to Y fall), on the samples of the run named in `reports/montecarlo-tt.md`.

The replay (`osocvgen/qa/derate_replay.py`) reads the depth-4 entries of every arc line of the written AOCV file, late and early, and compares each with (mean +- 3 sigma) / mean of the replay run at depth 4. The bound is k times the root sum of both runs' sampling errors of that derate, plus half a unit of the written value's last digit, with k set for the 12 comparisons of the CI sample (3.34) and the kurtosis taken per arc class and run over the depth-4 sets, as in the sigma check. The sampling error follows from the derate D = 1 +- 3 s / m of the sample mean m and sigma s. With v = sigma / mean, skewness g and kurtosis K of the delay, the sample statistics at n samples have, to first order,

| statistic | value |
|---|---|
| var(m) | sigma^2 / n |
| var(s) | sigma^2 (K - 1) / (4 n) |
| cov(m, s) | g sigma^2 / (2 n) |

The derivative of s / m is 1 / mean in s and -sigma / mean^2 in m, so

    var(s / m) = v^2 ((K - 1) / (4 n) + v^2 / n - g v / n)
    error of D = 3 v sqrt((K - 1) / (4 n) + v^2 / n - g v / n)

for the late and the early derate alike. Together the second and third terms moved the variance by less than 1 % on every depth-4 set of the CI sample in the run named in `reports/montecarlo-tt.md`, but they are kept. K is the class's kurtosis capped at 4, and a set whose own kurtosis passes the outlier limit fails. `tests/test_variation_checks.py` holds this error to the spread of 8000 bootstrap resamples of one gamma-distributed set within 4 %, on a set with v = 0.36, where the two smaller terms move the error by 15 %, and on one with v = 0.02.

A late derate minus 1 equals 1 minus the early derate of the same samples, so each arc's two replay comparisons carry one statistic, and counting both in m makes k a little larger than needed. Of 3000 simulated clean CI runs of normal samples, 1.03 % failed the sigma check and 0.37 % the replay, against the 1 % that k is set for. With skewness 0.4, 1.57 % failed the sigma check, 0.80 % on the bound alone and 0.70 % on the outlier limits alone, because k and the limits are each set for 1 % of runs. `tests/test_variation_rates.py` keeps both sigma check rates as listed misses.

A path sigma summed from the POCV coefficients treats the stages as independent. In a chain they are not, because a slow stage also slows the edge into the next one, so the report sets the root sum of the stage sigmas from the coefficients against the chain's own sigma at depth 8. On the CI sample the chain's sigma was up to 1.38 times that sum (clkinv_8 fall), so a path sigma built from the POCV file is optimistic by up to that factor. The AOCV derates come from the chains and hold the correlation.

An arc outside the CI sample that misses either check stands in `signoff/pending` with its figures, as `own:sigma_check:CELL/PIN->OUT/WHEN/EDGE/CORNER` or `own:derate_replay:CELL/PIN->OUT/WHEN/EDGE/late/CORNER` (three-state arcs add `enable` or `disable` after `WHEN`). Because the `lib_cell` entries must cover every arc of the cell, `python -m osocvgen.ocv` holds back both side files of a cell that has such a row, or a row of the depth-1 check, whose single-stage deck the sigma check trusts. The checks then judge the cell's arcs on their recomputed values and report them as held back. A listed arc that passes fails the check until its row is removed, and a miss on a CI sample arc fails CI whether it is listed or not. The fault `sigma_doubled` (`tests/faults/sigma_doubled.patch`) doubles every coefficient in the POCV writer, and signoff requires the sigma check to fail on the files that it writes.

### Outlier limit

One far sample lifts a set's sigma and its kurtosis together, and the cap of 4 keeps it from widening the bound. Each sample set is therefore also judged on its own. A set whose kurtosis (m4 / m2^2, the biased sample figure) passes the run's limit for its size fails its arc and edge, with a message that names the kurtosis and the limit, until its outliers are explained. The depth-1 check, the sigma check and the replay count the same sets over every samples file of the corner (`build/montecarlo/tt/*.csv`), so all three use the same limits.

| arc | sets of the main run's size (100) | sets of the sigma run's size (200) |
|---|---|---|
| plain arc, each edge | main depth 1, main stage 3, main depth 4, replay depth 4 | sigma run |
| composed three-state arc | main depth 1, main depth 4, replay depth 4 | sigma run |

With N sets in the run, each set may pass its limit by chance with p = 0.01 / N, so that clean sets fail at most 1 % of runs. The limit for n samples is the (1 - p) quantile of the kurtosis of clean lognormal sets of n samples with skewness 0.4, the largest skewness of the stored sets. `derates.simulated_limit` estimates it from 500,000 simulated sets with a fixed seed. A kurtosis that rare comes from one far sample, which plain draws seldom hold, so half of the simulated sets get one sample moved 4.5 log sigmas up, and each set is weighted by its density among clean sets over its density as drawn. Between seeds, the release limit for sets of 100 moved by 0.035 (standard deviation), where 2,000,000 plain draws moved it by 0.3. The limits of a run take about 9 s on 2 cores, and each is kept in `build/qa/kurtosis_limit_SIZE_SETS_HASH.json`, named by its inputs. Each check prints them.

| run | sets of 100 | sets of 200 | limit for 100 | limit for 200 |
|---|---|---|---|---|
| CI sample | 24 | 6 | 9.77 | 8.15 |
| release of the six cells in the library | 320 | 80 | 13.90 | 11.47 |
| release of all eight cells | 476 | 120 | 14.57 | 12.06 |

`tests/test_kurtosis_limit.py` holds the limits to a plain simulation of its own. 1.10 % of 20,000 clean CI runs and 1.10 % of 2000 clean release runs of all eight cells failed, both within three standard errors of 1 %. One sample 8 sigma from the mean of 99 clean samples (in their own sigma) lifts the kurtosis to 15.8 or more in every one of 20,000 sets, past the limits of both runs. One sample 7 sigma out lifts sigma 1.22 times and the kurtosis to about 12. It fails the CI sample's limit but passes a release run's in 99.9 % of sets, and the test that asks for it to fail there is a listed miss, because a limit that caught it would fail more than 1 % of clean release runs.

### Monte Carlo runs

| run | command | arcs | decks |
|---|---|---|---|
| CI sample | `make montecarlo` (part of `make`) | clkinv_8 A to Y, mux2i_2 A0 to Y with S and A1 low, buf_1 A to X (`[ci] montecarlo_arcs`) | 100 chains of depth 8, 200 single stages and 100 chains of depth 4 for each arc |
| release | `make release` | every arc of every configured cell that is not left out of the library, 40 in all at tt (62 with o311ai_4 and ebufn_2, whose four enable and disable arcs are composed) | as in CI for each arc, and 800, 200 and 400 single stages for each composed arc |

`make release` runs the same steps and checks on every arc, then writes the release record and copies the side files into `lib/tt/` (see Release record). `python -m osocvgen.montecarlo --all CELL ...` runs every arc of the named cells only, in the order given. The last run's samples replace the files of the one before it, and a cell that the run did not hold loses its samples and side files. The Monte Carlo step writes `build/montecarlo/tt/run.json` with the decks, the CPU time of each run and the deck hashes of every arc. The pool stores each deck's CPU time beside its cache entry, so a run that takes most decks from the cache still reports what they cost when they were simulated. A release is cut only when `signoff/pending` is empty and `signoff run --release` ends `SIGNOFF PASS`.

A release takes longer than one working session on this host: one deck of each run of every arc outside the CI cells scaled to about 39 CPU-hours (case R45 of the design review). Because every deck is cached, you can stop a release and start it again, and it goes on where it stopped. It runs the cells in the order of `[montecarlo] release_order` (the CI sample's cells, the cheap cells, o311ai_4 and fa_1), so that whole cells finish early and a release that stops after the CI sample's cells can still write its record. A cell that no release has run whole stands in `signoff/pending` as `plan:montecarlo_release:CELL/tt`, and `make release RELEASE_CELLS="..."` then runs the release steps on the cells that were run whole, which the record holds. A cell left out of the library (`osocvgen:liberty:CELL/tt/present`) is skipped: `--all` without names runs the release order less those cells and prints each with its row, naming one is an error, and the side files, the derate checks and the record hold nothing of it.

The release now committed was made on commit af27ed2, which writes each pin capacitance as the voltage-weighted value. The half period of a deck follows the stage delay at twice the written pin capacitance, and no Monte Carlo deck of the release came from the cache. `python -m osocvgen.montecarlo --corner tt --all` simulated all 16000 decks of the six cells in the library on 8 workers in 63.2 minutes wall (29909.8 CPU-seconds in ngspice, 8.3 CPU-hours), and `make release` then wrote the records and the side files. `reports/montecarlo-tt.md` comes from its samples and gives each check's worst ratio to its bound per arc class.

The release on the plain netlists ran from an empty cache on this host in 19.2 CPU-hours for all eight cells (9.0 for the seven plain cells and 10.2 for fa_1), with its release pass on commit b2ce7dd.

### Settings study

`bench/montecarlo_settings.py` chose the chain, single-stage and replay decks' integration settings. It ran the decks of the three arcs that were the CI sample at the time (clkinv_8 A to Y, mux2i_2 A0 to Y and mux2i_2 S to Y) on the flow's own seeds with the present settings and with each candidate, so that every pair shares its mismatch draws, and writes `reports/montecarlo-settings-tt.md`. A candidate is adopted when at every depth and edge of every deck its paired sigma ratio to the present settings lies within 1 % of 1 with a paired standard error below 0.5 %, and the chain's and the single-stage deck's depth-1 mean shifts differ by less than a tenth of the depth-1 check's mean bound (0.013 to 0.17 ps on the CI arcs). The study adds 20 seeds at a time while a ratio error is too wide, up to 40. The figures below are from its run on commit a67d0a2, with the decks simulated on 8 workers on a loaded host.

| setting | trtol | largest step | worst sigma ratio | largest ratio error | CI arcs' release CPU-h | verdict |
|---|---|---|---|---|---|---|
| present | 0.15 | 10 ps | | | 0.88 | reference |
| 20 ps | 0.15 | 20 ps | 0.9945 | 0.42 % | 0.82 | pass, adopted |
| 50 ps | 0.15 | 50 ps | 1.0075 | 0.58 % | 0.78 | miss |
| trtol 0.3 | 0.3 | 10 ps | 1.0110 | 0.57 % | 0.68 | miss |
| trtol 0.5 | 0.5 | 10 ps | 0.9772 | 1.00 % | 0.60 | miss |
| trtol 1 | 1 | 10 ps | 0.9804 | 1.41 % | 0.49 | miss |
| trtol 1, 20 ps | 1 | 20 ps | 1.0387 | 1.49 % | 0.50 | miss |

Loosening `trtol` moved clkinv_8's depth-1 sigma by more than 1 % at every value tried, so it stays at 0.15. The CPU time per sample of each arc of the study, before the time axis was rounded and with the adopted settings, was as follows.

| arc | chain before | chain now | single stage before | single stage now | replay before | replay now |
|---|---|---|---|---|---|---|
| clkinv_8 A to Y | 4.35 s | 3.66 s | 0.98 s | 0.74 s | 2.07 s | 1.60 s |
| mux2i_2 A0 to Y | 5.53 s | 4.50 s | 1.19 s | 0.90 s | 2.65 s | 2.06 s |
| mux2i_2 S to Y | 9.12 s | 7.81 s | 1.70 s | 1.44 s | 4.12 s | 3.62 s |

The rounded time axis itself is part of the plan and is not judged by these limits. The report gives every shift it makes against the decks before it. The first edge of every deck is unchanged. The second edge's sigma moved by at most 0.9 % and its mean by at most 0.15 %, both on mux2i_2 A0 to Y rise, and the chain's and the single-stage deck's depth-1 shifts differed by at most 0.004 ps.

### Releases and the CI sample

A release characterises every configured cell and runs every Monte Carlo arc, and commits what it wrote under `lib/tt/`. CI does not characterise the whole library. `make lib SAMPLE=--sample` characterises the cells of `[ci] cells` (clkinv_8, mux2i_2, buf_1 and ebufn_2, one of each kind that the flow treats apart) and merges every other configured cell from `lib/tt/` as committed. ebufn_2 is left out of the library, so its file goes to `build/left_out/tt/`, where the three-state checks judge it, and no listed cell is ever merged from `lib/tt/`, even where an older release left a file there. signoff still judges the whole merged library and simulates every table again itself. `python -m osocvgen --corner tt CELL ...` characterises the named cells and takes the others from `lib/tt/` in the same way, which the two signoff faults use. The kit and logic steps run on every configured cell in each case, because the record checks render every cell's decks.

| run | characterises | takes from `lib/tt/` | `build/cells/tt/` holds |
|---|---|---|---|
| `make` | every configured cell | nothing | every cell |
| `make lib SAMPLE=--sample` (CI) | the four cells of `[ci] cells` | every other cell not left out | the three sample cells in the library |
| `python -m osocvgen CELL ...` (a fault's build) | the named cells | every other cell | the named cells |
| `make release` | every configured cell | nothing, and it writes `lib/tt/` | every cell |

The merged library holds one comment line above each cell, which says either `characterised in this run` or `taken from lib/tt/CELL.lib, the release of commit ...`, with the commit from the nominal record. A cell that the run does not characterise must have a committed file or stand in `signoff/pending` as left out of the library (`osocvgen:liberty:CELL/tt/present`), and the run stops otherwise. The Verilog model of every cell is written from the file that the library holds, and `build/cells/tt/` and `build/nominal/tt/` hold only what the run made. Each check that CI runs on every cell reads the merged library and the records, never the bulk results of a release.

`make release` runs `python -m osocvgen` on every cell, then `python -m osocvgen.qa.nominal_record write --corner tt`, which copies each written Liberty file into `lib/tt/`, removes the file of a cell that the flow left out, and writes `lib/tt/nominal_record.csv`. Then it runs the Monte Carlo release (see Monte Carlo runs and Release record). The nominal record has four tables.

| table | one row for each | holds |
|---|---|---|
| `cells` | committed cell | the release commit and whether the tree was clean, the SHA-256 of the committed Liberty file, and the count and SHA-256 of the cache keys of the cell's first-round decks |
| `decks` | first-round deck | the cell, the deck's label and its cache key. A first-round deck is the kit-grid deck, with its centre points and boundary edge midpoints, of one arc and side state |
| `capacitance` | cell, pin and edge | the side state, slew, load and output that set the written capacitance, which the tight capacitance check reads |
| `sources` | source file | the SHA-256 of each module that `python -m osocvgen` imports, each deck and view template those modules render, `tcl/extract.tcl`, and `config/library.toml` less its `[ci]` and `[[path]]` tables |

`make check` runs `python -m osocvgen.qa.nominal_record check --corner tt`. It renders every committed cell's first-round decks as the checkout would, without simulating them, and compares the committed files, the decks and the sources with the record. It fails when:

- a committed Liberty file differs from its recorded SHA-256, or is missing;
- a first-round deck differs, or is no longer rendered, or a new one is (the message names the cell and the deck), for example after a change to a model file, a netlist, a kit grid, a template or the ngspice version;
- a source file differs from the record, is new or is gone (the message names the file);
- a cell that this run characterised (a sample cell in CI) set a pin's capacitance in another side state, edge or load than the record holds, which would give the tight capacitance check the wrong deck;
- a configured cell is neither committed nor listed as left out, a committed cell is still listed, or a committed file has no record row;
- the record is missing or garbled: an unparsed line, a missing header line, table or column, a bad digest, a row given twice, or deck counts and digests that disagree with the cells table.

Each failure line says that `make release` must be run again. A code change that moves the tables of a cell that CI does not characterise is caught by the sources, and one that moves a sample cell's tables by signoff's `rebuilt` as well. `tests/test_nominal_record.py` holds a case for each failure and one unchanged copy that passes.

| file | generator | content |
|---|---|---|
| `lib/tt/CELL.lib` | `make release` | every cell's Liberty file as the release wrote it |
| `lib/tt/nominal_record.csv` | `python -m osocvgen.qa.nominal_record write --corner tt` | the release commit, the file and deck hashes, the capacitance sources and the source hashes |

signoff's `rebuilt` check holds each sample cell's fresh file to the committed one within 1 % or 0.5 ps, with one `[[rebuilt]]` entry for each sample cell in the library. ebufn_2 is left out, so it has no committed file and no entry.

The nominal release in `lib/tt/` was made on commit af27ed2. Its Liberty files differ from the release before it in the pin capacitances only. Every first-round deck changed with the capacitance measure, so `make lib` on the same sources characterised the eight cells again, in 232 s on 8 cores, and the release pass took every deck from the cache. The nominal record names af27ed2. o311ai_4 and ebufn_2 have no committed file while they are left out. The plain release before the extracted ones made the eight cells from an empty cache in 292 s on 8 cores.

### Release record

`lib/tt/` also holds the release's AOCV and POCV files of every cell that it ran whole and did not hold back, and `lib/tt/montecarlo_record.csv`. `python -m osocvgen.qa.release_record write --corner tt`, the last step of `make release`, writes both. The record has one row for each arc and edge of every cell the release ran, held-back cells included and marked with the pending rows that hold them, with the late and early derates at depths 1 to 8 and the POCV coefficient exactly as the side files write them. Its header names the generator, the commit, the run and its CPU time, the cells not run, the cells left out of the library, and the SHA-256 of each module and template that `python -m osocvgen.montecarlo` and `python -m osocvgen.ocv` import (`# source:` lines). For each CI sample arc it also holds the SHA-256 over the cache keys of the arc's main, sigma and replay decks in seed order, and for every arc the SHA-256 over the cache keys of the first seed's deck of each run (the `decks` column). No tool reads the record as a side file. Each committed side file is the release's own with one more header line after its generator line, `# release run on commit ... (clean), recorded in montecarlo_record.csv beside this file`, which names the same commit and tree as the record.

Because the seeds are fixed and the decks of the CI sample are the release's own, CI's values for those arcs must equal the record's digit for digit. `make check` runs `python -m osocvgen.qa.release_record check --corner tt`, which compares the side files that CI wrote with the record, and CI's deck hashes with the record's. A difference fails CI, names the arc, edge, depth and both values, names the decks whose hash changed (or says that none did), and says that the release must be run again. The check also renders the first decks of every recorded arc as the checkout would, without simulating them, and an arc whose decks changed since the release fails, because its record rows and committed side files are then stale. A Monte Carlo source that differs from the record, is new or is gone fails and is named, because CI's three arcs do not run every path of that code (no composed arc, for one). A CI arc missing from the record, a garbled record, a committed side file that differs from the record, is missing or names another release run in its header, a configured cell that is neither in the record nor listed as not run, and a listed cell that is in the record also fail. A CI arc whose cell the record holds back is reported as held back and passes.

| file | generator | content |
|---|---|---|
| `lib/tt/CELL.aocv`, `lib/tt/CELL.pocv` | `make release` | the side files of each cell that the release ran whole and did not hold back |
| `lib/tt/montecarlo_record.csv` | `python -m osocvgen.qa.release_record write --corner tt` | every arc's derates and coefficients, and the deck hashes of the CI sample arcs |

A cell left out of the library has no record rows and no committed side files. `write` removes its stale side files and says so, and `check` fails when such a cell has rows or files, or when a configured cell has neither rows nor a pending row that explains why.

| report | generator | content |
|---|---|---|
| `reports/refinement-tt.md` | `python -m osocvgen.qa.refinement` | added slews and loads per output pin, and why |
| `reports/kit-correlation-tt.md` | `python -m osocvgen.qa.kit_correlation` | each cell's signed and absolute median error against the kit's tt tables by table kind, plain and extracted, where on the grid the two furthest cells miss, o311ai_4's fall tables by side state, the second simulation, and signoff's pooled medians |
| `reports/kit-correlation-plain-tt.csv`, `reports/kit-correlation-extracted-tt.csv` | `python -m osocvgen.qa.kit_correlation summary` | the medians of the last plain run and of the extracted run made before o311ai_4 was left out, which the report reads |
| `reports/montecarlo-tt.md` | `python -m osocvgen.qa.montecarlo_report` | POCV coefficients, depth-1 and depth-8 derates, the depth-1 check, the sigma check with its bound per arc class, the depth-4 replay and the CPU time of each run of the CI sample, and after a release its summary |
| `reports/montecarlo-settings-tt.md` | `bench/montecarlo_settings.py` | the settings study of the Monte Carlo decks |

`make reports` runs the first three after `make`, `make check` and `signoff run`, and before the kit correlation it runs the second simulation (`python -m osocvgen.qa.kit_hypothesis`), which simulates two o311ai_4 fall arcs at the 49 points of the kit grid on the project's extracted netlist and on signoff's RC extraction of the same layout (`tests/fixtures/sky130_fd_sc_hd__o311ai_4.rc.spice`). Each report names the commit of the run that made it. The two summaries are written once from a signoff run's `models/reference.tt.csv`, because the report needs figures of a run that no longer exists (the plain library, and o311ai_4 before it was left out).

## Configuration

`config/library.toml` holds the cell list and the cells that are extracted from layout, the corner list, the pool's worker count, the merge and refinement settings, the arc bound, the Verilog reference point, the tight capacitance check's driver, slew and bound, the disable arc's pull resistor and departure, the settle floor of a slow cell, the seed bases of the Monte Carlo runs, the chain settings and sample count (`[montecarlo]`), and the CI samples: the cells that CI characterises (`[ci] cells`) and the Monte Carlo arcs (`[ci] montecarlo_arcs`, as `cell:pin:output:when`), whose cells must be sample cells. A corner whose temperature lies outside -40 to 125 C is refused with an error that names it. No threshold, unit or derate is a literal in the code.

## Sign-off

`signoff/osocvgen.toml` includes the locked `signoff/osocvgen.limits.toml`, points signoff at the merged library and the Verilog models, holds each CI sample cell's fresh Liberty file to the committed one (`[[rebuilt]]`), has signoff extract every cell from the kit layout itself (`parasitics = "c"`), and lists the planted faults. signoff reads the library with OpenSTA and Yosys, checks each function in ngspice and in the Verilog models, re-simulates delays and slews on and off the grid, and judges the median error against the kit's tt tables.

| fault | patch | must fail |
|---|---|---|
| a `when` condition inverted on mux2i_2 | `tests/faults/mux2i_when_inverted.patch` | signoff `arcs` |
| the channel length of fa_1's carry-path PMOS doubled in the extraction step | `tests/faults/fa1_carry_pmos_length.patch` | the extraction step's own device comparison (`python -m osocvgen.extract sky130_fd_sc_hd__fa_1`), which must print "differs from the kit netlist" |
| late and early derate swapped in the AOCV writer | `tests/faults/derate_swapped.patch` | the own derate invariant check (`osocvgen.qa.derate_invariants`), which must print "late below 1 or early above 1" |
| the depth order of the AOCV tables reversed | `tests/faults/aocv_depth_reversed.patch` | the own derate table check (`osocvgen.qa.derate_tables`), which must print "differ from the recomputed derates" |
| every POCV coefficient doubled in the POCV writer | `tests/faults/sigma_doubled.patch` | the own sigma check (`osocvgen.qa.sigma_check`), which must print "outside the bound" |

The `when` fault's build characterises mux2i_2 alone (`python -m osocvgen --corner tt sky130_fd_sc_hd__mux2i_2`) and takes every other cell from `lib/tt/`. The carry fault has no build, because the comparison stops the extraction before anything is characterised. The two AOCV faults and the sigma fault rebuild the side files from the stored samples with `python -m osocvgen.ocv`, so they simulate nothing.

`signoff/pending` lists every cell, part and fault that is not built yet, and every figure not yet met, one row each. `python3 -m osocvgen.pending` fails when a row stands for an accuracy check (signoff's `arcs` or `reference`, or the project's own accuracy gates), when a key holds a wildcard, or when a row is garbled. The one exception is a `tool:` row for a capacitance item of signoff's `arcs`, which signoff allows to be pending, and none stands now. A cell left out of the library stands as `osocvgen:liberty:CELL/tt/present`, as o311ai_4 and ebufn_2 do, and every step reads those rows through `osocvgen.pending.read_left_out`. A cell that no release has run whole stands as `plan:montecarlo_release:CELL/tt`, and the release record check reads those rows. CI runs the guard before signoff.

## CI

`.ci/run` installs the tools it needs from Debian where one is missing, characterises the CI sample of four cells and merges the released cells, runs the mapping, SDF and views checks, the chain and design path checks, the unit tests, the Monte Carlo step, the own checks, the pending guard and signoff whole, and prints the wall minutes and the CPU seconds of each step when it ends. The figures below come from its run on commit f9511cf, on a clean clone beside a copy of `shared/`, with an empty `HOME`, a `python3` without packages first on `PATH` and `taskset -c 0,1`, on the 8-core Intel Xeon of the benchmark below, while other work used cores 2 to 7. The run ended `SIGNOFF OPEN`, with the left-out rows of o311ai_4 and ebufn_2 as the only open items. `rebuilt` passed on the three sample cells in the library, `liberty`, `arcs` (302 items) and `reference` judged the six cells of the library (the pooled extracted median was 9.19 %), and faults passed 5 of 5, the carry fault caught by the extraction step's device comparison.

| step | minutes | CPU-s | what runs |
|---|---|---|---|
| make lib | 2.2 | 181 | the Python packages, the extraction, kit and logic steps of the eight cells, and clkinv_8, mux2i_2, buf_1 and ebufn_2 from an empty cache |
| make views | 0.1 | 4 | Yosys mapping of the designs, their SDF, the read-back and the views-agree check |
| make paths | 1.7 | 199 | 28 chain decks and 14 design path decks, each check with one OpenSTA run |
| make test | 5.1 | 344 | 1290 unit tests and seven listed misses. The tests take the flow's decks from the shared simulation cache |
| make montecarlo | 6.2 | 734 | 1200 decks of the CI sample, then the side files and plots |
| make check | 0.8 | 55 | the tight capacitance check on 28 pin edges, the three-state capacitance check and the 4 disable points on ebufn_2's left-out file, the off-grid point, the derate invariant, derate table, depth-1, sigma and replay checks, and both record checks |
| signoff run | 0.7 | 69 | every check, with its own extraction of every cell, and the five faults |
| total | 16.7 | 1586 | |

That is within the plan's 35 minutes for CI at one corner, and CharLib, which the plan's 35 minutes include, is not in CI yet. The Monte Carlo main run took 6.0 CPU-minutes and the sigma run and the replay 6.0 together.

No step runs a simulation twice. `make check` reads the library that `make lib` wrote, because the library is made again only when a source is newer, and the unit tests share their decks with the flow through the cache. The Monte Carlo step prints the CPU time of each run and writes it to `build/montecarlo/tt/run.json`. A sample depends only on its deck and seed, so the samples files of every run of a commit are the same byte for byte.

The plan's budget for the CI sample's Monte Carlo was 8 CPU-minutes for the main run and 10 for the sigma run and the replay, measured on a host about twice as fast per core (case R29 of the design review).

## Benchmark

`make bench` runs `bench/characterise.py`, which characterises every configured cell with an empty cache and times the model load. Every cell is characterised on its Magic extraction, and o311ai_4 is characterised too, although the library leaves it out. The figures below come from its run on commit 5596b58 (clean tree) on an 8-core Intel Xeon at 2.0 GHz with ngspice-45, held to 6 of the cores with `taskset -c 2-7`, while a clean-clone CI run used cores 0 and 1.

| cell | decks | points | CPU s | CPU min | wall s |
|---|---|---|---|---|---|
| kit and logic steps of every cell | 8 | 0 | 8.1 | 0.14 | 8.1 |
| clkinv_8 | 7 | 247 | 37.0 | 0.62 | 37.0 |
| mux2i_2 | 21 | 745 | 103.0 | 1.72 | 22.5 |
| a2bb2o_1 | 12 | 1020 | 118.4 | 1.97 | 21.0 |
| o311ai_4 (left out) | 59 | 2066 | 544.6 | 9.08 | 103.3 |
| nand2_1 | 8 | 343 | 11.7 | 0.19 | 6.3 |
| buf_1 | 1 | 85 | 2.6 | 0.04 | 2.6 |
| ebufn_2 | 10 | 266 | 30.2 | 0.50 | 9.4 |
| fa_1 | 18 | 1530 | 431.5 | 7.19 | 73.7 |
| total | 144 | 6302 | 1287.2 | 21.45 | 283.9 |

A point is one slew and load, simulated with a rising and a falling input (an enable or disable deck of ebufn_2 runs only the edge that makes its arc), and includes the centre and edge points of grid refinement, the grids that the byte count renders before a round, and the points where two side states that may merge are compared. o311ai_4 refines 14 of its 60 tables in one round, and the points of those grids and their centres make it the largest cell. The extracted cells need fewer refinement points than the plain ones did, so the library took 21.45 CPU-minutes, where the plain cells took 28.66 in the run on commit e277374 (o311ai_4 alone 13.98). clkinv_8 and buf_1 have one arc, so they run one deck at a time on one core. fa_1 runs with its longer settle floor. The peak memory was 107 MiB for the Python process and for the largest child. A child's figure includes the Python process it was started from, so ngspice's own peak is below it.

| model deck | median load and one transient (3 runs) |
|---|---|
| trimmed `build/kit/models/tt/clkinv_8.spice` | 0.108 s |
| whole `combined/sky130.lib.spice`, section tt | 6.072 s |

The benchmark also times one Monte Carlo chain sample of each CI arc, seed 1000 of section tt_mm, in one ngspice thread without the cache. It runs each chain deck once with the cell's trimmed mismatch copy and once with the whole library. The figures below come from the same run on commit 5596b58, on the extracted netlists. In that run each arc's 16 delays were the same with both model sources.

| CI arc | trimmed mismatch copy, CPU s | whole library, CPU s |
|---|---|---|
| clkinv_8 A->Y | 2.09 | 8.56 |
| mux2i_2 A0->Y when !A1&!S | 2.57 | 10.28 |
| buf_1 A->X | 0.72 | 6.56 |

With the whole library a sample takes 4 to 9 times the CPU time, 6 to 8 CPU-seconds more.

`bench/capacitance_case.py` prints how much a fixed clkinv_8 driver's delay moves when the mux2i_2 A0 pin capacitance is 25 % high. It is case 4 of the design review, the reason why the tight capacitance check compares charge and not a driver's delay.

## Design review

`doc/design_review.rst` keeps the findings of the design review and what covers each of them.
