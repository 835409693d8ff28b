# Design notes

Short notes on what went wrong while the first cut was built, with the cause and the fix. Figures are schematic unless a note says otherwise, and each names its run.

## Operating point of the whole circuit in power-down

The first `codes` run at typ failed before time zero with every node at NaN. In power-down the drivers are tri-stated and the sampling gates and top-plate switches are off, so every bit line and both top plates float. The kit's cap_cmim puts 55 mOhm in series with each unit, and against the picosiemens of the off devices this left the operating-point matrix singular. Every simulation of the whole circuit now runs with `rshunt=1e12` (in the `[spice]` options of signoff/giebel_sar.toml). At 1.3 V the shunts draw about 1 pA a node, which is far below any current the benches judge.

## Time step collapse

Three integration settings each stopped one whole-circuit run with 'timestep too small', always at a regenerative edge. Gear at reltol = 1e-4 stopped the wake case `row_1015` at typ on a comparator edge, with the first latch, whose NAND SR latch was replaced later (see doc/comparator_notes.md). Trapezoidal integration stopped mismatch sample 2 of the codes bench at 0.285 us, and trapezoidal integration with xmu = 0.4 stopped the wake case `row_1015` at fast at 1.009 us. Both of those are the moment at which the Schmitt trigger of the reset release in sar_io switches. With the present latch, Gear at reltol = 1e-4 finished all three failing cases with the expected codes (debug runs in build/runs/gear). The project therefore runs Gear at reltol = 1e-4. A looser reltol is avoided because it would allow about half an LSB of error on the top plates.

## One d_cosim instance a circuit

Two d_cosim instances of one model corrupt ngspice's list of hybrid models (ten crashed, two never started a frame), so each whole-circuit simulation holds exactly one macro. The wake and standby benches need the macro in several states, so they run one simulation a case (giebel/cases.py) as command benches.

## Figure names

signoff reads figures printed as `name = value` and files them under the bench's name. A line such as `codes.error_lsb = 0` is not read at all, so every bench prints bare names (`error_lsb = 0`, filed as codes.error_lsb).

## Power-down current of the always-on block

The first standby run at the fast corner drew 495 nA from VDD and VREF with the logic left out, against 500 nA for the whole macro. A run with an ammeter in each block's supply (build/runs/standby_probe.sp) put 437 nA in sar_io, whose wide buffers leak with a full VDD across their off devices at 125 C. The sampling block drew 24 nA, the latch 17 nA, the preamp and the bias 6 nA each, and VREF 5 nA.

## Preamp tail current

The bias block's diode was first drawn as a 4 um by 1 um PMOS, while the preamp tail is four copies of a 16 um by 1 um unit, so the tail ran at about 16 uA instead of 4 uA in the first whole-circuit runs. The diode now is exactly the tail unit (16 um by 1 um in two fingers). The codes, wake and power figures in the README come from runs made after this change.

## SAR logic on kit cells

The standby and power benches run the SAR logic as its synthesised netlist on the kit's standard cells, on VDDL behind the header in sar_io, so that the whole converter is transistors there. `make logic` reads rtl/sar_ctrl.sv into Yosys (read_slang), maps it onto the typical Liberty of sg13g2_stdcell with dfflibmap and abc, merges the inverters that abc gives every flop on rst and on the falling clock, and maps constants to a tie cell. giebel/write_logic.py then writes build/logic/sar_ctrl.spice from the Yosys JSON, in the kit's own pin order, with VDD on vddl and VSS on vss. The netlist is built, never committed, and its first line names the script that wrote it.

| cells | count |
|---|---|
| sg13g2_dfrbpq_1 | 42 |
| sg13g2_nor2_1, sg13g2_a21oi_1 | 20 each |
| sg13g2_inv_1 | 9 |
| sg13g2_mux2_1 | 8 |
| other gates, one tie cell, one buffer | 33 |
| all | 132 cells, 1866 MOS, 2901 um2 of cell area |

Every input of the cells used here drives gates only, so an input held at VDD while VDDL is at VSS (rst and comp in power-down) finds no diffusion to forward-bias. One inverter takes rst for all 42 flops and one takes the clock for the 30 falling-edge flops, so sar_io sees one gate on rst and nine flops and an inverter on clkg.

### Two views of one netlist

circuits/giebel_sar.spice instantiates `sar_ctrl` with vddl and vss, and the deck chooses the view by what it includes.

| view | files | benches |
|---|---|---|
| d_cosim | circuits/sar_ctrl_cosim.spice, where sar_ctrl wraps sar_ctrl_cosim and leaves vddl and vss open | codes, wake (through benches/fixture.spice) |
| kit cells | the kit's sg13g2_stdcell.spice and build/logic/sar_ctrl.spice | standby, power |

benches/fixture_chip.spice holds the chip side of the macro without a view of the logic, and benches/fixture.spice adds the d_cosim view to it. The deck includes the kit's cell file, not the generated netlist, because signoff also supplies kit cells to a plain deck and a second copy would define every cell twice. giebel/cases.py writes out $PDK_ROOT in the decks of command benches, and can put the d_cosim view in place of the gate view for one case.

The power bench is a command bench (giebel/power.py). It runs benches/power.sp twice side by side, once on kit cells and once in d_cosim, and averages supply and reference power over two whole frames after the first. It prints total_uw from the kit-cell run, and analog_uw from the d_cosim run, which is the analog part alone because d_cosim draws no current. If the two runs convert different codes it exits non-zero and prints no figure.

### Power-down state of the logic

Read at the fast corner from the ammeter run build/work/logic/ammeter_fast_1 (schematic, kit cells), in the window from 2 to 6 us with CLK running:

| node | level |
|---|---|
| VDDL | 11 to 14 uV |
| header gate (pdi) | 1.32 V, header off |
| header midpoint | 1.291 V |
| rst | 1.32 V, held by sar_io |
| RESET_B of every flop | below 1 uV |
| clkg and the falling-edge clock in the logic | below 0.1 mV |
| comp | 1.32 V from the latch |
| flop outputs (release_sync1, pointer0, d9) | about 10 uV |
| logic outputs at sar_io (trk_l, dl0) | 0.2 mV |

No node of the gate netlist floats, and the logic draws no current from VDD. Its vddl pin carried -1.0 nA, which is gate current from rst and comp returning through VDDL to the clamp.

### Results

All figures are schematic with the logic on kit cells, except the DAC, which is extracted from the drawn array in the later runs.

| figure | limit | value | run |
|---|---|---|---|
| standby.current_na, fast | 500 nA | 141.4 nA (IBIAS 7.1 nA into the pin) | build/work/logic/standby_fast, schematic DAC |
| standby.current_na, fast | 500 nA | 153.8 nA (IBIAS 7.1 nA into the pin) | build/work/logic/standby_fast_2, extracted DAC and the blocks of that time |
| standby.current_na, fast, bias enables exchanged | must exceed 500 nA | 5180 nA, then 5191 nA on the later blocks (IBIAS 1024 nA) | build/work/logic/fault_standby_fast and fault_standby_fast_2, each on a patched copy |
| power.total_uw, typ | 100 uW | 16.58 uW (VDD 11.07, VREF 5.52) | build/work/logic/power_typ_4 |
| power.analog_uw, typ, d_cosim | | 12.84 uW | build/work/logic/power_typ_4 |
| codes converted, typ | equal in both views | 722, 137, 886 in both | build/work/logic/power_typ_4 |

The logic and its clock therefore take about 3.7 uW at typ. The standby split at the fast corner (build/work/logic/ammeter_fast_2, 153.8 nA) is sar_io 81.6 nA, sampling 25.9 nA, latch 19.4 nA, driver legs from VREF 12.8 nA, preamp 7.8 nA, bias 5.3 nA from VDD and 0.9 nA from VREF. The logic's vddl pin carried -1.0 nA, as above.

### Inner nodes in operation

The converter on kit cells was run with its inner nodes saved at the fast corner for two conversions (build/work/logic/nodes_fast, 2 ns steps, 11.3 us) and at the slow corner through release and the first track (build/work/logic/nodes_slow_fine, 0.2 ns steps, 2.2 us). At 2 ns steps the slow run stopped at the reset release like the typ run (build/work/logic/nodes_slow), so no conversion on kit cells was read at the slow corner.

| reading | slow | fast |
|---|---|---|
| VDDL at 90%, after PD falls | 7.2 ns | 5.0 ns |
| rst released, after PD falls | 150.7 ns | 47.5 ns |
| first track, after PD falls | 1.052 us | 1.051 us |
| VDDL, lowest at a clock edge | 0.907 V | 0.990 V |
| codes | | 722 and 137, both as asked |
| residue change over the last 20 ns before a decision | | 0.07 mV at most |
| top plates against VCM at sampling | -0.10 and +0.38 mV (first) | +0.02 and +1.95 mV (first), +1.31 and +0.78 mV (second) |

- Every residue had settled well before its decision, and each decision went the way of its residue down to 0.66 mV.
- VDDL dips at every clock edge for about 2 ns, by 16% at slow and 25% at fast, while the logic's clock tree and the driver gate stages charge from the 18 um by 18 um decap behind the header. The codes come out right, but a larger VDDL decap would be a cheap margin.
- While VDDL ramps up at release, the flop outputs rise to about 0.4 V for 2 ns at slow before the reset holds them. en is held low by sar_io then, so the drivers stay off, and no output pin moved (below 0.1 mV).
- clkg rises before VDDL when PD falls in the high phase of CLK. It reaches only gates in the logic.
- No logic node or output crossed a rail by more than 65 mV (comp at the release edge). At fast, bit line 5 dipped to -0.17 V for a few ns at some trial edges, which is the driver and array and not the logic.

### Failures met on the way

- The first generated netlist included the kit's cell file itself. With the deck including it as well, every cell would have been defined twice. The netlist now leaves the include to the deck.
- The power run on kit cells stopped at typ with 'timestep too small' at 0.28 us, where the reset release's Schmitt trigger switches, about 80 ns after PD falls. The d_cosim view passes the same point. Holding the logic's rst input at VDD made the failure go away, while 20 fF or 200 Ohm on rst, Gear order 1, trapezoidal integration, Sparse instead of KLU, itl4 = 50, trtol = 1, gmin = 1e-10, abstol = 1e-10, reltol = 1e-3, vntol = 1e-4 at 10 ns steps and 100 pF on the VDD pin did not (runs build/work/logic/all_*_typ). Steps of at most 0.2 ns passed, and so did vntol = 1e-5 at 2 ns steps, which power.sp now uses. The same setting failed at 3, 5 and 10 ns steps, so the bench passes this point by a narrow margin, and a change elsewhere in the circuit can stop it again. The cause was not found.
- The kit cells add 1866 PSP devices to the circuit, and a time point of the whole circuit took about 88 ms with them against 14 ms in d_cosim. Four conversions at 0.5 ns steps and three at 1 ns steps each ran past the bench's 20 minutes (build/work/logic/power_typ_2, power_typ_3), so the bench converts three at 2 ns steps and averages the last two. power_typ_4 still took 23.5 CPU minutes on kit cells and 4.3 on d_cosim, against a target of about 15 minutes.

### Power-down current below 100 nA

The stretch row asks for 100 nA at the fast corner. All three attempts change sar_io only, and were simulated on copies of the project with the standby bench's ammeter run (a script in the run folder puts a 0 V source in each block's supply pins of a copy of giebel_sar). None is in the product.

| attempt | change in sar_io | standby at fast | sar_io | run |
|---|---|---|---|---|
| none | | 141.4 nA | 81.2 nA | build/work/logic/ammeter_fast_1 |
| 1 | every output that is low in power-down (trk, en, clkc, clkg, biasen, fast, DOUT, VALID, READY) takes its pull-up from VDDL, so that no off PMOS holds VDD | 105.7 nA | 44.5 nA | build/work/logic/stretch1_ammeter_fast |
| 2 | as 1, with the header pair at 8 um instead of 16 um and the VDDL decap doubled | 99.1 nA | 37.9 nA | build/work/logic/stretch2_ammeter_fast |
| 3 | as 2, with each output pin a NOR of its inverted logic signal and pdi, all on VDDL, in place of the NAND on VDD | 92.1 nA | 30.8 nA | build/work/logic/stretch3_ammeter_fast |
| 3, on the later blocks | as 3 | 103.4 nA | 31.2 nA | build/work/logic/stretch3b_ammeter_fast |

The first four rows used the blocks as they stood when the work began. The other blocks changed before the last row: the driver legs' VREF leakage rose from 4.0 to 12.8 nA and the sampling block's from 23.7 to 25.9 nA, so attempt 3 no longer reaches 100 nA. Those blocks without it read 153.8 nA (build/work/logic/ammeter_fast_2).

None of the attempts is kept. The last one misses the row on the present blocks, and none of them has been through the wake, codes, io_wake and power benches at the corners, which must show that the slower pull-up through the narrower header changes no edge or wake time. What is left in sar_io is mostly the NAND halves of the trk, en and clkc isolation gates, the stacked NMOS of the outputs held high (trkb, enb, biasenb, fastb, pdi), the PD and CLK input gates, the reset release and the 8 um header. The other 72 nA are in blocks outside sar_io.

## Driver legs and the input gates' leakage at fast

With the codes bench in its present order (code 8 right after code 1015), code 8 read 7 at the fast corner, with the first-cut top-plate switch and with the present one alike (schematic, build/work/sample/codes_fast_before and codes_fast; extracted array, build/runs/codes_fast_ext). The inner nodes showed the cause. At ff, 1.32 V and 125 C the off bottom-plate gates leak about 1.5 uA a side from the input into the bit lines, about 0.7 uA of it into bp9, and the driver legs let the held lines sit 0.5 to 0.8 mV off VREF and VSS. That shrinks the DAC by about 0.15 % against the sampled input, which is 1.2 mV at the comparator near either end of the range, and more than the half LSB that a mid-code input has. The rising order of the first cut had converted code 8 first, where it happened to fall on the right side.

We widened the legs of bits 9 to 6 to three times what settling needs (bit 9 now 12 um PMOS and 4.5 um NMOS in each stacked pair). The held lines now sit within 0.3 mV of their rail at fast, and code 8 converts exactly (build/runs/codes_fast_drv, extracted array). The legs below bit 6 stay at minimum size, because their weights leave their share of the error under 0.05 mV. The wider enables load en and enb more. The io_wake bench, which hangs sar_driver on sar_io, gives 1.05 ns and 1.16 ns edges for them at slow (build/runs/io_wake_slow).
