# SAR logic through the OpenROAD flow

The SAR sequencer (rtl/sar_ctrl.sv, top sar_ctrl) is taken from RTL to a routed layout by the stock OpenROAD flow scripts (ORFS, $FLOW_HOME) on the ihp-sg13g2 platform. The design has 41 registers: the two-stage reset synchroniser, the cycle counter, holding and settled on the rising edge, and sampled, converting, the pointer, the trial word d, dout and valid on the falling edge.

`python3 -m giebel.flow` runs the whole flow, times the routed design at the slow and fast corners and prints the three figures that the flow bench of signoff/giebel_sar.toml judges. Under signoff it works in $SIGNOFF_DIR/orfs, and `make flow` (flow/flow.mk) runs the same thing in build/flow. Each run starts from an empty work folder.

| file | contents |
|---|---|
| flow/config.mk | ORFS design configuration |
| flow/constraint.sdc | clock, derate, port budgets and the reset bound |
| flow/post_cts.tcl | reads the SDC again on the built tree and repairs timing |
| flow/pre_route.tcl | filler placement ahead of detailed routing |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks and global routing adjustment |
| flow/timing.tcl | own OpenSTA run, one corner loaded |
| giebel/flow.py | runs the flow, the layout DRC and the timing, and reads their reports |

## Floorplan

| item | value |
|---|---|
| die | 126.8 x 126.8 um |
| core | 86.4 x 83.2 um (22 rows), 7185 um2 |
| core utilisation | 42% after synthesis, 50% after buffering and the clock tree |
| margin, core to die edge | 20 um (the stock power ring takes 16.5 um) |
| placement density | 0.60 |
| routing layers | Metal2 to Metal5 |

The stock power grid is kept: a TopMetal1 and TopMetal2 ring, Metal1 follow-pins and TopMetal stripes. The pins are placed by the flow on Metal2 and Metal3 at the die edge.

We replaced the platform's tracks with pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, which sit on the cell grid, and set the global routing adjustment to 0.3.

## Constraints

The clock is 2.8 MHz (357.143 ns) on `clk`. Registers on both edges meet through half-period paths, so a 50% duty cycle is assumed. A setup uncertainty of 1 ns covers jitter and duty-cycle error, and the hold uncertainty is 0.05 ns. Port delays count from the mean clock arrival at the registers (signoff's `at_mean_arrival`), so the SDC is read again after clock tree synthesis and timing is repaired there in place of the stock step.

| port | constraint | reason |
|---|---|---|
| comp | input, max 50 ns, min 0 ns after the rising edge | the latch fires on the rising edge and resolves within 50 ns, and may change right after the edge |
| trk, tps, drv, cen, settled, ready, valid, d, dout | output, max 158.571 ns against both edges, min 0 ns | every output reaches its gate stage within 20 ns of its launching edge, which leaves the rest of the half period to the DAC and the switches |
| rst | set_max_delay 20 ns, hold false path | asynchronous. Every register tolerates its release at any phase, because the sequence waits for the synchroniser, so only the reset tree is bounded |
| outputs | 10 fF load | one gate stage in sar_driver or sar_io and the wire to it |
| clk, rst, comp | input transition 0.6, 0.8 and 1.0 ns | the edges of sar_io's clock inverter, its reset gate and the latch's output stage at the slow corner |

Because cen gates the comparator clock in sar_io, its 20 ns budget to the next rising edge is also the clock-gating setup.

## Corners, derate and repair

- The flow repairs at `CORNERS = slow fast` with the kit's Liberty ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib, slow_1p08V_125C and fast_1p32V_m40C). These files are newer than the platform's copies. Synthesis maps at the slow corner.
- The SDC sets `set_timing_derate -early 0.95 -late 1.05` on cells and nets, so both the flow's repair and the figures include it.
- HOLD_SLACK_MARGIN is 0.1 ns. One hold buffer was inserted after the clock tree.
- The clock tree uses CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100, because Liberty's fanout limit of 8 binds the tree too.

## Fill

FILL_CELLS holds sg13g2_fill_1, _2, _4 and _8 only. The platform's list adds decap cells, which leak by gate tunnelling. The fillers are placed before detailed routing (PRE_DETAIL_ROUTE_TCL), so that the router checks the rows with them in place. No metal density fill is inserted.

## Figures

The figures come from the routed layout with parasitics from the flow's own extraction (OpenRCX, 6_final.spef). `flow/timing.tcl` loads one corner at a time into OpenROAD with the final database, the SPEF and the SDC, as signoff times a digital block.

| figure | limit | value | where |
|---|---|---|---|
| violations | 0 | 0 | route DRC 0, antenna nets 0, layout DRC 0, slew, capacitance and fanout 0 at both corners |
| setup_slack_ns | at least 0 | 17.5034 | slow, the reset bound (rst to dout[0]) |
| hold_slack_ns | at least 0 | 0.1116 | fast, pointer[4] to pointer[3] on the falling edge |

The violations figure adds:

- detailed routing DRC (5_route_drc.rpt, checked against the router's last count in 5_2_route.log),
- antenna nets from the check after detailed routing (5_2_route.log),
- the platform's KLayout deck (sg13g2_minimal) on 6_final.gds, without its density rules,
- Liberty's max slew, capacitance and fanout violations at each corner from the own timing run.

| corner | setup slack | hold slack | worst output path |
|---|---|---|---|
| slow | 17.503 ns | 0.338 ns | release_sync[1] to tps, 17.927 ns |
| fast | 18.528 ns | 0.112 ns | release_sync[1] to tps, 18.528 ns |

The figures were made by `make flow` (build/flow, 78 s wall, 91 s CPU) on the present rtl/sar_ctrl.sv, whose frame starts at the synchroniser's second flop; the worst paths are read from its build/flow/timing/slow.rpt and fast.rpt. The earlier design, with a trk and a READY register, gave 17.510 and 0.117 ns in the same flow. ORFS runs with two threads. Detailed routing takes 19 s of it, and the clock tree 6 s.

## Not checked here

- The deck's density rules. A first run with the flow's `make drc` (build/work/flow/orfs1) reported 15 items, all of them density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) over the whole die. These rules judge the chip's fill, which this block doesn't get on its own.
- LVS of the GDS against the netlist. The flow's `make lvs` fails as installed, so no LVS is run.
- Extraction corners. The platform's OpenRCX rules have one nominal model, so both corners are timed with nominal parasitics, whereas signoff's timing takes max RC at slow and min RC at fast.
- The typical corner, power and IR drop. The flow runs its own IR drop analysis, but nothing reads it.
- Removal on rst, which is a false path by design, and the synchroniser's resolution time.
- Equivalence between the RTL and the routed netlist (the flow's LEC_CHECK is off).
- The netlist here is the flow's own synthesis at the slow corner. The standby and power benches simulate the netlist of rtl/logic.mk, which is mapped at the typical corner by another script, so the layout is not the netlist that those benches simulate.
