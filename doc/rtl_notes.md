# SAR logic: testbench and reset test

The only logic of the macro is `rtl/sar_ctrl.sv`. It tracks for 2.5 clock periods, opens the top plates on the falling edge at 2.5T, ends tracking at 3T, sets the first trial at 3.5T and stores one comparator decision on each falling edge from 4.5T to 13.5T, where DOUT and VALID update. A two-flop synchroniser releases the asynchronous reset, and the first track and READY come on the rising clock edge at which its second flop releases, the second after rst falls. No register reads the first flop. With the reset delay D from PD to rst (162 ns at slow, 96 at typ, 60 at fast, the wake bench's probe runs in the sign-off run build/signoff/giebel_sar, schematic), the first track comes T + D to 2T + D after PD falls: 0.52 to 0.87 us at slow, 0.46 to 0.81 us at typ and 0.42 to 0.77 us at fast (wake bench, earliest and latest release phase; see the design notes, section Wake latency, for the runs). An earlier design started the frame one edge later, on the third edge, which gave 0.86 to 1.22 us at slow. We check it in two simulations: a self-checking testbench in Verilator that converts a fixed input set against the converter model, and a reset test in Icarus that looks for unknown outputs.

`python3 -m giebel.rtl` (signoff bench `rtl`, or `make rtl-bench` into build/rtl/) writes the vectors, builds and runs both, and prints `failures` and `unknown_outputs`. It exits non-zero if a tool is missing or fails, or if a figure line is missing or unreadable.

## Testbench

`rtl/tb/sar_ctrl_tb.sv` runs with `verilator --binary --timing` on the 2.8 MHz clock (357.143 ns). Its comparator answers on every rising edge while cen is high, from the static equations of `model/converter.py`: comp is 1 exactly when x > base + sum of d[bit] * weight[bit], with x the input of the conversion in LSB. The input is taken from the vector list when tps falls, and a vector moves on only when its conversion has completed, so a conversion dropped by reset is converted again in the next frame.

Before the first reset every flop holds a random value (`--x-initial unique`, seed `RANDOM_RESET_SEED` in giebel/rtl.py), and no check starts until rst has been asserted once. Every failed check prints one line and adds one to `failures`.

| check | how |
|---|---|
| DOUT | against the model's code at the rise of VALID and again at the rising edge inside the pulse |
| VALID | rises at 13.5T, high for exactly one period, exactly one per completed conversion, never outside a frame |
| frame timing | tps falls at 2.5T, trk falls at 3T, drv and cen rise at 3.5T with d = 1000000000 and fall at 13.5T, the next trk rises at 14T |
| comparator window | cen is high at the rising edges 4T to 13T and at no other edge, so exactly ten decisions are made |
| overlaps | tps only while trk is high, drv and cen never while trk is high, tps falls before trk |
| trial code | d moves only at an edge where drv is high before or after it, or to zero in reset |
| reset levels | every output is low 1 ps after rst rises and at every clock edge while it is high |
| release | trk and READY low after the first rising edge from release, high after the second; both clock edges are watched |
| after release | READY and settled never fall outside reset, settled is high from the first sampling on |
| unknowns | no output bit X or Z after the first reset (Verilator is two-state, see below) |
| completeness | every vector converted, VALID count equal to completed conversions, each reset case dropped exactly one conversion, a cycle limit against a stalled sequence |

The bench stops with an error, and no figure, if its vector file is missing, garbled, truncated or longer than its count says.

### Reset cases

The first release comes 0.3T after a rising edge. Seven resets are then asserted inside a frame, each held and released at its own phase after a rising edge:

| rst rises at | rising edges held | released after a rising edge by |
|---|---|---|
| 0.4T (track) | 3 | 0.02T |
| 2.7T (sampled, before hold) | 2 | 0.25T |
| 3.2T (hold, before the first trial) | 4 | 0.49T |
| 8.3T (bit cycles) | 2 | 0.51T |
| 9.6T (bit cycles) | 3 | 0.75T |
| 6.6T (bit cycles) | 0 | 0.98T |
| 13.2T (before the last decision is stored) | 2 | 0.3T |

Each case must drop its conversion without VALID, and the frame after release must pass every timing check above and give the model's code.

## Input set

`model/vectors.py` (`python3 -m model.vectors OUT`) writes the base, the ten weights and, per conversion, the input x and the code of `Converter.convert_static`. The array has a fixed unit-capacitor mismatch draw, so the thresholds are not exactly binary (bit 9 weighs 511.955 LSB against 511.048 for the bits below it). Each line's weight is the sum of its units, each unit drawn as 1 + 0.01 / sqrt(1.8 * 1.8) * N(0, 1) with seed `MISMATCH_SEED`, which is the cap_cmim mismatch of the IHP SG13G2 ngspice models (capacitors_mod_mismatch.lib, subcircuit cap_cmim) for a 1.8 um by 1.8 um unit.

| inputs | count |
|---|---|
| beyond the range: -1000, -600, -512.5, 511.5, 600, 1000 LSB | 6 |
| 0.1 LSB either side of every transition k * 2^j (j = 1 to 9), and of the first (0 to 1) and last (1022 to 1023) | 1026 |
| uniform over -512 to 512 LSB, seed `INPUT_SEED` | 48 |

Every code from 0 to 1023 is converted at least once. The generator refuses an input closer than 1e-6 LSB to a threshold on its own search path, because the bench and the model sum the weights in a different order. tests/test_vectors.py checks the carries and ends, that the codes equal `convert_static`, and that a missing argument or a garbled file fails.

## Reset test

`rtl/tb/sar_ctrl_reset_tb.sv` runs in Icarus 13 (`iverilog -g2012`). rst is high from time zero with the clock running and comp unknown, and is released at 10.3T. From then on comp follows a fixed LFSR. Every output bit is checked at 0.001T, 0.25T, 1.75T, 5.1T and 9.6T in reset, at release, and then 1 ps and a quarter period after each of the next 90 clock edges (186 checks). `unknown_outputs` is the number of output bits (of 27) that were X or Z at any check.

rst is driven by a process at time zero. A variable declared with the value 1 gives no edge, and Icarus then leaves all 27 outputs unknown until the first rising and falling clock edges (seen in a scratch run). That is the simulator's edge semantics, not the circuit, in which the reset acts on its level.

## Results

All figures are RTL simulations (Verilator 5.046 and Icarus 13) against the model's static thresholds, and none is schematic or extracted.

| figure | value | run |
|---|---|---|
| failures (rtl_bench, max 0) | 0 | signoff sim rtl --corner typ, build/work/rtl/sim2 |
| unknown_outputs (rtl_reset, max 0) | 0 | the same |
| conversions completed | 1080 | the same |
| conversions dropped by reset | 7 of 7 | the same |
| failures with the planted fault | 8 | signoff sim rtl on a patched copy, build/work/rtl/copy2/build/work/rtl/sim_fault2 |

### Planted fault

`tests/faults/frame_one_edge_late.patch` is a deliberate test bug: it passes the second synchroniser flop through one more register before it enables the frame, so the first track and READY come on the third rising edge after release, one edge late. On a patched copy of the tree (build/work/rtl/copy2) the bench reports 8 failures, one at each of the eight releases ("trk or READY not high on the second rising edge after release"), and `signoff sim` reports the rtl_bench row missed. The reset test still reads 0, as expected, because nothing becomes unknown. The clean tree reads 0 (build/work/rtl/sim2).

We also ran the bench by hand on scratch edits of the logic that are not kept in the project (build/work/rtl/mut), to see that each group of checks can fail. These runs were made on the earlier design, whose first track came on the third edge, and were not repeated after the change:

| edit | failures |
|---|---|
| VALID held for two periods | 1078 |
| top plates opened at 3T instead of 2.5T | 2170 |
| bit 2 always kept | 1078 |
| pointer not cleared by reset | 50 |
| d cleared half a period into each track | 1076 |
| drivers and cen on from 4.5T | 7303 |
| settled raised at 9T | 104 |
| synchroniser never released | 2 (stall) |

For the reset test, a dout register without reset gave `unknown_outputs = 10` and cen tied to Z gave 1.

## Not checked

- X and Z in Verilator. It is two-state, so its unknown check cannot fail, and the Icarus test is the only one that sees X. That test runs 45 cycles after release with an LFSR comparator, not the vector set.
- A reset asserted while VALID is high (13.5T to 14.5T), which cuts the pulse short. The conversion has completed by then.
- Release on the same instant as a clock edge, and metastability of the synchroniser. RTL simulation has no setup or hold, so these belong to the timing of the synthesized logic.
- The synthesized netlist on the kit's cells. The power and standby benches run it, and this bench does not.
- Noise, memory, leakage and tracking error. The comparator answers from the static thresholds at the rising edge, with no resolve time.
- Other mismatch draws. One draw is used.
- The exact edge at which settled rises. We check only that it is low until the first track and high from the first sampling on (the logic raises it at 2T).
