# The sequencer through the stock flow

scripts/seq_flow.sh takes rtl/bindr_seq.sv through the stock ORFS flow in $FLOW_HOME with the ihp-sg13g2 platform (`make finish`, design configuration flow/config.mk, constraints flow/constraint.sdc), then reads the routed database and its SPEF again in OpenROAD with the same SDC (flow/report_timing.tcl) and prints three figures through scripts/flow_figures.py:

- `route_violations`: the detailed router's violation count after its last iteration plus the nets over the antenna rule after routing, both from the router's metrics (5_2_route.json);
- `setup_slack` and `hold_slack`: the worst over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the kit's sg13g2_stdcell, in ns. Recovery and removal of the asynchronous clear count with setup and hold.

The command bench `sequencer_flow` in signoff/bindr.toml runs the script (rows flow_violations, setup_slack and hold_slack), and `make flow` runs it with its work folders in build/flow. A failed step, a missing database or SPEF, an OpenROAD error or a figure that cannot be read exits non-zero; tests/test_flow_figures.py checks the reader on tests/cases/flow_route.json and tests/cases/flow_timing.log.

## Settings

- CORNERS = slow fast with SLOW_LIB_FILES and FAST_LIB_FILES, so the flow repairs both corners at once. The Liberty is the kit's (revision 0.1.4, under $PDK_ROOT), which is newer than the platform's copies; the LEF and GDS are the platform's.
- The SDC: a 100 ns clock (10 MHz) on CLK, uncertainty 0.2 ns against setup and 0.05 ns against hold, input and output delays of 20 % of the period on every input but CLK and on every output, sg13g2_buf_4 driving the inputs, 10 fF on each output, a fanout limit of 8, and a 5 % derate, early and late, on every cell and net delay. The input delay covers an input added later, such as an asynchronous clear.
- HOLD_SLACK_MARGIN = 0.1 ns.
- A die of 135 by 135 um around a 100 by 100 um core, whose 17.5 um margin holds the platform's power ring; placement density 0.3.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100 for Liberty's fanout limit of 8.
- Routing tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), and a global-routing layer adjustment of 0.3 (flow/fastroute.tcl).
- Fillers sg13g2_fill_1 and sg13g2_fill_2, no decap, placed before detailed routing (flow/pre_route.tcl), so that the router's count covers them; the flow's own filler step is left empty.

The platform has one set of extraction rules, so both corners are timed on the same SPEF.

## What was run, and the figures

`make flow` at commit 2f44df2, whose RTL takes EN_BIAS and EN_OTA from the second flip-flops of their synchronisers. The stock flow ran in 226 s on a machine busy with a sign-off run.

| Figure | Value | Where |
|---|---|---|
| route_violations | 0 | |
| setup_slack | 78.7755 ns | slow, the recovery check of PG's register against POR_N (20 ns input delay) |
| hold_slack | 0.1263 ns | fast, PG register to itself |

The slow corner's hold slack is 0.3700 ns and the fast corner's setup slack 79.3689 ns. The routed block has 52 cells (12 flip-flops, 25 gates, 2 inverters, 3 clock buffers and 10 repair buffers) and 2433 fillers (the flow's final report). Before the synchronisers were shortened (commit f042dc2) the same flow gave 78.9999 ns and 0.1277 ns with 49 cells. Without the derate lines in the SDC an earlier routed database gave 0.04 ns more setup slack and 0.016 ns more hold slack (with 0.2 ns of uncertainty against hold), so the derate is in effect.

An earlier run with 0.2 ns of uncertainty against hold as well as setup inserted 21 hold buffers for 11 endpoints (69 cells) and gave a hold slack of 0.1198 ns at fast. The committed SDC takes 0.05 ns against hold, on top of the flow's 0.1 ns hold margin.

The flow's KLayout deck (`make drc` in $FLOW_HOME on the same work folder, sg13g2_minimal.lydrc, run once and not part of the bench) reported 15 items, all of them density rules (AFil, GFil, M1 to M5 and TopMetal1 and 2 density and fill), since the flow's metal fill (USE_FILL) is off; no width, space or enclosure rule was reported.

An RTL copy with an active-low asynchronous clear POR_N added beside EN (in a scratch folder, not committed) went through the same flow and SDC with 0 violations, 78.9887 ns of setup and 0.1588 ns of hold slack (with 0.2 ns of uncertainty against hold), and its recovery path started at POR_N, so the SDC constrains the new input without a change.

A flow with FLOW_HOME set to a missing folder, and a copy of the RTL with a syntax error, each made the script exit 1.
