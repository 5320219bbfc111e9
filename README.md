# osocvgen

osocvgen characterises sky130_fd_sc_hd combinational cells in ngspice and writes NLDM Liberty for them. Every table value comes from the project's own ngspice runs on the kit's SPICE netlists and the kit's combined device models. The shipped Liberty of the corner is read only for its header (units, thresholds, slew derate, operating condition, voltage map) and for each cell's index grid, and it is the reference that signoff compares the results with.

This version characterises clkinv_8 and mux2i_2 at tt (1.8 V, 25 C). The other cells of the first set, the Monte Carlo derates and the AOCV, POCV, Verilog and SDF views are not built yet. Each of them stands in `signoff/pending` with its reason.

## Set-up

You need Python 3.11, ngspice, Icarus Verilog (for a unit test), the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. `signoff` is the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make        # installs the Python packages into build/venv, then characterises the configured cells at tt
make test   # runs the unit tests
```

`make` leaves one file per cell in `build/cells/tt/` and the merged library in `build/lib/osocvgen__tt_025C_1v80.lib`. `make signoff` runs `signoff run signoff/osocvgen.toml` on it. CI runs `.ci/run`, which calls both commands, checks the pending list and runs signoff whole.

`make` creates `build/venv` with the machine's `python3` and installs the packages into it. From then on every Python command that `make`, CI and signoff run uses the interpreter in `build/venv`, never a `python3` that happens to carry the packages. The planted fault's build is `build/venv/bin/python -m osocvgen` for that reason. To try CI as a fresh machine would run it, clone main into an empty folder beside a copy of `shared/`, and put a `python3` with no packages first on `PATH`:

```
git clone /path/to/osocvgen ci-try && cd ci-try
python3 -m venv /tmp/bare && export PATH=/tmp/bare/bin:$PATH
env HOME= CI=true taskset -c 0,1 bash .ci/run
```

The last command runs CI on two cores with an empty `HOME`.

## How the flow works

The flow is a chain of steps. Each reads files and writes files under `build/`, and every simulation is cached by the SHA-256 of its deck, the files that the deck includes and the ngspice version.

| step | module | writes |
|---|---|---|
| kit | `osocvgen/kit.py` | `build/kit/`: parsed header and index grids, one netlist per cell, trimmed model deck |
| logic | `osocvgen/logic.py` | `build/logic/CELL.json`: truth table, function, arcs with their side states |
| nominal | `osocvgen/nominal.py` | `build/nominal/tt/CELL.json`: tables, refined grids, pin capacitance, timing groups |
| write | `osocvgen/writers/liberty.py` | `build/cells/tt/CELL.lib`, merged into `build/lib/` |

The trimmed model deck holds the `tt` section of `libs.tech/combined/sky130.lib.spice` with only the device subcircuits that the netlists use, and in each only the size bins that cover their W and L. A deck with it loads in 0.03 s where the whole library takes 1.7 s (see Benchmark). The deck's header lists every device and size bin that it keeps. Two unit tests hold it to the whole library within 0.01 %. One runs a clkinv_8 arc deck. The other runs one deck for each device and set of size bins that the configured cells use, with drain currents at four biases and the gate charge of a full ramp, and prints each device and bin as it runs. A size that lies on a bin edge keeps both bins. Kit files are named from the PDK root (`sky130A/libs.ref/...`) in every generated file, so no view names this machine's install path.

The logic step simulates every input vector at DC with a weak pull to each rail on every output. An output is driven when it stays within 10 % of a rail under both pulls. The function is the minimised sum of products of the truth table, and an arc exists for every input, output and side state in which toggling the input toggles the output.

### Measurements

One deck is written for each arc and side state from `osocvgen/decks/arc.sp.j2`. It loads the models once and steps through every (slew, load) point in its `.control` block, with one transient for each input edge.

| quantity | definition |
|---|---|
| input stimulus | a straight ramp whose time between the slew thresholds is the index value times `slew_derate_from_library` |
| delay | input crossing `input_threshold_pct_*` to the last output crossing of `output_threshold_pct_*` |
| transition | time between the output's last crossings of the lower and upper slew thresholds, divided by `slew_derate_from_library` |
| load | an ideal capacitor of the index_2 value |
| side inputs | tied to the rails as the side state says |
| pin capacitance | charge drawn from the input source over the whole transient, divided by the supply, rise and fall apart, largest over the points and side states |
| simulator options | `method=gear reltol=1e-4 trtol=0.15` |

The last output crossing is used because a select edge of mux2i_2 makes a small glitch ahead of the real edge. A measure that does not trigger, an output that does not settle to its rail, an ngspice error or a missing result line fails the whole deck, and no value is written for it.

### Grid refinement

The kit's 7 x 7 grids are too coarse for the arc bound between points. For every rectangle of every table, the flow simulates the centre point. Where the bilinear value misses it by more than 80 % of the arc bound (4 % or 1.6 ps, whichever is larger), it also simulates the midpoints of the rectangle's edges and adds the slew, the load, or both, whose linear interpolation misses. The grid is shared by every table of an output pin through one `lu_table_template`. Refinement stops after three rounds or eight added values per index. A cell whose centre points still miss, or whose file would pass 50 KB, is left out of the library and named at the end of the run, and it must then stand in `signoff/pending` with its figures.

### Side states

Side states of the same pin pair and sense whose four tables agree within 2 % or 0.5 ps at every point are written as one timing group. Its `when` and `sdf_cond` list the states, and its values are the largest over the states at each point. Other side states keep their own group.

## Configuration

`config/library.toml` holds the cell list, the corner list, the merge and refinement settings, the arc bound and the seeds. A corner whose temperature lies outside -40 to 125 C is refused with an error that names it. No threshold, unit or derate is a literal in the code.

## Sign-off

`signoff/osocvgen.toml` includes the locked `signoff/osocvgen.limits.toml`, points signoff at the merged library and lists the planted faults. signoff reads the library with OpenSTA and Yosys, checks each function in ngspice, re-simulates delays and slews on and off the grid, and judges the median error against the kit's tt tables.

| fault | patch | must fail |
|---|---|---|
| a `when` condition inverted on mux2i_2 | `tests/faults/mux2i_when_inverted.patch` | signoff `arcs` |

`signoff/pending` lists every cell, part and fault that is not built yet, one row each. `python3 -m osocvgen.pending` fails when a row stands for an accuracy check (signoff's `arcs` or `reference`, or the project's own accuracy gates), when a key holds a wildcard, or when a row is garbled. CI runs it before signoff.

## Benchmark

`make bench` runs `bench/characterise.py`, which characterises clkinv_8 and mux2i_2 with an empty cache and times the model load. The figures below come from its run on commit 41ea9aa (clean tree) on an 8-core AMD EPYC machine with ngspice-45.

| phase | decks | points | CPU s | wall s |
|---|---|---|---|---|
| clkinv_8 | 6 | 356 | 14.3 | 14.3 |
| mux2i_2 | 31 | 2370 | 73.9 | 14.0 |
| total | 37 | 2726 | 88.3 | 28.4 |

A point is one slew and load, simulated with a rising and a falling input, and includes the centre and edge points of grid refinement. clkinv_8 runs one deck at a time, so it uses one core. The peak memory was 107 MiB for the Python process and for the largest child. A child's figure includes the Python process it was started from, so ngspice's own peak is below it.

| model deck | median load and one transient (3 runs) |
|---|---|
| trimmed `build/kit/models_tt.spice` | 0.029 s |
| whole `combined/sky130.lib.spice`, section tt | 1.722 s |

`bench/capacitance_case.py` prints how much a fixed clkinv_8 driver's delay moves when the mux2i_2 A0 pin capacitance is 25 % high. It is the case behind the rule for the tight capacitance check in the design review.

## Design review

`doc/design_review.rst` keeps the findings of the design review and what covers each of them.
