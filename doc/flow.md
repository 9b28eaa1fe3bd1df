# Sequencer place and route

The wake-up sequencer, rtl/vintar_seq.sv, is taken through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 and timed at the flow's slow and fast corners. Yosys reads the SystemVerilog with its built-in read_slang frontend (SYNTH_HDL_FRONTEND = slang), and the flow runs to its end (`make finish`) on the 1.2 V standard cells. The last run placed 19 registers and 149 logic cells, with 28 repair buffers and a clock tree of 5 buffers, in a die of 126.6 um by 126.6 um at 34 % utilization.

To run it, type `make flow`. It runs `python3 -m vintar.flow build/flow`, which empties the flow's work folders under build/flow, runs the flow there, counts the violations, times the routed design and prints the figures. Under `signoff`, the flow bench runs the same script into its own run folder. Nothing that the flow writes lands in the source tree.

## What the flow is given

| file | contents |
| --- | --- |
| flow/config.mk | the design, corners, floorplan, hold margin, clock tree and routing settings |
| flow/vintar_seq.sdc | the constraints, read by the flow and again by the timing script |
| flow/tracks.tcl | routing tracks on the cells' grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| flow/fastroute.tcl | a global-routing layer adjustment of 0.3 |
| flow/sta.tcl | the timing of the routed design at one corner |

| setting | value | reason |
| --- | --- | --- |
| CORNERS | slow fast | the flow repairs both corners, not one |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C | |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C | |
| HOLD_SLACK_MARGIN | 0.05 ns | the flow times both corners in one session and the script one at a time |
| CTS_CLUSTER_SIZE | 8 | the Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 100 um | buffers at the root of the tree |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 2 | |

The constraints describe a small block on the 1.2 V domain clocked with the bench clock.

| constraint | value |
| --- | --- |
| clock clk | 20 ns (50 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| derate | set_timing_derate -early 0.95 -late 1.05 |
| input delay (en, rst_n, fs_cycles) | 6 ns max (30 % of the period), 0.3 ns min |
| output delay (pd, fast, ready) | 6 ns max, 0 ns min |
| inputs driven by | sg13g2_buf_4 |
| output load | 10 fF |
| max fanout | 8 |

## Timing and violations

After the flow, the script opens 6_final.odb in OpenROAD once for each corner, with that corner's Liberty alone, the same SDC and its derate, and propagated clocks. It extracts the wires with the flow's OpenRCX rules and scales their resistance and capacitance by 1.11 at the slow corner and 0.89 at the fast one, because the rules hold nominal wires only. The worst path of each path group is then taken, setup (with recovery) and hold (with removal), and the script keeps the worst of each kind. `check_setup` must be clean at both corners.

The violations are the sum of the detailed router's DRC violations, the antenna violations of its final check, and the signal nets that have no wire. Note that the flow exits with success even when detailed routing leaves DRC violations, so these are counted from the DRC report (5_route_drc.rpt), and the count must match the router's last figure in its log. The script fails with a message when a tool is missing, when the flow fails, or when a report or a figure is missing or cannot be read.

The script prints its figures as the flow rows of the specification read them:

```
violations = 0
setup_slow_ns = 12.3220
hold_slow_ns = 0.1771
setup_fast_ns = 13.2075
hold_fast_ns = 0.0663
```

## Results

The figures come from the flow bench of the last whole run of signoff/vintar.toml (.ci/run on a clean clone), on the sequencer with the registered hold; `make flow` gave the same figures.

| row | figure | limit | status |
| --- | --- | --- | --- |
| flow_violations | 0 (0 DRC, 0 antenna, 0 open nets) | at most 0 | met |
| slack_setup_slow | 12.322 ns, at count[6] | at least 0 | met |
| slack_hold_slow | 0.1771 ns, at hold[5] | at least 0 | met |
| slack_setup_fast | 13.2075 ns, at count[7] | at least 0 | met |
| slack_hold_fast | 0.0663 ns, at en_sync | at least 0 | met |

A run of `make flow` took 85 s of user time and 15 s of system time. Detailed routing takes about a third of that.

The flow's own `make lvs` is not used, since it fails as installed. The layout is not checked with the kit's DRC deck here, and no GDS, ODB or DEF is committed.
