# nervequad sizer

The nervequad sizer sizes and lays out an ultra-low-voltage universal biquad for audio-band sensor filtering in SKY130. It is a Tcl program driven by ngspice control scripts. The blocks are an eight-transistor DTMOS current conveyor (CCII+), the single-CCII+ universal biquad of "Realization of Universal Biquad Using Ultra Low Power DT-MOS Based CCII" (section IV) with a 10 kHz band-pass centre, and its bias block. They run from a supply of 0.4 to 0.6 V with every transistor in weak inversion. The filter starts from supply ramps of 0.1 to 1 ms, those of its start-up bench, but at ff (0.5 V, 27 C), where ramps of 0.3 ms and longer end in a latch with its outputs at VDD ("nervequad sizer: biquad power-up", section 8); a 10 us ramp at ff and a 10 ms ramp at tt, hot_lo and ff leave it in a latch ("nervequad sizer: biquad power-up", section 1), and at ff and 85 C it has no running state at either supply ("nervequad sizer: running state at fast and hot").

Layouts are tiled in Magic 8.3 from hand-drawn leaf cells in `cells/`. The sizing result is the only input of the netlist and layout steps.

## 1 Commands

The two commands below run from the repository root.

| Command | Does |
|---|---|
| `make` | builds the embedded default design: sizes the bias block on the CCII's law, the CCII on that bias, and then R and C of the biquad, from the targets in `design/default.tcl` and the committed tables, into `build/size/bias.tcl`, `build/size/ccii.tcl` and `build/size/biquad.tcl`; then writes `netlist/bias.spice`, `netlist/ccii.spice`, `netlist/biquad.spice` with its twin `netlist/biquad_xccii.spice` (the same schematic under a name that is no cell of the sign-off, so that a bench can hold the CCII as laid out inside it), and the layouts `build/mag/ccii.mag`, `build/mag/bias.mag` with their GDS. `make ccii`, `make bias` and `make biquad` build one block's views. |
| `make test` | runs `make`, the own tests (`tclsh tests/all.tcl`) and then `signoff run signoff/nervequad.toml` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until `signoff/pending` is empty the verdict is `SIGNOFF OPEN`, and every failing item of such a run stands in that list, which CI prints. The readable result table of the last run is `build/signoff/nervequad/spec/table.md`, with its figures in `values.csv` beside it and the whole verdict in `build/signoff/nervequad/report.json`.

The cost of CI is given in the table below, from the `.ci/run` of commit ebf3ad5 on a clean clone with an empty HOME and two cores given to the run (`taskset -c 2,3`, so every step takes two workers). Every ngspice run uses one thread. `.ci/run` prints the same lines at its end. The run is over the 60 min of the plan (`open:ci_time` in `signoff/pending`). A start-up run took 3.4 worker min in the CI run of commit 3977c39, with a smaller bias block, against 4.8 here, and the quiet run at tt took 70 to 96 s in four CI runs of one day (commits 3d9c78e to 542d1dd) on this machine, so a figure of the table can move by a third or more from run to run; the cause is not found.

| Stage | Runs | Time |
|---|---|---|
| Install | nothing missing on this machine | 0 min 1 s |
| `make` | 42 ngspice runs of the bias sizing (12 runs of the resistor candidates, 12 runs of the release candidates, 2 hot runs, 14 runs of the supply and impedance benches at seven corners, the hand-check deck and the cold start-up), 16 of the CCII sizing loop (four benches at four corners), 5 schematic runs of the biquad, one Magic run | 5 min 2 s |
| `tclsh tests/all.tcl` | 405 tests and two listed misses, in child processes on both workers, a rebuild of the 15 gm/ID tables in five processes and of the passive table among them | 1 min 41 s |
| `signoff run signoff/nervequad.toml` | 176 bench runs, DRC, LVS and extraction of 14 cells, 5 planted faults; `report.json` gives 3431 s to the spec rows, 29, 11 and 10 s to DRC, LVS and extraction and 161 s to the faults, partly at once | 59 min 53 s |
| `.ci/run` on a clean clone | all of the above | 66 min 37 s |

The bench runs of that sign-off are listed below, with the time that one worker spent on each bench. Two run at once.

| Bench | Runs | Worker time |
|---|---|---|
| startup | 11 (nine corners, and ff at 85 C with 0.4 and 0.6 V), each of twelve transients and a recovery run | 53.2 min |
| quiet | 12 (nine corners, and tt, ss and ff at 0.6 V) | 12.9 min |
| follow_hold | 9, each of three transients | 9.9 min |
| step | 9 | 9.1 min |
| vag_step | 9 | 8.8 min |
| openx | 9 | 6.6 min |
| follow | 9 | 2.5 min |
| bandpass | 31 (nine corners, ff at 85 C with 0.4 and 0.6 V, 20 mismatch samples at tt) | 3.1 min |
| bias | 9 | 1.3 min |
| bias_startup | 10 (nine corners, and ss at 0.4 V and -40 C) | 1.8 min |
| offset | 30 mismatch samples at tt | 1.8 min |
| loop | 9 | 1.3 min |
| bandpass_vag | 10 (nine corners, and ss at 0.4 V and 85 C) | 1.1 min |
| vag_zout | 9 | 0.3 min |

The bench bandpass_xccii, one run at ss, 0.4 V and 85 C of the band-pass with the CCII as laid out, came after that run; it solves the same two operating points and sweep as bandpass_vag. So did startup_xccii, one run at ff of two transients of 9.3 and 10 ms, mode ii from a 0.3 and a 1 ms supply ramp with the CCII as laid out.

The largest cost is the start-up bench: thirteen transients of 7.6 to 11.6 ms a corner on the schematic, each with a step of at most 5 us, because the power-on hold lets go up to 6.5 ms after the ramp ("nervequad sizer: biquad power-up"). The transients of the quiet, vag_step and step benches follow, about 5,000, 3,500 and 4,000 time points on the extracted cells. The fault of an undersized M6 runs the follow bench at every corner again. `signoff` runs ngspice under the kit's hsa compatibility mode, in which ngspice 42 and later solve every point of a `dc` sweep from a cold start. The openx and follow benches clear the mode for their sweeps (the comment in `benches/openx.sp`), which took the nine openx runs from 42.8 worker minutes at commit 6b27a55 to 4.5, and tests bench3-9.1 and bench3-9.2 hold their figures and sweeps to runs with no mode. The sweep of VDD in `benches/bias.sp` has 21 points on the bias block alone, and a whole run of that bench took 6 s at tt on the schematic under the mode, so it is left as it is. The size step, the table step and the studies run ngspice without a mode.

The steps of the command line are listed below. `tclsh sizer/nq.tcl help` prints them. A step that is not built yet stops with an error and stands in `signoff/pending`.

| Step | Command | Writes | State |
|---|---|---|---|
| Tables | `tclsh sizer/nq.tcl tables` (`make tables`) | `tables/*.tsv`, the gm/ID tables and the passive units, committed | built |
| Size | `tclsh sizer/nq.tcl size` | `build/size/bias.tcl`, `build/size/ccii.tcl` and `build/size/biquad.tcl`; prints the bias resistor choice, the power-on release's capacitor choice, the bias block's supply change, start-up and VAG impedance at the corners, the CCII's bench runs, the biquad's R and C trade, f0 and Q predicted at every corner with the silicon estimate beside them, and the schematic band-pass and quiet runs against the prediction | built |
| Netlist | `tclsh sizer/nq.tcl netlist` | `netlist/*.spice`; every bench takes VAG from `bias` | built |
| Layout | `tclsh sizer/nq.tcl layout` | `build/mag/*.mag`, `build/gds/*.gds` | built for the CCII and the bias block; the biquad layout is not built yet |
| Views | `tclsh sizer/nq.tcl views` | symbols, LEF, Verilog-A, datasheet | not built yet |

`size` takes `-design FILE` (default `design/default.tcl`, the targets). `netlist` and `layout` take `-design FILE` (default `build/size/ccii.tcl`, the sizing result; `build/size/bias.tcl` and `build/size/biquad.tcl` for the other blocks). Every step takes `-out FOLDER` (default the repository root). A step checks that its tools are on the PATH before it starts. The table step runs one ngspice process for each process corner, which sweeps the three temperatures in turn, and the size step one for each corner and bench, as many at once as `NQ_WORKERS` gives, or else as many as the machine has cores. The own tests run their files in child processes on as many workers. Each step writes its files under a temporary name and renames them, and its ngspice runs end with it, so a step that is stopped leaves the earlier outputs as they were. `make` reads the committed tables and never sweeps.

Nine studies run outside the flow and outside `make`. They write their records only into `doc/` and keep their runs under `build/runs/`.

| Study | Command | Record |
|---|---|---|
| X loop bandwidth | `tclsh studies/loop/bandwidth.tcl ?DESIGN?` | loop, quiet and follow benches over a grid of compensation units |
| Corner runs | `tclsh studies/corners/corners.tcl crossings\|lock RECORD ?DESIGN?` | follow, open-X and step benches of one sizing at the crossings or at the corners of the lock |
| CCII admittance at VO2 | `tclsh studies/biquad/port.tcl` | `doc/biquad_port_runs.rst`, what the CCII adds at VO2 beside the X branch, against the predicted gz |
| Bias reference | `tclsh studies/bias/law.tcl ?RECORD?` | `doc/bias_reference_runs.rst`, the transistor reference of `studies/bias/reference.sp` against the law of the former VAG stand-in over process, temperature and supply, its supply change and start-up, and the follow bench on it (155 ngspice runs, about 10 minutes on two workers) |
| Feasibility | `tclsh studies/feasibility/feasibility.tcl ?DESIGN?` | `doc/feasibility.rst`, the lowest supply at which the follow row holds at each process corner and temperature of the lock and at the skew corners of the tables |
| Bias block | `tclsh studies/bias/block.tcl ?RECORD?` | `doc/bias_block_runs.rst`, the law of the signed-off bias block at five process corners, three temperatures and three supplies, the two crossings among them, its supply change, VAG impedance and ring at the lock's corners with typical passives, and study variants against the supply change and the ring (115 ngspice runs, 8 min on three workers at commit ebd8ebf) |
| Biquad DC solutions | `tclsh studies/startup/solutions.tcl ?COMMIT?` | `doc/startup_solutions_runs.rst`, the DC solutions of the biquad in mode ii at the lock's corners with typical passives, counted by forcing VO2, for the working tree and an earlier commit |
| Biquad balance at fast and hot | `tclsh studies/running/balance.tcl` | `doc/running_balance_runs.rst`, the current that the free filter returns at VO2 = VAG in mode ii, X - VO2, the supply current and the DC solutions within 40 mV of VAG, and VDD - VAG, for the built CCII, for redrawn M1 to M10, a lower VAG and a replica and input pair at three times the current density, and with the drain-voltage difference of M1 or M4 or the nfet junctions taken out, at ff and 85 C, tt, cold_lo, hot_lo and hot_hi (94 ngspice runs, 4 min on six workers) |
| VAG buffer | `tclsh studies/bias/buffer.tcl` | `doc/vag_buffer_runs.rst`, output impedance, offset, current, loop margin, kick and start-up of the VAG buffer in `studies/bias/buffer.sp` at the corners and three crossings, with a hand calculation of the impedance at tt |

## 2 Tools

The tools below must be on the PATH. `PDK_ROOT` must name the folder that holds `sky130A`.

| Tool | Use |
|---|---|
| `tclsh` 8.6 with tcltest | the sizer and the own tests |
| `bash`, `setpriv` | ngspice runs of the sizer, which end with it |
| `ngspice` 45 | benches and sizing runs, one thread a run |
| `magic` 8.3 | leaf cells, tiling, extraction |
| `netgen` | LVS, through `signoff` |
| `klayout` | DRC, through `signoff` |
| `signoff` | the project's sign-off (`signoff help`) |
| `make` | the two commands above |
| `python3` with sympy | the closed-form check of the biquad (`checks/closed_forms.py`), which CI installs from PyPI when it is missing |

## 3 Repository

| Path | Holds |
|---|---|
| `sizer/` | the tool: command line, design loading, gm/ID and passive tables, netlist writer, tiler, ngspice runs |
| `tables/` | gm/ID tables and the passive unit table, generated by `sizer/gmid.tcl` and `sizer/passive.tcl` |
| `design/` | the embedded default design targets and sizing |
| `cells/` | hand-drawn leaf cells (`.mag`) and their schematics |
| `netlist/` | schematic netlists, generated by `sizer/netlist.tcl` |
| `benches/` | ngspice decks that `signoff` runs at every corner, the biquad X load they share, and `bias_law.sp` and `bias_release.sp`, which only the sizer runs on the schematic |
| `studies/` | studies outside the flow: X loop bandwidth against the compensation, corner runs of one sizing, the CCII admittance at VO2, the feasibility map of the follow row, the bias reference, the bias block, the VAG buffer and the DC solutions of the biquad |
| `checks/` | own checks: the sympy closed forms of the biquad, which read the parameters as JSON on stdin and print f0, Q and the transfer of every mode |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review and reports |
| `tests/` | own tests, with the inputs written here in `cases/` and the planted-fault patches in `faults/` |
