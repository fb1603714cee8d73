# Trim logic through the OpenROAD flow

`trim_sar` is placed and routed on sky130hd by the kit's stock OpenROAD-flow-scripts. `make flow` runs `flow/run.sh`, which takes `rtl/trim_sar.sv` from synthesis to a routed database in `build/flow/` (not committed), times that database with OpenSTA at a slow and a fast corner, one corner per session, and runs the detailed router's rule check on it. It prints three figures, which the bench `flow` of the sign-off configuration holds to the specification.

```
route_violations = 0
slack_slow_ns = 0.1080
slack_fast_ns = 0.0705
```

The slack at a corner is the worst of setup (with recovery) and hold (with removal), with the derates of the SDC (0.95 early and 1.05 late on cells and nets) and the parasitics that OpenRCX extracted from the routed database. The violation count is the number of markers that `check_drc` leaves in the final database, and it must agree with the report that `check_drc` writes. A missing log or figure, a tool error or a disagreement stops the script with a message and no figures (`flow/figures.py`, tested by `tests/test_flow.py`).

## Flow settings

The settings are in `flow/config.mk`. Everything else is the platform's default.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog with its built-in `read_slang`, as `make logic-test` does. A `.sv` file alone would go to `read_verilog -sv`. |
| ABC_CLOCK_PERIOD_IN_PS | 5000 | The flow otherwise copies the text after `-period` in the SDC, which is a Tcl variable here. |
| CORNERS | slow fast | Repair sees both corners at once. |
| SLOW_LIB_FILES | `sky130_fd_sc_hd__ss_n40C_1v60.lib` | See below. |
| FAST_LIB_FILES | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | See below. |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | The block is small and routes clean at these values. |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | Covers the step from placement estimates to extracted parasitics. |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | Port delays count from the mean clock arrival at the registers, which is known only once the tree is built. After CTS we read the SDC again with `::clock_tree_built` set, then run `repair_timing` and detailed placement. The flow has unset SDC_FILE by then, so the path is passed as TRIM_SAR_SDC. |
| OR_SEED | 1 | Fixed seed for the detailed router. |
| NUM_CORES | 2 | Set by `flow/run.sh` unless NUM_CORES is given. |

## Corners

The logic runs from the always-on supply at 1.62 to 1.98 V and −40 to 105 °C. The kit's hd libraries stop at 1.60 V for ss and at 1.95 V for ff, and the hot ones are characterised at 100 °C, so no library lies exactly on a corner of that range. We take the library at or just outside each end and choose the temperature by timing the routed database with both candidates (the database of the logic with one ignored fire per trial, same SDC, one OpenSTA session for each library).

| Library | Worst setup (ns) | Worst hold (ns) | Used as |
|---|---|---|---|
| ss_n40C_1v60 | 0.123 | 0.129 | slow |
| ss_100C_1v60 | 0.250 | 0.266 | |
| ff_n40C_1v95 | 0.754 | 0.090 | fast |
| ff_100C_1v95 | 0.757 | 0.115 | |

At 1.60 V the cells are slower cold than hot, so the slow corner is the cold one, which is also the specification's slow corner (1.62 V, −40 °C). At the fast end the cold library gives the lower hold slack. It is 30 mV below 1.98 V. Timing the database of the earlier one-decision-a-period logic with `ff_n40C_1v76` as well (no derate) showed cell and clock delays falling by about 14 % over those 190 mV and the hold slack by 12 ps, so the last 30 mV are worth about 2 % of delay, inside the 5 % early derate, and about 2 ps of hold slack.

## Port constraints

The SDC (`flow/trim_sar.sdc`) sets a 200 MHz clock on CLK with 0.2 ns of setup and 0.05 ns of hold uncertainty. Port delays are given against `at_mean_arrival clk` from the sign-off tool's SDC helpers, so they count from the mean clock arrival at the registers, before and after the tree alike.

| Port | Min (ns) | Max (ns) | Driver or load | Basis |
|---|---|---|---|---|
| DOUT[7:0] | 2.6 | 3.8 | `lpflow_inputiso0p_1`, standing in for the column's DOUT driver | DOUT holds the last decision until SAE rises 2.6 ns after CLK, and is valid 1.2 ns later. Near its trip during calibration it can come later, which the logic's second ignored fire absorbs (Trim logic, Sampling DOUT). |
| CAL_START | 0.1 | 2.0 | `buf_4` | Synchronous request from the memory's control logic. |
| TRIM_SHIFT, TRIM_DI | 0.1 | 2.0 | `buf_4` | Serial access to the codes, synchronous to CLK and registered like CAL_START (Trim logic, Serial access to the codes). |
| RST_N, PD | | 2.5 (path) | `buf_4` | Asynchronous. A max delay of half a period with no hold or removal check. |
| CAL, TS, TM | 0 | 5.0 − 2.6 + decode, over two periods | 50, 30, 20 fF | The trim array must have decoded the code before the SAE that reads it. |
| CAL_DONE, TRIM_DO | 0 | 2.0 | 10 fF | Leave the macro. |

RST_N and PD each reach only their own two-flop synchroniser. The reset synchroniser clears every other register asynchronously and releases them at a clock edge, so the release is timed by recovery and removal checks like any register path.

Apart from the asynchronous inputs, the only timing exception is on CAL, TS and TM, a multicycle path of two periods for setup with the hold check kept on the launching edge. It holds because the logic never counts the fire of the period in which a trial code changes, and the memory reads no column before it has registered CAL_DONE, which rises with the written codes and stays low while the chain shifts (Trim logic, Timing of a calibration). A code launched at an edge is therefore first read by the SAE 7.6 ns later, and the port must deliver it 7.6 ns minus the decode time after that edge. DOUT, CAL_START, TRIM_SHIFT and TRIM_DI are single-cycle paths, each into its own register with no logic in front. TRIM_SHIFT also reaches the CAL_DONE register through one gate.

The loads are the gate area of the trim array's inputs in `design/trim_array.spice` (about 15 fF on TS and 2 fF on each TM bit and on CAL per column) plus about 100 µm of wire.

The decode time is the delay from the logic's port, through a `buf_4` and 15 fF of wire, to the midpoint of the slowest unit driver in one trim array. `flow/trim_decode.sp` measures it with transistors (`cd flow && ngspice -b trim_decode.sp` prints `decode_ns`). The deck is set for the slow corner, and the other rows come from the same deck with its `.lib` corner, `vao` and `.temp` lines changed.

| Corner | decode_ns |
|---|---|
| ss, 1.62 V, −40 °C | 1.52 |
| ss, 1.62 V, 105 °C | 1.41 |
| tt, 1.80 V, 25 °C | 0.80 |
| ff, 1.98 V, −40 °C | 0.49 |
| ff, 1.98 V, 105 °C | 0.53 |

The SDC takes 1.55 ns when the slow corner is timed and 0.55 ns at the fast one (the variable TRIM_SAR_CORNER, set by `flow/run.sh`). The flow itself loads both corners in one session and gets the slow value.

## Results

The figures at the top come from one `bash flow/run.sh` on this machine, on the logic with TRIM_SHIFT and TRIM_DI registered at the input. All three rows are met.

| Figure | Value |
|---|---|
| route_violations | 0 |
| slack_slow_ns | 0.1080 |
| slack_fast_ns | 0.0705 |
| standard cells | 851 without tap and fill cells, including 127 flip-flops (785 cells and 7000 µm² after synthesis) |
| cell area | 8507 µm² with 225 tap cells, 50 % of the core |
| die | 134.3 µm × 134.3 µm |

The run time was not measured for this run. The run before the input registers took 2 min 35 s of wall time and 199 s of user CPU on 2 cores (`/usr/bin/time -v`), of which global routing 35 s and detailed routing 1 min 10 s.

Worst slack of each path group in the same database, from an OpenSTA session on it with the flow's SDC at each corner:

| Paths | Slow setup (ns) | Slow hold (ns) | Fast setup (ns) | Fast hold (ns) |
|---|---|---|---|---|
| registers to CAL, TS, TM | 1.690 | 1.488 | 5.581 | 0.431 |
| DOUT to dout_sample | 0.132 | 2.872 | 0.759 | 2.652 |
| CAL_START to cal_start_sample | 1.953 | 0.370 | 2.567 | 0.151 |
| TRIM_SHIFT, TRIM_DI to their registers and CAL_DONE | 1.635 | 0.373 | 2.460 | 0.152 |
| register to register | 0.323 | 0.624 | 3.589 | 0.160 |
| reset release (recovery, removal) | 2.468 | 0.108 | 2.470 | 0.070 |
| registers to CAL_DONE | 1.486 | 1.116 | 2.390 | 0.309 |
| register to TRIM_DO | 1.389 | 1.203 | 2.362 | 0.340 |
| RST_N, PD (max delay) | 1.875 | | 2.334 | |

Both corners are set by the removal check of the reset release. The tightest setup path at the slow corner is DOUT, whose 1.2 ns window holds the flow's input buffer (a `clkdlybuf4s15_1`, 0.390 ns after 0.027 ns of port wire) and the register's setup (0.349 ns). The DOUT registers see 0.966 ns of clock latency there, so they take DOUT 0.200 ns after the CLK edge at the macro's pin. The co-simulation's bridges keep the figures of the routed logic before the serial chain (0.915 ns of latency, so 0.183 ns after the edge), which take DOUT 17 ps earlier than the present registers do, on the safe side (Trim logic, Use in ngspice).

Before TRIM_SHIFT was registered, its path to the code registers, through a fan-out buffer and three gates of the shift and hold selection, was the tightest setup path of the block at the slow corner (0.093 ns of slack, with slack_slow_ns = 0.0874 and slack_fast_ns = 0.0613 in that run). It now ends at shift_sample, or at CAL_DONE through one `nor3_1`, with 1.635 ns.

### Serial ports at the CLK pin

`flow/pin_timing.tcl` times the serial chain's ports from the ideal edge at the CLK pin, so that a controller outside the block can use them. It reads the routed database and the SDC like the flow's own report, then sets an input delay of 0 on TRIM_SHIFT, TRIM_DI and CAL_START and an output delay of 0 on TRIM_DO and CAL_DONE, against `clk` with no reference pin. The setup time at the pin is then the period less the setup slack, the hold time the negative of the hold slack, and the data arrival time of an output the time after the edge at the pin. Its hold checks from the inputs show as violated in the log, which is expected with an input delay of 0. The figures below include the SDC's clock uncertainty and 5 % derates.

```
FLOW_RESULTS=build/flow/results/sky130hd/trim_sar/base TRIM_SAR_SDC=flow/trim_sar.sdc \
TRIM_SAR_CORNER=slow FLOW_LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib \
openroad -no_init -no_splash -exit flow/pin_timing.tcl
```

| Port | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) |
|---|---|---|---|---|
| TRIM_SHIFT | 0.297 | 0.626 | 0.173 | 0.261 |
| TRIM_DI | −0.011 | 0.693 | 0.068 | 0.280 |
| CAL_START | −0.021 | 0.696 | 0.066 | 0.281 |

| Output, after the CLK edge at the pin | Slow (ns) | Fast (ns) |
|---|---|---|
| TRIM_DO settled | 2.479 | 0.806 |
| TRIM_DO first change | 2.219 | 0.723 |
| CAL_DONE settled | 2.382 | 0.778 |
| CAL_DONE first change | 2.132 | 0.692 |

The setup of TRIM_SHIFT comes from its `nor3_1` in front of the CAL_DONE register. The slow corner's hold times are the longer ones, because its clock tree is slower (0.96 ns to the registers).

## Slow-corner miss of the one-decision-a-period logic

The first logic applied one trial code per CLK period, let the columns fire on it 2.6 ns later and judged DOUT at the next edge through two gates in front of the trial registers. Its flow run gave slack_slow_ns = −2.511 (registers to CAL, TS, TM), with −0.341 on DOUT and −0.006 on CAL_START, while route_violations = 0 and slack_fast_ns = 0.1074 were met.

The miss came from the schedule, not from the flow. At ss, 1.60 V and −40 °C a `dfrtp_1` takes about 0.79 ns from clock to Q and an output `buf_4` about 0.43 ns. The trim code had 2.6 − 1.55 − 0.2 = 0.85 ns from the register clock to the port, so even a register that drove the port directly would miss by about 0.4 ns, and the sign-magnitude conversion and the CAL multiplexer brought the path to about 3.3 ns. Two variants of the flow (MATCH_CELL_FOOTPRINT = 0 with ABC_CLOCK_PERIOD_IN_PS = 2500, and the same at CORE_UTILIZATION = 60 and PLACE_DENSITY = 0.75) moved the slack by less than 60 ps.

The fix gives every trial code the period after the one in which it changes, registers DOUT and CAL_START with no logic in front, and times CAL, TS and TM over two periods. A calibration now takes 18 cycles from the registered CAL_START edge to CAL_DONE at VOTES = 1, instead of 8.

## Notes on the tools

- The router's own report, `5_route_drc.rpt`, is empty both for a clean route and when nothing was checked. We run `check_drc` on the final database instead, and the marker category that it creates shows that the check ran. Moving one placed cell onto another gave four markers and four listed violations (the case in `tests/cases/flow/`).
- With a `-reference_pin`, an input delay carries the reference register's clock latency even under `set_max_delay -ignore_clock_latency` (0.96 ns on PD in an early run of this flow). The asynchronous inputs therefore get a plain `-clock clk` input delay.
- The platform sets MATCH_CELL_FOOTPRINT = 1 after the design's configuration is read, so a variant that clears it must set it on the command line.
- The GDS is not checked by KLayout or Magic here. The routed figure is the router's own rule check.
