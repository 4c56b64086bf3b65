# Controller flow

The controller reuna_ctrl is taken from the SystemVerilog in rtl/ to a routed GDS on sky130_fd_sc_hd with the kit's stock OpenROAD-flow-scripts ($FLOW_HOME). Yosys reads the RTL with its built-in read_slang. The clocks are clk_logic at 12.8 ns (78.125 MHz) and the feedback clock fb at 6.4 ns (156.25 MHz).

## Running the flow

From the project's root, run:

    python3 flow/run_flow.py

or, as the signoff bench that judges the figures:

    signoff sim signoff/reuna.toml flow --out build/flow/sig

The script empties the flow's work folders under build/flow/, runs `make finish` in the flow with flow/config.mk, then loads the final database and SPEF in OpenSTA once for each corner, with only that corner's Liberty read. The flow's log is build/flow/flow.log, and its results, reports and logs are in build/flow/{results,reports,logs}/sky130hd/reuna_ctrl/base/. The timing reports of the final check are sta_CORNER_*.rpt in the reports folder. The whole run takes about 8 minutes. The script prints each stage as it starts, and it exits non-zero when the flow fails, when it runs over 25 minutes, or when a report is missing or cannot be read.

| File | Contents |
|---|---|
| run_flow.py | runs the flow and the final timing, prints the figures |
| config.mk | flow settings: corners, floorplan, repair margins |
| reuna_ctrl.sdc | clocks, derates, port delays and the clock-domain crossings |
| sta.tcl | final timing, power and cell count at one corner |

The report parsing is in bench/flow_measure.py, tested by tests/test_flow_measure.py.

## Corners and constraints

The flow repairs timing at two corners from the kit's Liberty:

| Corner | Liberty | Use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup and hold repair, final timing |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup and hold repair, final timing |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | synthesis, final power and cell count |

Every cell and net delay is derated by 5% (0.95 early, 1.05 late) in the SDC. Setup repair stops at a margin of 0.2 ns and hold repair at 0.1 ns. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

The register port (reg_addr, reg_wdata, reg_we) and every output are timed against clk_logic with 2.56 ns (20% of the period) outside the block. The analog status inputs are timed for setup against clk_logic and have no hold check, because they change at any time and are synchronised by sync_status. The reset assertion is asynchronous and its release is synchronised in each domain, so rst_n is a false path.

clk_logic and fb are asynchronous to each other. Every path between them is held to one fb period (6.4 ns) from the launching clock pin by `set_max_delay -ignore_clock_latency`, and its hold check is dropped. Clock groups are not used because they would remove the bound on the Gray bus into sync_gray, whose ten bits of one count must reach the synchroniser in the same clk_logic cycle. The bound also covers the beat into the fb domain and the path from reference_lost to the lock output.

The stock adder map is turned off (ADDER_MAP_FILE empty), so ABC maps the adders. With the kit's full-adder cells, the ripple chains from the Gray decoder through the window count to window.history missed 12.8 ns at the slow corner by about 0.2 ns after clock tree synthesis, and by 0.75 ns after global routing. Note that the flow takes the clock period for ABC from the SDC, which is in ns, and passes it on as ps, so ABC maps for the shortest delay it can reach.

## Figures

| Figure | Meaning |
|---|---|
| route_violations | detailed-route DRC violations of the final route, from the router's metrics and checked against its DRC report |
| slack_slow_ns, slack_fast_ns | worst setup, hold, recovery or removal slack at that corner, with the derate |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | the two parts of the above |
| timing_violations_CORNER | endpoints with negative slack at that corner |
| cell_count, cell_area_um2 | placed cells without fill, tap and decap cells, and their area |
| core_area_um2 | core area of the floorplan |
| power_mw | total power at the typical corner, with OpenSTA's default activity |

Note that the flow extracts one set of nominal parasitics, which both corners use in the final timing. The power figure counts the clock tree but assumes OpenSTA's default switching activity on data nets, so it is higher than the estimate of bench/logic_power.py.

## Results

These figures come from `signoff sim signoff/reuna.toml flow` on the RTL in rtl/. The flow took 5.5 minutes and 8.1 CPU-minutes.

| Figure | Value |
|---|---|
| route_violations | 0 |
| slack_slow_ns (setup, hold) | 0.337 (0.595, 0.337) |
| slack_fast_ns (setup, hold) | 0.134 (2.877, 0.134) |
| constraint_warnings | 0 |
| cell_count | 1,610 |
| cell_area_um2 | 15,108 |
| core_area_um2 | 33,868 (40% utilization) |
| power_mw (typical) | 3.05 |

The worst setup path at the slow corner runs from the fb-domain flop reference_lost to reg_rdata[0] within the 6.4 ns crossing bound. The worst hold paths at the fast corner are the removal checks from the reset synchroniser of clk_logic.

## What is left out

The flow's `make lvs` fails as installed, so it is not run. LVS, DRC and antenna checks of the layout are not part of this bench.
