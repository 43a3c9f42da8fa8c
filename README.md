# PISCO

PISCO characterises the state-dependent leakage of IHP sg13g2_stdcell cells with the hybrid contributor method of "A Hybrid Approach to Standard Cell Power Characterization based on PVT Independent Contributor Modeling for use in Traditional Power Analysis Flows" (section "Main Idea: Hybrid Approach using Contributor based Models"). Every input state of a cell is split into contributors (off networks and single devices) read from the kit's CDL. Each distinct contributor is simulated once in ngspice over a grid of supply voltage and temperature, and the leakage of a cell at any PVT point is the sum of its contributors read from those tables. PISCO writes Liberty that OpenSTA and Yosys read, and one contributor model per cell in XML. The Liberty also carries NLDM delay and transition tables from direct transient runs of the kit SPICE netlist, so far for the unate cells sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor4_2 and sg13g2_buf_8 (see Timing).

It is a Tcl 8.6 package (`lib/pisco`) with a command set in the style of production characterisers. A flow is a Tcl script of those commands, run by `bin/pisco FLOW.tcl`. Every command, with its options, units, defaults, and what it simulates and writes, is listed in [doc/commands.md](doc/commands.md), and `bin/pisco help COMMAND` or `COMMAND -help` inside a flow prints its synopsis. Only the `char_*` commands simulate.

The cache, the run folders and the logs of a flow go below the build folder, which is `build` in the folder where `bin/pisco` runs. `define_kit ihp-sg13g2 -build DIR` puts it elsewhere, and `bin/pisco leakage -build DIR` reads from there. The `write_*` commands write into the folder that their `-dir` names, which the flows of `make lib` put below `build`. The build folder holds `cache/` (one checked entry per deck, named by the SHA-256 of the deck, beside it the deck's table closed by Kirchhoff's law, and the booking list of each contributor model, named by the model's SHA-256), `run/` (one folder per ngspice worker), `failed/` (decks, logs and damaged cache entries of failed runs), `contrib/`, `lib/`, `pisco.log`, where a failed flow leaves its Tcl stack, and `pisco.lock` while a run lasts. When the log cannot be written (a read-only build folder), the stack is printed on stderr instead and the error line says so.

Each `char_*` command holds a lock on its build folder (`BUILD/pisco.lock`) from before it reads the cache until its runs end, also when they fail. The lock holds the pid, the start time of the process from `/proc` and the host name. A second flow into the same folder prints one line that names the folder and the process that holds the lock and waits for the lock to be released, so two `make lib` runs into one folder take turns and the second reads what the first ran. A lock left by a killed run on this host (its pid no longer runs, or runs with another start time) is taken over with a line that says so. A lock of another host cannot be checked from here, so it is waited for. Every wait looks at the lock every 250 ms and gives up after the count of looks of `define_kit -lockwait` (57600, which is 4 hours), with an error that names the lock file, the host and the process and says to remove the file once no run on that host uses the folder. The count starts again whenever another run takes the lock, so a queue of live runs is not cut short. The lock is written under a name of the process and linked into place, so a run killed at any moment leaves either no lock or a whole one. A lock file that is empty or garbled, which no run leaves, stops the command at once with an error that names the file, which must then be removed by hand. An error inside the runner, such as a failed run whose deck cannot be moved to `failed/`, ends the command with `LABEL: the runner stopped: ...` once the ngspice runs already started have ended, and nothing of the failed run is cached.

The contributor decks of one process section run up to ten to an ngspice run, so that the models load once for ten decks, and each deck keeps its own cache entry under its own hash. The decks of a batch iterate together until the slowest has converged, so an entry can differ from the deck's single run, or from a run in another batch, by up to about one Newton tolerance (0.1% of the current plus 1e-15 A). A cold build splits the decks by their count alone and gives the same entries on any machine, but a deck that ran beside other decks on a warm cache can hold other last digits. `char_leakage` closes each table by Kirchhoff's law and keeps the result as a balanced entry beside the table's own: the largest terminal takes the residual that ngspice leaves (at most 1.24e-15 A over the 300 tables of `make lib` at f9a9eef), and a residual beyond 1e-14 A plus 1e-6 of the largest current stops the command. The balanced entry holds the SHA-256 of the table entry it was made from and of its own body. Every evaluation reads the balanced entries, and one that is missing, damaged or made from an older table entry is an error there, while `char_leakage` moves it to `failed/` and makes it again.

## Set-up

The flows run on a Debian machine with the tools below on PATH and the IHP kit below `$PDK_ROOT`.

| needs | use |
| --- | --- |
| Debian packages `tcl8.6`, `tcllib`, `tcllib-critcl`, `tdom` and `make` | the package, its SHA-256 cache keys (the C accelerator of tcllib-critcl, without which every answer reads slowly), the contributor XML, and the make targets |
| ngspice 45 (`ngspice`) | every table, capacitance and reference run |
| OpenSTA (`sta`) and Yosys (`yosys`) | map a design onto the written Liberty and report its leakage (`make power`), and read the written Liberty in `signoff` |
| Icarus Verilog (`iverilog`, `vvp`) | runs the kit Verilog models in the logic tests |
| `signoff` | sign-off of the written Liberty against fresh ngspice runs |
| the IHP kit in `$PDK_ROOT/ihp-sg13g2` | CDL, SPICE netlist, LEF, shipped Liberty, models and `.spiceinit` |

The tools of the table must be on PATH as `ngspice`, `sta`, `yosys`, `iverilog`, `vvp` and `signoff`. A new machine is set up and checked with:

```
sudo apt-get update
sudo apt-get install -y tcl8.6 tcllib tcllib-critcl tdom make
export PDK_ROOT=/path/to/pdks     # the folder that holds ihp-sg13g2
make lib                          # characterises the default cells and corners
make test                         # make lib, then every test and check
```

The project needs ngspice 45 and nothing else. Debian's own package `ngspice` is version 44.2, so it must not be installed in its place. Where the distribution does not serve version 45, it is built from the release source of the ngspice project (ngspice-45 at https://ngspice.sourceforge.io), which loads the kit's OSDI device models, and installed on PATH. The runner reads `ngspice -v` before its first run or cache read and refuses a simulator whose text does not name ngspice-45, with an error that gives the version found and the one needed. That text is also part of every deck's model key, so a cache filled by another build of ngspice is a miss and is run again.

On 2 cores, from an empty build folder, `make test`, of which `make lib` is the first part, took 862 s inside `.ci/run`, and the sign-off run another 134 s, 996 s in all (a fresh clone at a4ec407 with an empty HOME, pinned to 2 cores with `taskset`). Of that, `char_timing` of the CI sample takes about 416 s (see Timing). Before the timing sample, `make lib` took 533 s (a fresh clone at a65413c).

`make test` prints a FAILED line for each case listed as a `miss:` row in `signoff/pending` and still ends with status 0. These are cases of our own that fail today and stay in the suite, each with its measured figure in that row, so that a repair shows up as a case that passes. `tests/all.tcl` fails the run when any other case fails, when a listed miss passes again (its row must then be dropped), or when a suite ends without its summary. `.ci/run` installs the packages itself and stops with a message that names any missing tool.

## Commands

| command | does |
| --- | --- |
| `make lib` | characterises the default cells and corners (`flows/sg13g2.tcl`) into `build/lib`, `build/contrib` and `build/datasheet`: sg13g2_a221oi_1, sg13g2_mux4_1, sg13g2_xnor2_1, sg13g2_nor4_2, sg13g2_ebufn_2, sg13g2_buf_8, sg13g2_inv_1 and sg13g2_nand2_1 at the nine corners below, with the timing of the CI sample of `flows/setup.tcl` (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor4_2 and sg13g2_buf_8 at typ_1p20V_25C and slow_1p08V_125C) |
| `make release` | characterises the same cells into `build/release`, with the timing of every cell whose arcs are built at every corner (`flows/release.tcl`). CI does not run it |
| `make test` | runs `make lib`, then every tcltest suite (`tests/all.tcl`) beside the five checks below (`make checks`), which run one after another because they share the build folder and its lock. Reports go to `build/reports` |
| `make unseen` | checks every cell against direct IDDQ runs at the unseen points of `spec/limits` at all five process sections (`flows/unseen.tcl`, one run per cell, with its own tables and models in `build/unseen`) |
| `make written` | checks every written Liberty file of `make lib` against direct IDDQ runs at its own corner (`flows/written.tcl`) |
| `make datasheet` | checks every datasheet of `make lib` against its model, with one plotted point against a direct run (`flows/datasheet.tcl`) |
| `make shipped` | compares the Liberty of `make lib` with the kit's shipped Liberty at its six corners (`flows/shipped.tcl`) |
| `make power` | compares OpenSTA's `report_power` on a mapped design with our own sum at all nine corners, on the Liberty of `make lib` (`flows/power.tcl`) |
| `make clean` | removes `build`, the cache included, so the next `make lib` simulates every table again |

After `make lib`, a first look at the results starts with `build/datasheet/sg13g2_nor4_2.md`, which gives the cell's pins, its worst and least states at each corner, its plots against temperature and its state tables, and with `build/lib/pisco_sg13g2_stdcell_typ_1p20V_25C.lib`, the Liberty of the typical corner. `bin/pisco leakage` (below) answers for one cell at any point of the grid.

The contributor tables are built at the five sections of `cornerMOSlv.lib` (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) on a grid of 0.90 to 1.80 V in 0.05 V steps by -55 to 150 C in 5 C steps, and each corner's Liberty is evaluated from the tables of its section. The grid is the whole range that the query and the datasheet accept, so no value is extended beyond a table. `define_grid` must come before `define_corner`, which refuses a corner whose VDD or temperature lies outside the grid and names the option.

| corner | section | VDD (V) | temperature (C) |
| --- | --- | --- | --- |
| typ_1p20V_25C | mos_tt | 1.20 | 25 |
| typ_1p50V_25C | mos_tt | 1.50 | 25 |
| typ_1p20V_125C | mos_tt | 1.20 | 125 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 |
| slow_1p35V_125C | mos_ss | 1.35 | 125 |
| fast_1p32V_m40C | mos_ff | 1.32 | -40 |
| fast_1p65V_m40C | mos_ff | 1.65 | -40 |
| sf_1p20V_25C | mos_sf | 1.20 | 25 |
| fs_1p20V_25C | mos_fs | 1.20 | 25 |

The written-Liberty check (`check_liberty`, run by `flows/written.tcl`) reads each file back as OpenSTA reads leakage. For every input vector it adds the value of every `leakage_power` group whose `when` holds, so a state written twice reads twice and a vector without a group reads zero, and it reads the `leakage_current` groups the same way. Every state's power and pin currents are then compared with a direct IDDQ run of the kit SPICE netlist at the corner's own section, voltage and temperature. The limit is that of `spec/limits` (5% or 2 pA, and 2 pA times VDD for power). Each report gives the worst value and a histogram of signed errors per cell.

## Checks and exit status

Each checking command prints its report, which ends in a verdict line, and returns its figures to the flow.

| command | run by | verdict lines |
| --- | --- | --- |
| `check_iddq` | `make unseen` | `UNSEEN PASS CELL`, `UNSEEN FAIL CELL` |
| `check_liberty` | `make written` | `WRITTEN PASS CORNER`, `WRITTEN FAIL CORNER` |
| `compare_shipped` | `make shipped` | `SHIPPED PASS CORNER`, `SHIPPED FAIL CORNER` |
| `check_power` | `make power` | `POWER PASS CORNER`, `POWER FAIL CORNER`, `POWER LEFT OUT CORNER` |

A failing or left-out verdict is also kept, and `bin/pisco` ends such a flow with status 1 and one line on stderr that names each failed check with its corner (`pisco: failed checks: compare_shipped typ_1p20V_25C`). This holds whether the flow reads the verdict or not, and also when the flow ends with `exit 0`. The flows under `flows/` still write their own reports and summary lines. An error ends a flow with status 1 and a line that names the flow file and line. A flow whose reader closes the pipe early (`| head -1`) goes on to its end with the rest of its output dropped, so that every file is written and the status is the flow's own.

## Sign-off

A release is signed off by the sign-off command, which this project needs on PATH:

```
signoff run signoff/pisco.toml
```

`signoff run signoff/pisco-release.toml --release` judges the files of `make release` in the same way, and is run by hand. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every open item stands in `signoff/pending` with its reason. `.ci/run` installs the Debian packages, runs `make test` and the sign-off, and prints `signoff/pending`.

Sign-off plants each fault of `tests/faults/` in a copy of the project and its build, and the named check must then print a value beyond the limit:

| fault | cell | check |
| --- | --- | --- |
| `nor_series_stack`: a series stack counted once per off device | sg13g2_nor4_2 | unseen points |
| `kelvin`: contributor decks run 273.15 C hot | sg13g2_buf_8 | unseen points |
| `pg_pin`: the current of a gate at 1 booked to VDD | sg13g2_nor4_2 | unseen points (pin currents) |
| `when_literal`: C1 inverted in the `when` of state A1&A2&!B1&!B2&C1 | sg13g2_a221oi_1 | written Liberty |

## Comparison with the shipped Liberty

`compare_shipped` (run by `make shipped`, `flows/shipped.tcl`) pairs every input vector of every cell in a written Liberty with the kit's shipped Liberty of the same corner, at the six corners that the kit ships. In each file a vector reads the sum of every `leakage_power` group whose `when` holds, with the outputs set from that file's own function, because the shipped `when` strings name the output and some of them merge states (sg13g2_a221oi_1 has 27 groups for its 32 states, and one of them covers six states with one value). The two files must agree on every pin, function and three-state condition, and a vector that no group of a file matches stops the comparison. The per-state error is (ours - shipped) / shipped, and the median of its absolute value over the 128 states of the eight cells must be at most `shipped_median_error_pct` of `spec/limits` (50%), because the netlists are plain and leakage is exponential in threshold.

Each report, `build/reports/shipped_CORNER.txt`, gives the median of the absolute and the signed error and the worst state of each cell, a histogram of the signed errors in 5% bins, and each merged shipped group with the states it covers. `build/reports/shipped.csv` has the header `corner,cell,states,median_abs_pct,median_signed_pct,worst_pct,worst_when`, one row per corner and cell and one per corner with the cell `all`. Two differences are expected and stated in each report. A disabled state of sg13g2_ebufn_2 reads above the shipped value, because we write the greater of the two bus levels. At each of the six corners the shipped value of each disabled state lies within 13% of the lesser of our two bus rows (12.3% for A&TE_B at typ_1p50V_25C, under 5% elsewhere), which is bus 1 except for A&TE_B at the two fast corners (`bin/pisco leakage -cell sg13g2_ebufn_2` at each corner's point, on the tables of `make lib` at de3b0ff). A merged shipped group gives one value to states whose own values differ (by up to 35% at typ_1p20V_25C).

| corner | median over 128 states | cell with the greatest median | worst state |
| --- | --- | --- | --- |
| typ_1p20V_25C | 6.26% | sg13g2_ebufn_2 14.49% | sg13g2_ebufn_2 !A&TE_B +33.7% |
| typ_1p50V_25C | 3.42% | sg13g2_ebufn_2 8.84% | sg13g2_ebufn_2 !A&TE_B +86.8% |
| slow_1p08V_125C | 0.91% | sg13g2_ebufn_2 17.46% | sg13g2_ebufn_2 A&TE_B +124.7% |
| slow_1p35V_125C | 0.90% | sg13g2_ebufn_2 18.96% | sg13g2_ebufn_2 A&TE_B +119.9% |
| fast_1p32V_m40C | 3.67% | sg13g2_ebufn_2 18.32% | sg13g2_ebufn_2 !A&TE_B +112.1% |
| fast_1p65V_m40C | 1.33% | sg13g2_ebufn_2 13.04% | sg13g2_ebufn_2 !A&TE_B +164.2% |

The figures come from `make shipped` at de3b0ff on the Liberty of `make lib`, and `make shipped` inside `.ci/run` in fresh clones at f752a49 and d671842 gave the same table. `reports/shipped.csv` and `reports/shipped_CORNER.txt` come from `flows/shipped.tcl` at 0648cda on the build of the d671842 run. Without sg13g2_ebufn_2 the greatest median of a cell is that of sg13g2_mux4_1 at typ_1p20V_25C (6.54%).

## OpenSTA power check

`check_power` (run by `make power`, `flows/power.tcl`) maps `tests/cases/leakage_mix.v` onto each corner's written Liberty with Yosys (`synth/map.ys`, with `abc -liberty` and a techmap of Yosys's three-state buffer onto sg13g2_ebufn_2 in `synth/tbuf_map.v`), runs OpenSTA's `report_power` on the mapped netlist (`sta/power.tcl`) and compares its leakage with our own sum. The mapped design holds one instance each of sg13g2_a221oi_1, sg13g2_mux4_1, sg13g2_xnor2_1, sg13g2_nor4_2, sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_ebufn_2, with 16 primary inputs. ABC builds a 4:1 mux from smaller cells, which costs less area, so the design places sg13g2_mux4_1 itself.

Our sum goes through all 65,536 vectors of the primary inputs, each input at its own duty (0.2, 0.35, 0.65, 0.8 and so on, in `build/power/duties.txt`). It evaluates every net from the cell functions and adds the power of each instance's state as the written Liberty gives it. The leakage-only Liberty has no timing arcs, so OpenSTA carries no duty through a cell. `sta/power.tcl` therefore sets every internal net to the probability of being 1 that our enumeration gives it (`build/power/CORNER_nets.txt`). OpenSTA then takes the pins of each cell as independent, which is exact only when no input reaches one cell by two paths, so `check_power` refuses a mapped netlist in which two pins of one cell depend on the same input. The two figures must agree within `power_sum_error_pct` of `spec/limits` (1%) at every corner. `build/reports/power.csv` has the header `corner,cells,report_power_pW,own_sum_pW,error_pct`, and `build/reports/power_CORNER.txt` gives the share of each instance.

| corner | report_power (pW) | our sum (pW) | ratio |
| --- | --- | --- | --- |
| typ_1p20V_25C | 1306.514 | 1306.515 | 0.9999996 |
| typ_1p50V_25C | 4049.209 | 4049.209 | 0.9999999 |
| slow_1p08V_125C | 6680.557 | 6680.557 | 1.0000000 |
| slow_1p35V_125C | 10598.360 | 10598.359 | 1.0000001 |
| fast_1p32V_m40C | 3176.408 | 3176.408 | 1.0000000 |
| fast_1p65V_m40C | 13541.990 | 13541.995 | 0.9999997 |
| typ_1p20V_125C | 44807.630 | 44807.635 | 0.9999999 |
| sf_1p20V_25C | 2331.754 | 2331.754 | 0.9999998 |
| fs_1p20V_25C | 1451.259 | 1451.259 | 1.0000001 |

The figures come from `make power` inside `.ci/run` in a fresh clone at f752a49, and `flows/power.tcl` gave the same at 1bfc0e3 on that build, which made `reports/power.csv` and `reports/power_CORNER.txt`. OpenSTA prints seven significant digits with `report_power -digits 6`, which bounds the agreement. With the duties of the primary inputs alone, `report_power` gave 1330.251 pW at typ_1p20V_25C (+1.82%, design review P1).

ABC needs sg13g2_inv_1, sg13g2_nand2_1 and a buffer (sg13g2_buf_8), and the design needs sg13g2_mux4_1 and sg13g2_ebufn_2. A corner whose library lacks one of them, because that cell's model missed at the corner and was left out, is left out of the power check with a `POWER LEFT OUT` line that names the cell, and has no row in `power.csv`. A design that names a cell outside the kit's CDL is an error that names the cell and the CDL file. `check_power` takes a combinational design with scalar ports and at most 20 primary inputs (one duty each, so 2^20 vectors at most), and refuses a register, a bus port or an output tied to a constant with that rule and the statement that breaks it. Before it runs, it removes the report and the files of that corner from an earlier run in its folder.

## Pin capacitance

`char_capacitance` measures the capacitance of every input and three-state output at each corner from transient runs of the kit SPICE netlist. The pin is ramped from 0 to VDD and back over 1 ns with the other inputs held at a side state and the output unloaded, and the charge drawn from its source over each edge, divided by VDD, gives `rise_capacitance` and `fall_capacitance`. `rise_capacitance` and `fall_capacitance` are each the mean over every side state of the pin, and `capacitance` is their mean. A side state in which the output switches with the pin draws more charge than that mean (sg13g2_nor4_2 D most), so OpenSTA times a net whose receivers all switch with it fast. Every side state of every pin runs its own transient from its own operating point (320 a corner for the eight default cells), and the Z pin of sg13g2_ebufn_2 is measured at both disabled vectors. The decks integrate with Gear at a 10 ps maximum step, with a 0.1 ns lead-in and 2 ns after each edge.

`char_capacitance` is the largest part of `make lib`. For the eight cells at the nine corners it took 497 s of wall time on 2 pinned cores (976 s of CPU for the whole flow, at a65413c with an empty build folder), against 108 s at c201b54, when the deck ramped over 10 ns at a 0.1 ns step and the wider cells took a sample of eight side states. That change moved pin B of sg13g2_xnor2_1 from 4.961 to 5.111 fF and pin C1 of sg13g2_a221oi_1 from 3.000 to 3.094 fF at typ_1p20V_25C. Z of sg13g2_ebufn_2 does not settle within a window, because the stack node of its off driver charges in weak inversion, and it reads 1.2% below a window with 8 ns settles.

## Timing

`char_timing -cell CELLS -corner CORNERS` measures the delay and transition tables of every arc of the named cells from transient runs of the kit SPICE netlist, and `write_liberty` writes them. The arcs come from our own logic. For every input and output, a side state (a level on every other input) sensitises the arc when the output changes with the input, and the sense of the arc follows from the two output levels. Today `char_timing` builds cells whose arcs are unate with one sensitising side state each, and it refuses any other cell before it runs anything, with a message that names the missing kind and its arcs (non-unate arcs, arcs with several sensitising side states, or three-state arcs).

| cell | arcs |
| --- | --- |
| sg13g2_inv_1 | A to Y, negative_unate |
| sg13g2_nand2_1 | A to Y with B=1, B to Y with A=1, negative_unate |
| sg13g2_nor4_2 | each input to Y with the three others at 0, negative_unate |
| sg13g2_buf_8 | A to X, positive_unate |

The input is a straight ramp whose 20 to 80% time is the index value, so the whole ramp is the index divided by 0.6, and delay is taken at 50% of input and output and transition from 20% to 80% of the output, all from the thresholds of the shipped header. Each input edge of each point runs its own transient from the operating point of the state before the edge. In one transient of both edges the inner nodes of the PMOS stack of sg13g2_nor4_2 kept the charge of the first edge, and A to Y rising came out 4.0% fast (229.0 ps against 238.5 ps at mos_tt, 18.6 ps, 23.9 fF), and a trial sign-off of a library built that way found that point 4.7% below its own run. An edge's window doubles until the output lies within 1 mV of its rail at its end, and the maximum step is a thousandth of the window. At each corner one deck per cell runs three points (the least transition at the greatest and the least load, and the greatest transition at the least load) at a four times finer step, and a delay or transition that moves by more than 0.5% stops the command.

The axes start from the kit's. The transition axis is the index of the shipped template that the cell's first delay table names (7 values from 0.0186 to 2.5074 ns), and the load axis is that table's own index, the axis only, so sg13g2_buf_8 runs to 2.4 pF and sg13g2_nor4_2 to 0.6 pF. The kit's tables of sg13g2_ebufn_2 add the output's own `rise_capacitance` or `fall_capacitance` to the load, so a load axis that starts above the template's first load by exactly that capacitance is shifted back, and any other start is refused. Points are then added in rounds. Round 1 simulates the kit grid and the midpoint of every interval of one axis at the kit values of the other. A midpoint is kept where linear interpolation between its neighbours misses it by more than 2% in any delay or transition table of the cell at a written value of the other axis, and the two halves of a kept interval are the next round's candidates. There are at most four such rounds and a last one that fills the grid where kept transitions meet kept loads. Every table of one cell at one corner shares its axes, and each timed cell gets its own `lu_table_template (delay_CELL)`. Each report line of `char_timing` gives the axes and the points added, the worst miss of the written table at every simulated point off its grid, the count of edges that needed a longer window and the finer-step figure.

The CI sample of `make lib` (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor4_2 and sg13g2_buf_8 at typ_1p20V_25C and slow_1p08V_125C) took 416 s of wall time in `char_timing` on 2 pinned cores from an empty build folder, 812 s of CPU for the whole script (`flows/setup.tcl`, the four `define_cell` and `char_timing`, at a4ec407). `make release` in a fresh clone with an empty build folder took 17 min 28 s on 6 pinned cores and 5935 s of CPU (at 83c8c72), which holds the contributor tables, the capacitance at nine corners and the timing of the four cells at the nine corners.

In the sign-off of that release run (`signoff run signoff/pisco-release.toml --release`, SIGNOFF PASS), every one of the 1036 items of the `arcs` check passed. The worst table of the four cells lay 2.70% from the sign-off's own ngspice run (the fall transition of sg13g2_inv_1 between grid points at slow_1p35V_125C), and the median error against the kit's tables was 3.86% to 4.61% at the six corners that the kit ships, with sg13g2_buf_8 furthest at 5.64% to 6.49% (the bound is 25% for plain netlists). Most of our entries are below the kit's (57% to 85% of them, by corner), as a plain netlist without the layout's wiring is expected to be.

`write_liberty` writes one `timing ()` group per arc in the output pin, with `related_pin`, `timing_sense`, `timing_type : combinational`, `cell_rise`, `rise_transition`, `cell_fall` and `fall_transition` in the header's `time_unit` and `capacitive_load_unit`, `max_capacitance` (the last load) on the output and `max_transition` (the last transition) on each related input. A corner without timing is written as before.

## Leakage of one cell at one point

```
export PDK_ROOT=/path/to/pdks     # the folder that holds ihp-sg13g2
bin/pisco leakage -cell sg13g2_nor4_2 -process tt -vdd 1.2 -temp 25
```

It prints a header line and one CSV row per state. The columns are `when,bus,power_pW,VDD_pA,VSS_pA`, then the current into each input in the cell's pin order (`A_pA` and so on), then the current into each three-state output (`Z_pA`), then `extrapolated`. VDD, input and output currents flow into the cell and VSS is the current leaving it, so VDD plus the inputs and outputs equals VSS. A state in which a three-state output is disabled has two rows, with `bus` 0 and 1: the output sits on a bus that another driver holds at that level, and its current is the one from the bus. `bus` is empty in the other rows, whose output current is 0. The power of a row is VDD times the current from every source at 1, the bus included, and Liberty takes the greater of the two bus rows. For sg13g2_ebufn_2 the query prints six rows. `extrapolated` is 1 when the temperature lies outside -40 to 125 C (`extrapolated_outside_C` of `spec/limits`) and 0 inside that range, the ends included. The kit's device models are used there beyond the temperature range of its corners. The value still comes from our own tables, and the unseen points at -52 C and 147.5 C check it like any other.

`write_contributors` compiles each model it writes into a booking list: for every process section the distinct deck terminals of the cell, and for every state and bus level the terms that add up to each pin current and to the power of each contributor type. It keeps the list in `BUILD/cache` under the model's SHA-256, with the SHA-256 of its own body. An evaluation interpolates each distinct deck terminal once and forms every state from those values, so its cost grows with the number of distinct tables, not with the number of states (sg13g2_mux4_1 has 1,064 contributor instances over its 64 states but 18 distinct decks). The query reads the bytes of the contributor model in `BUILD/contrib` to check its seal and digest, then the booking list and the balanced tables in `BUILD/cache`. It reads neither the model's elements nor the tables as simulated, runs no simulation and creates no folder. A booking list that is missing, damaged or made from another model is an error, and `write_contributors` compiles it again. A bad option, a cell that is not in the kit, a kit cell that no flow has characterised into `BUILD/contrib` (the two get different messages), a point outside the grid (0.9 to 1.8 V, -55 to 150 C), a missing or damaged table, booking list or model, or an output that cannot be written (a full disk) gives an error and a non-zero exit. A reader that closes the pipe early (`| head -1`) has what it asked for, so the query then ends quietly with status 0.

## Turnaround

`tools/tat.tcl` is the TAT benchmark. It characterises the eight default cells both ways on the 125-point set of the reference presentation (section "6. Experimental Results"): mos_tt, mos_ss, mos_ff, mos_sf and mos_fs by 1.08, 1.20, 1.32, 1.50 and 1.65 V by -40, 0, 25, 85 and 125 C. The brute-force side runs every state of every cell at every point with the IDDQ reference template. The contributor side builds the tables from an empty cache and evaluates every point in one process. Each cell is then timed at one added point (mos_tt, 1.27 V, 88.3 C) three ways: a direct IDDQ run of its states, one evaluation in the loaded process, and one `bin/pisco leakage` answer as a whole process. Every figure is CPU time, read by each side from `/proc/self/stat` and by bash's `time` for an answer. The benchmark is not part of `make test` or CI. It writes `reports/tat.txt` and `reports/tat.csv`, and `tests/tat.test` works every ratio and the break-even of the committed report again from the CPU times printed in it.

```
taskset -c 2,3 tclsh tools/tat.tcl -evaluations 5000 -repeats 9
```

The committed report comes from that command at 3cc8c11. The contributor side took 40.84 s (39.62 s of tables and 1.22 s for the 1,000 evaluations) against 89.17 s for the brute-force side, a ratio of 2.18, so the method wins from 57 PVT points on. The tables are shared by every point, so the gain grows with the number of points and of cells that share contributors. The worst error of the contributor side over the 129,250 currents and powers of the 125 points is -0.40% (sg13g2_nor4_2, state A&!B&!C&D, VSS, mos_sf, 1.08 V, 25 C), and no value lies beyond 5% or 2 pA.

| cell | states | direct run | evaluation | flow ratio | reference | answer | answer ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_a221oi_1 | 32 | 0.290 s | 1.302 ms | 223 | 145 | 62 ms | 4.7 |
| sg13g2_mux4_1 | 64 | 0.684 s | 1.336 ms | 512 | 305 | 77 ms | 8.9 |
| sg13g2_xnor2_1 | 4 | 0.216 s | 0.488 ms | 442 | 4 | 42 ms | 5.1 |
| sg13g2_nor4_2 | 16 | 0.253 s | 1.186 ms | 214 | 67 | 67 ms | 3.8 |
| sg13g2_ebufn_2 | 4 | 0.453 s | 0.562 ms | 807 | 4 | 47 ms | 9.7 |
| sg13g2_buf_8 | 2 | 0.211 s | 0.208 ms | 1015 | 4 | 39 ms | 5.4 |
| sg13g2_inv_1 | 2 | 0.202 s | 0.120 ms | 1685 | 4 | 26 ms | 7.8 |
| sg13g2_nand2_1 | 4 | 0.216 s | 0.328 ms | 657 | 4 | 36 ms | 6.0 |

The flow ratio is the direct run over one evaluation in a loaded flow, and the reference column is the lowest ratio that the reference presentation gives for the same number of states. The answer ratio is the direct run over one `bin/pisco leakage` answer, whose target is at least 3. Every target was met in that run. An answer starts tclsh and the package (20 ms, the median of `bin/pisco help leakage` in the same run), reads the model's bytes for its digest, the booking list and every balanced table of the section, so its cost grows with the number of distinct decks (18 for sg13g2_nor4_2 and sg13g2_mux4_1). The figures move between runs on a shared machine, because every CPU time includes the machine's own speed at that moment. A second run of the same command at 3cc8c11, whose report was not kept, met every target again with an end-to-end ratio of 2.78 and a break-even at 45 points, and its lowest ratios were 3.50 for the answer of sg13g2_nor4_2 and 396 for the flow of sg13g2_mux4_1.

## Datasheet

`write_datasheet` writes one datasheet per cell from the contributor model, its tables and the measured capacitance, and runs no simulation. `make lib` writes them to `build/datasheet`, and `doc/samples/datasheet/` holds those of sg13g2_nor4_2 and sg13g2_ebufn_2.

| file | holds |
| --- | --- |
| `CELL.md` | pins with direction and capacitance at each corner, output functions and three-state condition, the worst and least state of each corner with the ratio of the worst state to the state mean, the plots, the worst unseen-point error of each section read from `reports/unseen_CELL.txt`, and a state table per corner |
| `CELL.csv` | the state tables of every corner |
| `CELL_plot.csv` | every plotted point |
| `CELL_mos_SECTION.svg` | power against temperature at 1.20 V for one process section, or at the grid's VDD nearest to 1.20 V where the grid does not hold it |
| `CELL_CORNER.svg` | power against temperature at one corner's VDD |

`CELL.csv` has the header `corner,when,bus,power_pW,VDD_pA,VSS_pA`, then `PIN_pA` for each input in pin order and for each three-state output, then `channel_pct,gate_on_pct,gate_off_pct,junction_pct,worst,least`. Currents and power follow the query. The four shares split the state power by contributor type and add up to 100%. `worst` and `least` are 1 on exactly one row of each corner. They are picked by power over every state and bus level, and a tie goes to the state that comes first in the table order, where the first input pin is the most significant bit and bus level 0 comes before 1.

`CELL_plot.csv` has the header `plot,state,bus,temp_C,power_pW,extrapolated`. A plot follows its worst state, its least state and the state mean (`state` is `mean`) over every temperature of the grid, -55 to 150 C in 5 C steps for `make lib`. A section plot picks its states at 25 C and a corner plot at the corner's own temperature, so a state that becomes the worst at another temperature shows as a crossing. Where the grid does not hold 1.20 V or 25 C, the section plots take the grid's nearest value (the lower one on a tie), and the datasheet names it. `extrapolated` has the meaning of the query's column, and those points are drawn hollow under a band labelled extrapolated, which a grid inside -40 to 125 C does not have. The `-title` is shown literally in the head of `CELL.md`, and a title of more than one line is refused before anything is written.

`make datasheet` (`flows/datasheet.tcl`) evaluates every model again and compares it with every state row, flag and plotted point, reads every SVG back from its drawn geometry and compares each point with its plotted value and its hollow marker with the temperature. It also runs the kit SPICE netlist of sg13g2_nor4_2 directly at mos_tt, 1.20 V and 150 C, where the worst state of its mos_tt plot must agree within the limit of `spec/limits`.

## Layout

| path | holds |
| --- | --- |
| `lib/pisco/` | the package, one file per step: netlist, logic, contrib, tables, ngspice, evaluate, capacitance, timing (arcs and NLDM tables), liberty, svg (plots), datasheet, iddq, check (unseen points), written (written Liberty), shipped (shipped Liberty), power (OpenSTA power check), and the commands in `pisco.tcl` |
| `synth/`, `sta/` | the Yosys mapping script and three-state map, and the OpenSTA script of the power check |
| `templates/` | SPICE deck templates of the contributor tables, the IDDQ reference, the capacitance runs and the timing runs |
| `flows/` | characterisation flows written in the command set |
| `signoff/` | sign-off configuration and the pending list |
| `spec/` | locked limits and unseen points |
| `tests/` | tcltest suites, `cases/` (inputs written here), `fixtures/` (files taken from elsewhere), `faults/` (planted test bugs, each with a `[[fault]]` entry in `signoff/pisco.toml`) |
| `tools/` | the command reference generator and the TAT benchmark |
| `doc/` | command reference, design review table and committed samples |
| `reports/` | short reports, each naming the command and commit that made it, and the tables `shipped.csv` and `power.csv` of the same runs as the `shipped_*` and `power_*` reports |
