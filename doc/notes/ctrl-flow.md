# Controller flow: the stock OpenROAD flow on ASAP7

The controller `mazclk_ctrl` (rtl/*.sv) is taken through the kit's stock
OpenROAD flow (ORFS under `$FLOW_HOME`, platform asap7) by
`flow/ctrl_flow.tcl`, with `flow/ctrl.mk` as its design configuration and
`flow/mazclk_ctrl.sdc` as its constraints. The script empties
`build/flow/ctrl`, runs the flow there from RTL to the final report in three
goals (through the clock tree on one thread, routing on eight, the final
report on one; flow-cpu.md), and then times the routed layout once for each
corner. The
flow bench `bench/flow.tcl` (signoff bench `flow`, no corners) runs the script
and prints its figures. Nothing is written outside `build/`.

## 1. Clocks

The three clocks are defined on their ports, in ps as the platform expects.
cal_clk is the prescaler output halved, fvco·7/(2N), which is fvco/8 at
N = 28, and fdiv is fvco/N. Both are taken at the fastest ring, band code 0 at
0.20 V at ff, which the vco bench gives as 15.12 GHz (vco-band-plan.md). The
table below lists the clocks.

| Clock | Rate | Derivation | SDC period |
|---|---|---|---|
| clk_ref | 250 MHz | reference | 4000 ps |
| cal_clk | 1.890 GHz | 15.12 GHz / 8 | 529 ps |
| fdiv | 540 MHz | 15.12 GHz / 28 | 1851 ps |

Both ring-derived periods are rounded down. Note that the cal_clk rate is
above the bound of 1.8 GHz that ctrl-crossings.md gives.

## 2. Constraints

The constraints follow the crossings of ctrl-crossings.md. They are listed in
the table below.

| Path | Constraint | Reason |
|---|---|---|
| reg_write, reg_address, reg_wdata | input delay 1200 ps max, 0 min, against clk_ref | register port, one reference domain |
| every output | output delay 1200 ps max, 0 min, against clk_ref, 2 fF load | static levels and s to the analog blocks |
| rst_n | false path | asserts at once, each domain's reset synchroniser releases it |
| request into `request_sync.meta`, frozen into `acknowledge_sync.meta` | false path to the D pin | first synchroniser stages |
| `count_cal` to clk_ref | max delay 4000 ps, clock latency ignored, no hold check | read a cal_clk period plus two reference periods after its last change at the earliest, so one reference period leaves the other to the acknowledge synchroniser |
| fdiv to `gray_meta` D pins | max delay 1851 ps, clock latency ignored, no hold check | one fdiv period bounds the skew across the Gray bus |
| all | derate 0.95 early, 1.05 late | 5% on cells and nets |

The Gray exception starts from the fdiv clock rather than from the Gray
registers, because synthesis merges the top Gray bit with the top binary bit
(ctrl-flow-gray-bus.md). The timing session repeats the derate after reading
the SDC, so the figures never go without it.

## 3. Flow settings

The settings of `flow/ctrl.mk` that differ from the platform's defaults are
listed in the table below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog sources |
| ABC_CLOCK_PERIOD_IN_PS | 529 | the SDC's periods are variables, which the flow's own period scan cannot read |
| ABC_AREA | 1 | a faster carry chain in the cal_clk counter (ctrl-flow-calcount-setup.md) and 4% fewer cells |
| CORNER | WC | the platform's default corner is the fast one, so synthesis is pointed at the slow one |
| CORNERS | WC BC, with the platform's WC and BC NLDM lists | every later step times and repairs both |
| ASAP7_USE_VT | RVT LVT | low-threshold cells for the cal_clk counter (ctrl-flow-calcount-setup.md) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 20 ps | hold is repaired with room at the fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | 676 violations after the first routing pass, none after the fifth |
| NUM_CORES | 1, 4 for routing | set by the script for each goal (flow-cpu.md) |

Of the 3918 cells of the final netlist without taps and fill, 198 are LVT and
the rest RVT.

## 4. Bench figures

The bench prints the figures below. `route_violations` is the detailed
router's count after its last pass (`detailedroute__route__drc_errors`).
Each slack is the worse of setup and hold in an OpenROAD session of its own
that reads only that corner's Liberty, the final database `6_final.odb`, the
committed SDC and the flow's OpenRCX extraction `6_final.spef`, with clocks
propagated. Any STA warning other than the kit's Liberty notes (STA-1212) and
the lack of a common period between fdiv and clk_ref (STA-1010) stops the
bench, so an exception that matches nothing cannot pass. Area and cell count
are the flow's standard cells without fill (tap and tie cells included), and
the power is the flow's report_power at the WC corner, with every clock
toggling at its SDC rate and the flow's default activity. `cpu_s` counts the
bench and every process that it waited for.

The figures below come from `signoff sim` of a scratch copy of
`signoff/mazclk.toml` with the flow bench added. They are figures of the
routed and extracted layout.

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 | flow_violations, met |
| slack_slow_ps | 43.6 | flow_slack_slow, met |
| slack_fast_ps | 22.0 | flow_slack_fast, met |
| area_um2 | 451.2 | |
| power_uw | 326 | |
| cells | 4214 | |
| cpu_s | 946 | |

Detailed routing takes 5.3 of the 9.5 minutes of wall time and about 10 of
the 16 CPU minutes.

## 5. Slack by clock

The worst path of each group is listed in the table below, in ps, from the
bench's timing reports (`build/flow/ctrl/timing_WC.rpt` and `timing_BC.rpt`).

| Group | WC setup | WC hold | BC setup | BC hold |
|---|---|---|---|---|
| cal_clk | 43.6 (count_cal) | 62.8 | 283.3 | 28.9 |
| clk_ref | 292.7 (trim law) | 50.6 | 632.3 | 22.0 (gray_meta to gray_ref) |
| fdiv | 1328.8 | 64.4 | 1598.7 | 28.0 |
| max delay (Gray bus) | 1684.5 | | 1776.1 | |
| reset recovery, removal | 344.9 | 96.0 | 445.8 | 39.0 |

The trim law (five restoring steps in one reference cycle) has 293 ps of its
4000 ps left at the slow corner, and the cal_clk counter 44 ps of its 529 ps.

## 6. Corner pairing

The flow times both corners against one cal_clk, so the slow corner's logic
meets a clock that only a fast ring can make. At ss the vco bench's top band
is 9.00 GHz, which gives cal_clk at 1.125 GHz (889 ps). The constraint is kept
at the fast ring's rate for both corners.

## 7. Layout fault

`tests/faults/ctrl_route_single_pass.patch` caps the detailed router's
iterations (`DETAILED_ROUTE_END_ITERATION = 1` in `flow/ctrl.mk`). The router
then stops after its first repair pass, and the flow still writes a routed
layout with the violations in it. Applied to a clone of the repository and
run through `signoff sim` as in section 4, the bench printed
route_violations = 65, so flow_violations was missed, while both slack rows
were still met (43.4 and 22.0 ps). The rerun took 993 CPU seconds.

## 8. What was run and what was not

The flow runs synthesis, floorplan, placement, clock-tree synthesis, global
and detailed routing, fill and the final report. The GDS merge in KLayout is
left out, because nothing reads the GDS. The flow's `make lvs` fails as installed and is not run, and neither
KLayout DRC on the GDS nor signoff's own timing check (the controller has no
configuration of kind block) was run.
