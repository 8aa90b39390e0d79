# Sequencer place and route

The sequencer (`rtl/snap_pulse_seq.sv`) goes through the stock OpenROAD flow scripts on sky130hd, unchanged, with our own `flow/config.mk` and `flow/snap_pulse_seq.sdc`. `flow/run.tcl` calls the flow's make in a folder of its own, times the routed layout once for each Liberty corner in a fresh OpenROAD session, and prints the figures of the `flow` bench. The flow's own parallelism follows the CPU affinity it is started with.

    taskset -c 2,3 signoff sim signoff/snap_pulse.toml flow --corner tt

Outside signoff, `make flow` runs the same script into `build/flow`.

## Settings

| Setting | Value |
|---|---|
| synthesis | yosys through the flow's own script, its default Verilog front end |
| clock | 7.8125 ns (128 MHz), uncertainty 0.10 ns setup and 0.05 ns hold |
| derate | 0.95 early and 1.05 late, on cells and nets, clock and data |
| slow corner | `sky130_fd_sc_hd__ss_100C_1v60` |
| fast corner | `sky130_fd_sc_hd__ff_n40C_1v95` |
| repair | both corners at once (`CORNERS = slow fast`), setup and hold margins 0.1 ns |
| floorplan | `CORE_UTILIZATION` 50 %, aspect ratio 1, core margin 4 um, placement density 0.60 |
| parasitics at sign-off | the flow's OpenRCX extraction of the final layout (`6_final.spef`) |

The flow's own timing repair after the clock tree is skipped (`SKIP_CTS_REPAIR_TIMING`). In its place `flow/post_cts.tcl` reads the SDC again with the tree built, so that the port delays count from the mean clock arrival at the registers, and then repairs and legalises. The flow unsets `SDC_FILE` by that step, so the path is passed on as `SNAP_SDC`.

The slow Liberty is the kit's slowest view at 1.60 V. The kit has no view at 125 C, so 100 C stands in for the hot end.

## Port budgets

The strobe rises on one clock edge and cmp is read two edges later, so the loop through the comparator owns 15.625 ns. We split it as below, from the mean clock arrival at the registers.

| Part | Budget (ns) | How it is checked |
|---|---|---|
| clock to strobe at its port | 2.0 | output delay of 5.8125 ns on strobe |
| strobe port to the comparator | 1.0 | in the input delay of cmp |
| comparator decision | 5.0 | in the input delay of cmp |
| comparator to the cmp port | 1.0 | in the input delay of cmp |
| margin | 4.625 | in the input delay of cmp |
| cmp port to its register, setup included | 2.0 | input delay of 13.625 ns with a multicycle of 2 |

Hold on cmp is checked against the strobe's own edge (multicycle hold of 1) with an earliest arrival of 0 ns. The comparator's output latch holds the decision until the next strobe, which comes two clocks after the read at the earliest. The other inputs (rst_n, start) and outputs (track, src_en, snk_en, code, done, busy) get half a period outside. Every input is driven by a `sky130_fd_sc_hd__buf_2`, and every output carries 10 fF.

## Results

From `taskset -c 2,3 signoff sim signoff/snap_pulse.toml flow --corner tt` at commit 46f2add on two cores: 1.5 minutes for the flow and 93 s for the whole bench.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| setup slack (ns) | 0.475 | 1.420 | flow_setup_slack, 0.475 met |
| hold slack (ns) | 0.663 | 0.191 | flow_hold_slack, 0.191 met |
| strobe output, setup slack (ns) | 0.571 | 1.468 | |
| cmp input, setup slack (ns) | 0.475 | 1.420 | |
| router violations | 0 | | flow_route_violations, met |

The worst setup path is the cmp budget at the slow corner (cmp to `src_en`, 0.475 ns of slack against its 2.0 ns), and the strobe output follows with 0.571 ns against its 2.0 ns. The worst hold path is between two state registers at the fast corner.

| Layout | Value |
|---|---|
| die | 65.69 x 65.69 um |
| core | 57.50 x 54.40 um |
| standard cells | 164 (35 registers, 87 multi-input gates, 14 inverters, 20 repair buffers, 8 clock buffers and inverters) |
| cell area | 1944 um2, 62 % of the core after repair |

The flow also routed with no violation at 35 % (die 76.96 um square) and at 65 % (die 58.60 um square, 78 % of the core after repair), with `CORE_UTILIZATION` set on make's command line. We kept 50 % to leave room for repair buffers if the sequencer grows.

## Bench

Each figure must come from a report that parsed, or the bench exits non-zero.

- `setup_slack_ns` and `hold_slack_ns` are the worst over both corners of OpenSTA's `report_checks`, five paths per group. Every path in a report must end in a slack line whose sign agrees with its MET or VIOLATED.
- `route_violations` counts the entries in the detailed router's DRC report. That report is empty when the layout is clean, so the count must equal the router's last total in its log.
- `check_setup` must report nothing at either corner (no unconstrained endpoint, unclocked register or loop).

The parsing is in `flow/reports.tcl` and its tests in `tests/flow.test`, with short report excerpts in `tests/cases/flow`.

The flow's `make lvs` is not run, because it fails as installed.
