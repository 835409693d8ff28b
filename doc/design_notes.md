# Design notes

Short notes on what went wrong while the first cut was built, with the cause and the fix. Figures are schematic unless a note says otherwise, and each names its run.

## Operating point of the whole circuit in power-down

The first `codes` run at typ failed before time zero with every node at NaN. In power-down the drivers are tri-stated and the sampling gates are off, so every bit line floats. The kit's cap_cmim puts 55 mOhm in series with each unit, and against the picosiemens of the off devices this left the operating-point matrix singular. Every simulation of the whole circuit now runs with `rshunt=1e12` (in the `[spice]` options of signoff/giebel_sar.toml). The shunts draw about 1 pA a node, but on a node that nothing drives they are as strong as its leakage, so they set the voltage of every floating node, the floating plates among them: the bottom plates in power-down and the top plates during the bit cycles. Through the inner node of each cap_cmim unit they put about 1 GOhm from each top plate to VSS, which a chip does not have. The wake bench therefore runs with 1e13 Ohm, and the top plates are held at VSS in power-down (section Top plates in power-down).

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
| sg13g2_dfrbpq_1 | 41 |
| sg13g2_nor2_1 | 20 |
| sg13g2_mux2_1 | 19 |
| sg13g2_nor2b_1 | 12 |
| sg13g2_a21oi_1 | 6 |
| other gates, one tie cell, one buffer | 23 |
| all | 121 cells, 1856 MOS, 2865 um2 of cell area |

The counts are those of `make logic` on the present rtl/sar_ctrl.sv (build/logic/synth.log, and the MOS count from the kit's cell netlists). The first cut, whose frame started one edge later through a trk and a READY register, had 42 flops and 132 cells.

Every input of the cells used here drives gates only, so an input held at VDD while VDDL is at VSS (rst and comp in power-down) finds no diffusion to forward-bias. One inverter takes rst for all 41 flops and one takes the clock for the 33 falling-edge flops, so sar_io sees one gate on rst and eight flops and an inverter on clkg.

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

The converter on kit cells was run with its inner nodes saved at the fast corner for two conversions (build/work/logic/nodes_fast, 2 ns steps, 11.3 us) and at the slow corner through release and the first track (build/work/logic/nodes_slow_fine, 0.2 ns steps, 2.2 us). At 2 ns steps the slow run stopped at the reset release like the typ run (build/work/logic/nodes_slow), so no conversion on kit cells was read at the slow corner then. These runs had 0.5 pF of MIM on VDDL; the section VDDL droop below reads the present circuit at slow and fast.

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
- VDDL dipped at every clock edge for about 2 ns, by 16% at slow and 25% at fast, while the logic's clock tree and the driver gate stages charged from the 18 um by 18 um decap behind the header. The codes came out right; the MOS decap of the section VDDL droop replaced it.
- While VDDL ramps up at release, the flop outputs rise to about 0.4 V for 2 ns at slow before the reset holds them. en is held low by sar_io then, so the drivers stay off, and no output pin moved (below 0.1 mV).
- clkg rises before VDDL when PD falls in the high phase of CLK. It reaches only gates in the logic.
- No logic node or output crossed a rail by more than 65 mV (comp at the release edge). At fast, bit line 5 dipped to -0.17 V for a few ns at some trial edges, which is the driver and array and not the logic.

### Failures met on the way

- The first generated netlist included the kit's cell file itself. With the deck including it as well, every cell would have been defined twice. The netlist now leaves the include to the deck.
- The power run on kit cells stopped at typ with 'timestep too small' at 0.28 us, where the reset release's Schmitt trigger switches, about 80 ns after PD falls. The d_cosim view passes the same point. Holding the logic's rst input at VDD made the failure go away, while 20 fF or 200 Ohm on rst, Gear order 1, trapezoidal integration, Sparse instead of KLU, itl4 = 50, trtol = 1, gmin = 1e-10, abstol = 1e-10, reltol = 1e-3, vntol = 1e-4 at 10 ns steps and 100 pF on the VDD pin did not (runs build/work/logic/all_*_typ). Steps of at most 0.2 ns passed, and so did vntol = 1e-5 at 2 ns steps, which power.sp used for a while. The same setting failed at 3, 5 and 10 ns steps, and at the slow corner it never passed (build/work/logic/nodes_slow), so no conversion on kit cells ran at slow. The solver took a 2 ns step across the trip and Newton did not recover. power.sp now keeps the solver off the trip with breakpoints every 0.1 ns from 0.22 to 0.42 us, from a pulse source that drives only a 1 MOhm resistor; rst then falls in 0.32 ns from 90% to 10% at slow, with one crossing of VDD/2 and no bounce (build/work/r2/droop_slow), and the bench converts at all three corners. Breakpoints from a pulse of zero width did not help, because ngspice 45 gave them only for its first few periods.
- Three changes of the power deck's solver were tried to shorten its run on kit cells, which is the longest of the sign-off (scratch copies of the slow deck to 3 us, one thread each, not kept): a maximum step of 5 ns in place of 2 ns stopped with 'timestep too small' at a clock edge (0.54 us at slow, 2.68 us at typ); trtol = 20, chgtol = 1e-13, and both together each stopped the run at 0.21 us without a message; KLU in place of Sparse ran the 3 us in 462 s against 519 s. None is used: the first two fail, and the third saves about 11% of the run, which did not justify a new set of runs at every corner.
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

None of the attempts is kept. The last one misses the row on the present blocks, and none of them has been through the wake, codes, io_wake and power benches at the corners, which must show that the slower pull-up through the narrower header changes no edge or wake time. What is left in sar_io is mostly the NAND halves of the trk, en and clkc isolation gates, the stacked NMOS of the outputs held high (trkb, enb, biasenb, fastb, pdi), the PD and CLK input gates, the reset release and the 8 um header. In that run the other 72 nA were in blocks outside sar_io, and the top plates' hold in power-down now adds about 28 nA in sar_preamp (section Top plates in power-down).

## Driver legs and the input gates' leakage at fast

With the codes bench in its present order (code 8 right after code 1015), code 8 read 7 at the fast corner, with the first-cut top-plate switch and with the present one alike (schematic, build/work/sample/codes_fast_before and codes_fast; extracted array, build/runs/codes_fast_ext). The inner nodes showed the cause. At ff, 1.32 V and 125 C the off bottom-plate gates leak about 1.5 uA a side from the input into the bit lines, about 0.7 uA of it into bp9, and the driver legs let the held lines sit 0.5 to 0.8 mV off VREF and VSS. That shrinks the DAC by about 0.15 % against the sampled input, which is 1.2 mV at the comparator near either end of the range, and more than the half LSB that a mid-code input has. The rising order of the first cut had converted code 8 first, where it happened to fall on the right side.

We widened the legs of bits 9 to 6 to three times what settling needs (bit 9 now 12 um PMOS and 4.5 um NMOS in each stacked pair). The held lines now sit within 0.3 mV of their rail at fast, and code 8 converts exactly (build/runs/codes_fast_drv, extracted array). The legs below bit 6 stay at minimum size, because their weights leave their share of the error under 0.05 mV. The wider enables load en and enb more. The io_wake bench, which hangs sar_driver on sar_io, gives 1.05 ns and 1.16 ns edges for them at slow (build/runs/io_wake_slow).

## Wake latency

The first cut started the first track on the third rising clkg edge after the logic's reset fell. That reset falls a delay D after PD falls, set by the reset release in sar_io (about 150 ns at slow), so the first track came 2T + D to 3T + D after release, 0.86 to 1.22 us at slow: for most release phases at slow no conversion could start within the specification's 1 us. The wake bench did not see it, because it released at one phase only, 1.00 us before the third edge, and the datasheet and doc/rtl_notes.md gave 0.71 to 1.07 us, leaving D out.

The frame now starts on the edge at which the synchroniser's second flop releases, the second rising edge after rst falls (rtl/sar_ctrl.sv, doc/rtl_notes.md). Both flops stay, and no register reads the first. The first track therefore comes T + D to 2T + D after release.

The wake bench (giebel/wake.py) first runs a probe release, which measures D and the clkg edges at the corner. It then releases at the two ends of the phase range: the earliest, with the reset free 3 ns before a clkg edge, so that this edge already clocks the synchroniser, and the latest, with the reset free 3 ns after that edge. Each of the two is run for codes 8 and 1015. The bench checks that each release landed on its side of the edge, and prints every delay from release to the first track. Every run, the probe included, starts in power-down from the operating point with PD high, with 1e13 Ohm shunts in place of the configuration's 1e12, so VCM and both top plates start at VSS, where the power-down holds them (section Top plates in power-down). Each case prints the plates and VCM at its release. The locked figure wake.error_lsb is the worst first-conversion error of the four cases, the project row wake_latency takes the latest delay, and the project row wake_codes holds every conversion after the release within 3 LSB of its ideal code (code_error_lsb).

| corner | D, probe | earliest, release to first track | latest | first-conversion error | every code against ideal | plates and VCM at release |
|---|---|---|---|---|---|---|
| typ | 96.4 ns | 0.457 us | 0.808 us | 0 LSB | 0 LSB | 0.0011 V |
| slow | 162.9 ns | 0.523 us | 0.875 us | 0 LSB | 0 LSB | 0.0002 V |
| fast | 61.8 ns | 0.422 us | 0.773 us | 0 LSB | 0 LSB | 0.0043 V |

All are schematic, with the extracted array and comparator and the logic in d_cosim, from the sign-off run of the clean-clone `.ci/run` of commit 4d0eda9 (copied to build/signoff/giebel_sar), on the present circuit with the 19.8 pF VDDL decap below. With the 9.9 pF decap tried first, D was 155.4 ns at slow and 54.4 ns at fast, and the latest delay 0.867 and 0.766 us (build/work/wake2_slow, wake2_fast). The wake deck keeps steps of at most 2 ns. With up to 5 ns, as the codes deck now takes, the reset came free 154.8 ns after PD in the latest case for code 1015 at slow against 162.2 ns in the probe, so that case released before its edge and the bench failed it (phases_missed = 1, /work/scratch/wake/slow). The reset release's trip is sensitive to the step size, and the bench's 3 ns margins need the probe and the cases to take the same steps. The wake deck also puts a breakpoint at least every 0.9 ns from 40 to 240 ns after its release, in the probe and in every case, because a 2 ns step across the Schmitt trigger's trip stopped the earliest case for code 8 at slow with 'timestep too small' at 1.246 us (build/work/wake_fix_slow).

### Inner nodes at the earliest release

VCM and the preamp's bias have 0.36 us less between release and the first sampling at the earliest phase. We ran the earliest case for code 8 at slow and fast with the inner nodes saved, from the wake bench's own decks to 6.5 us (build/work/inner, copies of the bench's decks with more nodes saved, not a bench of the project). Each starts, as the bench does, from the operating point with PD high.

| reading | slow | fast |
|---|---|---|
| first track after release | 0.523 us | 0.422 us |
| both top plates and VCM at the release | 0.0002 V | 0.0043 V |
| top plates' lowest point between release and first track | -0.150 V | -0.188 V |
| VCM at the sampling edge, against its value at VALID | 0.4411 V against 0.4472 V | 0.4445 V against 0.4447 V |
| top plates' difference at the sampling edge | 0.006 mV | -0.018 mV |
| preamp bias vbp at the sampling edge, against at VALID | 0.65136 V against 0.65153 V | 1.10224 V against 1.10237 V |
| residue change over the last 20 ns before each decision | 0.06 mV at most, but 0.34 mV on a 38 mV residue and 0.14 mV on 12 mV | 0.12 mV at most, on an 828 mV residue |

- VCM reaches its value about 0.2 us after release on the fast-start section. The first track then joins both plates, about 0.5 V below it, and pulls VCM down to 0.10 V at slow (0.17 V at fast), from where the fast start brings it back. When the top plates open VCM is 6.1 mV low at slow and 0.2 mV low at fast. That is a common-mode error of both plates alike; their difference is 0.006 mV, and the first code was exact at both phases and both codes. The slow corner has the least margin here.
- Every small residue had settled before its decision. The larger change at slow, 0.34 mV over the last 20 ns before the fifth decision (bit 5's trial, on a 38 mV residue), is a tail with a time constant of about 20 ns: the trial's step on the top plates kicks the held lines of the small bits, and their minimum legs restore them slowly (see the bit lines in the section VDDL droop). It leaves 0.1 to 0.2 mV, up to 0.1 LSB, at the decision, up to the whole of the driver's settling budget (0.1 LSB, meant to be met in 100 ns, here at 178 ns). At slow a code transition decided at bit 5 can therefore move by up to about 0.1 LSB. The codes and wake benches' inputs do not lie that close to a transition, so they cannot show it.
- In this view clkc rises up to 0.08 V above VDD at slow (0.07 V at fast) at clock edges where the d_cosim outputs switch, whose bridges are ideal sources with 50 ps edges. With the logic on kit cells (the VDDL droop runs below) clkg stays within 43 mV of VDD.
- While the blocks power up at release the top plates are pushed from VSS to below it, to -0.15 V at slow and -0.19 V at fast at the lowest, and they sit between -0.09 and +0.04 V when the first track resets them to VCM. The junctions of the top-plate switches are then forward-biased by less than 0.2 V, which passes nothing that the first track does not clear.

## Top plates in power-down

In power-down sar_io holds tps high, so the top-plate switches stay on, and sar_bias switches only the top end of its VCM divider, so its lower 200 kOhm holds VCM at VSS. Both top plates therefore sit at VSS however long the power-down lasts, and the first track after release charges them up to VCM, the direction in which the two-NMOS switch has its full gate drive.

Floating plates would not stay low. The park devices of sar_preamp hold the input pair's drains, and with them its channel, at VDD, so each input gate drives its gate current into its plate, 9.8 pA at slow with the plate at 0.6 V (a DC run of sar_preamp alone in power-down, build/work/gate_pd). At -40 C the off switches and junctions sink far less than that, so a floating plate rises above VCM: without the hold, the operating point with PD high and 1e13 Ohm shunts put both plates at 0.68 V at tt, 1.08 V, -40 C (the crossings' wake bench on a copy of the project with sar_io and sar_bias as they were, /work/scratch/before/build/work/wake_typ_low_cold_before). There the switch has its source at VCM and about 0.6 V of gate drive at ss, 1.08 V, -40 C, too little to bring the plate back within the first track, and each later track removes only part of what the frame before left.

What the hold costs, read at fast:

| reading | figure | run |
|---|---|---|
| power-down current of the macro, logic on kit cells | 186.2 nA | standby, build/work/standby_fix_fast |
| of which sar_preamp | 35.7 nA | blocks_standby, build/work/blocks_standby_fix |
| of which sar_io, its VDDL pin included | 87.8 nA | the same |
| gate current of one input device with its plate at VSS | 17.0 nA | DC run of sar_preamp alone, build/work/gate_pd |
| sar_io's tps stage, NOR with pdi and stacked inverter | 2.4 nA | io_wake with an ammeter on the stage, build/work/io_split |
| gate current of the four top-plate switch devices, drawn from VDD through tps | 4.1 nA | DC run of sar_sample alone, build/work/gate_pd |
| VCM in operation, from a DC run of sar_bias alone (typ / slow / fast) | 0.4466 / 0.4472 / 0.4447 V | build/work/vcm_dc |

PD raised during a conversion connects both plates to VCM, which then falls to VSS with the divider's 200 kOhm and its 12.6 pF of decap and plates, a time constant of about 2.5 us. The bit lines that the drivers held at VSS follow the plates down while floating, to -0.29 V at slow and -0.09 V at fast, and leakage returns them slowly. A junction forward-biased by 0.29 V at -40 C conducts nothing measurable. We read this in two runs of the wake deck at slow and fast with PD raised again at 9 us, during the bit cycles of the second conversion, and released at 12 us (build/work/pdentry, copies of the wake deck with more nodes saved, not a bench of the project). The interrupted conversion gave no VALID, and the two conversions after the second release read 8, as did the first.

Most of the added power-down current is the input pair's gate current, with the full VDD across its oxide while its plates sit at VSS. Parking the preamp's outputs at VSS instead of VDD could remove most of it, since the channel would then sit near the gates, but that changes the drawn sar_preamp and was not simulated.

## VDDL droop

With the logic on kit cells, VDDL dipped for about 2 ns at every clock edge, to 0.907 V at slow (16%) and 0.990 V at fast (25%), with 0.5 pF of MIM (18 um by 18 um) behind the header (build/work/logic/nodes_slow_fine and nodes_fast, section Inner nodes in operation). The drivers' gate stages sit on VDDL, and the P legs' gates that hold a bit line low must stay above VREF less a threshold for those legs to stay off. At slow VREF is 0.9 V and VDDL 1.08 V, so a 16% dip takes those gates to VREF itself. In the review of the finished design (doc/design_review.rst, R10) a header twice as wide, simulated on a copy, lifted the dip by only 9 to 13 mV, because the charge of an edge, about 0.4 pC at slow, comes from the decap within a nanosecond, before the header can supply it; that run was not repeated here.

VDDL is off in power-down, so a MOS decap there costs no standby current. The decap is a PMOS in inversion, gate on VSS and channel on VDDL, with L = 2 um, which keeps the channel's RC near 0.1 ns. Its gate leaks a fifth of what an NMOS of the same area does.

| decap on VDDL | slow | typ | fast | run |
|---|---|---|---|---|
| 0.5 pF MIM | 16% (first track only) | | 25% | build/work/logic/nodes_slow_fine, nodes_fast |
| 9.9 pF PMOS, 800 um2 | 4.50% | | 7.41%, over 5% | build/work/power_slow, power_fast |
| 19.8 pF PMOS, 1600 um2 (kept) | 2.57% | 2.87% | 4.32% | build/work/r2/power_slow, power_typ, power_fast, and the same in the sign-off run build/signoff/giebel_sar |

The droop is VDDL's lowest point below VDD from the first track to the last code, from the power bench (`signoff sim signoff/giebel_sar.toml power --corner CORNER`, schematic, extracted array, logic on kit cells); in every run of the last two rows the codes (722, 137, 886) equal d_cosim's. These runs converted the three codes in one run; the bench now splits them over two runs (section Power bench in two runs), which read 2.57% at slow and 4.31% at fast (/work/scratch/power/slow and fast). 9.9 pF, the first size tried, missed 5% at fast, where an edge draws most charge, so the decap was doubled. MIM of 19.8 pF would take about 13200 um2.

### Bit lines and driver gates at the worst edges

The power deck was run again with the bit lines of bits 9, 8, 5 and 0, their driver gates and the logic's nodes saved, through the first conversion to 6.2 us, at slow and at fast (build/work/r2/droop_slow and droop_fast, copies of the bench's own deck with more saved nodes and a shorter stop; not a bench of the project). The readings below come from a short script outside the project.

| reading | slow | fast |
|---|---|---|
| VDDL between edges | 1.080 V | 1.317 V (the logic's leakage at 125 C through the header) |
| worst edge | falling, 5.715 us: the last decision, en falls, DOUT and VALID load | the same edge |
| VDDL there, and when | 1.0552 V (2.3%), 1.7 ns after the edge | 1.2672 V (4.0%), 0.8 ns after the edge |
| next worst | rising, 2.322 us (settled rises, no trial changes): 1.0559 V | falling, 5.358 us (bit 0 set): 1.2681 V |
| best edge | 1.0636 V | 1.2796 V |
| held bit lines at 2.322 us, where no trial changes | within 0.6 mV of their rail | within 2.8 mV |
| held bit lines at 5.358 us, where bit 0 is set | moved by up to 3.3 mV, back within 0.1 mV 40 ns later | up to 5.0 mV, back within 0.1 mV |
| P-leg gates held high, lowest at any edge | 1.032 V, 0.13 V above VREF (2.144 us, the first trial, VDDL at 1.059 V) | 1.254 V, 0.35 V above VREF (the same edge) |
| gates held low, highest at any edge | 41 mV (the same edge) | 59 mV |

- At every edge the P legs that hold a line low keep their gates at least 0.13 V above VREF at slow, where the 0.5 pF decap let VDDL, and the gates with it, fall to VREF.
- At edges where a large trial changes, the top plates step and the held lines of the small bits move by up to 0.16 V through their capacitors. Their minimum legs restore them slowly at slow: bit line 5 fell 0.15 V at the bit 7 trial (3.215 us) and was back within 0.1 mV of VREF 162 ns later, 17 ns before the decision, while the top plates, which see it through bit 5's weight, were steady to 0.1 mV about 60 ns before the decision. That is the array and the driver, the same with either decap size (build/work/droop_slow, 9.9 pF).
- At the end of each conversion en falls on the same edge as the last trial is cleared, so bit line 0 stops part way (0.76 V and 0.08 V at slow, 0.72 V and 0.11 V at fast) and floats with the others until the next track takes the bottom plates to the inputs. Nothing reads the array in that time.
- At each track start VCM falls by up to 0.2 V at slow (to 0.25 V, about 10 ns after the edge) while the bottom plates step to the next input through the opened top plates, and bit lines 8 and 5 go up to 0.16 V above VREF, below VDD, for about 2 ns. The junctions this forward-biases conduct nothing measurable at 0.16 V, and VCM recovers well before sampling. This is the sampling network's behaviour and the same with either decap size.
- The reset release's trip takes 0.32 ns from 90% to 10% of rst at slow and 0.18 ns at fast, with one crossing of VDD/2, in these runs with breakpoints over the release window.
- With the larger decap VDDL rises in 31 to 35 ns after PD instead of 3 to 5 ns, and the reset release, which waits for VDDL, comes 12 to 14 ns later than with 0.5 pF (doc/io_notes.md). VDDL's charge, 21 pC at slow, is drawn from VDD over those 35 ns, about 0.6 mA on average and at most about 2 mA (VDD across the header's 0.5 kOhm at ss). In power-down the clamp takes VDDL below 10% of VDD 68 ns after PD rises at slow (a copy of the io_wake deck with a 400 ns PD pulse, build/work/clamp_slow).

## Power bench in two runs

One run of the power deck with the logic on kit cells converted 722, 137 and 886 after the release and took about 22 minutes on one thread at slow and fast. Its slow and fast runs, which only the project rows need, start after every locked row's run, so they set the length of the whole sign-off and of CI (58.7 minutes, 27 of them on these two runs). The bench now makes two runs side by side, each converting two codes after the release: 722 then 137, and 137 then 886. Each is measured over its second frame, so the two frames are the same transitions as the second and third frames of the single run, and the active power is their mean. The d_cosim runs for the codes and the analog power are split the same way. The kit-cell runs simulate 11 us instead of 16 us.

| figure | one run, three frames (sign-off run of the last release) | two runs, two frames each |
|---|---|---|
| VDDL droop, slow | 2.57% | 2.57% |
| VDDL droop, fast | 4.32% | 4.31% |
| codes, kit cells and d_cosim | 722, 137, 886 | 722, 137, 137, 886 |
| wall time at slow and fast, with other simulations beside it | 27 minutes | 21 minutes, with about 11 processes on the 8 cores |
| active power at typ, logic on kit cells / analog part in d_cosim | 17.04 / 12.99 uW | 17.04 / 12.99 uW |
| VDDL droop, typ | 2.87% | 2.87% |

The two-run figures come from `signoff sim signoff/giebel_sar.toml power --corner CORNER --out /work/scratch/power/CORNER` (schematic, extracted array). The typical run took 17.5 minutes with two to four other simulations beside it.

In the first CI run with the split bench (52.2 minutes, 353 CPU minutes), the power bench's slow and fast runs started 19.6 and 21.9 minutes into the sign-off and took 27.6 and 26.0 minutes, with the load on the 8 cores at 12 to 19. The agreement bench then ran its two decks and its fit side by side, four processes that signoff counts as one worker. It now runs them one after another. The same CI run failed one codes mismatch sample (failures below). In the CI run of commit e2d0509, with both changes, the power bench's slow and fast runs started 20.1 and 20.5 minutes into the sign-off and took 19.5 and 18.6 minutes, and the whole run took 43.5 minutes and 307 CPU minutes.

With the comparator extracted (CI run of commit 872518a), the power bench's slow and fast runs started 23.1 and 23.3 minutes into the sign-off and took 24.9 and 24.4 minutes, and the typical run took 29.8 minutes from 9.1 minutes. The agreement runs took 25.6 to 27.4 minutes from 19.3 to 20.6 minutes, and three of the codes bench's mismatch samples, started when the first eight runs ended, took about 15 minutes each beside the multi-process benches. The macro's rows took 48.1 minutes and the whole CI run 54.5 minutes, above the 50 minutes set for this stage. A second CI run of commit f6eb4f1, with the same benches, took 61.0 minutes and 431 CPU minutes. There every run was slower (the first eight codes runs 12 minutes each), and the power bench's slow and fast runs started 27.0 and 27.3 minutes in and ended at 53.6 minutes. No bench was shortened for it.

### Failures met on the way

- With steps of up to 5 ns in the codes deck, mismatch sample 3 at typ stopped with 'timestep too small' at 0.294 us, where the reset release's Schmitt trigger switches; the nominal runs at every corner had passed. The codes and near decks now put a breakpoint at least every 0.9 ns over the release window, from 0.22 to 0.42 us. The first try, a breakpoint every 0.1 ns as in the power deck, added 8700 time points to a run and took back most of what the longer steps saved.

## Model near transitions

The agreement bench's eight inputs sit in the middle of their codes, where no error term of the model shows. We added benches/near.sp, six inputs 0.1 to 0.2 LSB beside the transitions at both ends of the range (0|1 and 1022|1023) and at the major carry (511|512), each after a step of half the range or more. The agreement bench converts it beside the codes deck and prints near_diff_lsb, which the project row near_agreement holds at 0 at every corner.

With the model as it was, the fast corner missed: 511.1 LSB above mid-scale converted to 1023 on transistors and to 1022 in the model (/work/scratch/r11/near_fast, compared with the fit of the last sign-off run). Slow agreed. Three things were wrong in the model.

- The leakage term took the off top-plate switch's current from the sample_ron bench at 0.42 V from VCM and drew straight lines to zero at VCM. In the step bench's hold at fast each plate's charge moves by tens of fC within about 40 ns of every large trial step and comes back as the plate returns to VCM, from the voltage-dependent load on the plates. What is lost by the end of the hold is a few fC, and it includes the shunt that the [spice] options put on every capacitor (about 1 GOhm a plate). The term is now one conductance from each plate towards VCM, fitted by least squares to the step bench's hold drift for codes 1015 and 8: 1.03, 1.13 and 2.77 nS at typ, slow and fast. Only the odd part of the plates' leakage reaches a decision, because the two plates always sit equally far either side of VCM.
- The model integrated the leakage over half a period at the trial and half a period at the kept code. The drivers hold a trial's levels from its falling edge to the next, so the term now takes the trial's plates for the whole period.
- The model stepped the bit lines by VREF. At fast the off bottom-plate gates leak from the inputs into the held lines (section Driver legs and the input gates' leakage at fast), and the reference's 10 Ohm source drops a little, so the drivers' high level less their low level is 899.47 mV. That shrinks the DAC by 0.06%, which is 0.3 LSB at the ends of the range. The fit now takes this swing from the step bench's bit lines at the end of both holds, weighted by their units: 899.97, 899.98 and 899.47 mV at typ, slow and fast.

With the new leak alone the fast case stays one code low, and with the swing alone the inputs 0.15 LSB below the 1022|1023 transition and 0.2 LSB above the 0|1 transition convert to 1023 and 0 at fast, one code off the other way. With both, the model agrees with the transistors on all six inputs and the eight fixed ones at fast and slow (/work/scratch/r11/agree_fast and agree_slow, `signoff sim signoff/giebel_sar.toml agreement --corner CORNER`, schematic and extracted array).

The tracking term also left out the top-plate switch, which is in series with the gates while tracking. The delay at mid-scale is now (1 kOhm + Ron + Rtop) times the side's array capacitance: 17.2, 73.3 and 11.3 ns at typ, slow and fast (model runs /work/scratch/model/CORNER), where it was 7 ns at slow without the switch. We did not measure the sampled charge's lag on transistors here.

The fit has limits. The step bench's drift is a small number (0.06 LSB at typ, 0.17 LSB at fast), and a copy of the bench with steps of up to 2 ns in place of 0.5 ns read 0.046 instead of 0.057 LSB at slow, so the bench keeps 0.5 ns. The leak and the swing move the end-of-range transitions by similar amounts in opposite directions at fast, so an input closer than 0.1 LSB to such a transition can still convert differently in the model. The kickback of the comparator, which the step bench leaves out with its latch parked, is not in the model.

