# Comparator

The comparator is a continuous-time preamplifier (sar_preamp) followed by a clocked latch (sar_latch). The preamplifier isolates the DAC top plates from the latch kickback and gives enough gain that the latch offset is small against the input pair. comp is high when v(inp) is above v(inn) at the preamplifier input.

## Preamplifier

The input pair is PMOS in weak inversion, with its bulk on the tail node so that body effect takes nothing from the tail headroom. The tail is four separate copies of the bias unit, driven from vbp, and carries 4 uA.

Each side has two diode-connected NMOS units and one cross-coupled unit of the same size. With the cross-coupled unit the net load conductance is a third of that of three diode units, so the gain is three times that of plain diode loads carrying the same current. Its conductance stays at half that of the diode, so the stage cannot latch and shows no hysteresis. The ratio is set by geometry alone and holds over the corners, and no common-mode feedback is needed. The loads are long and narrow, so their low gm/I keeps their share of offset and noise small.

| device | size (W/L, fingers) | reason |
|---|---|---|
| xtail1 to xtail4 | 16 um / 1 um, 2 | bias unit, 0.20 V across it at ss, 1.08 V, -40 C |
| xinputp, xinputn | 32 um / 1 um, 4 | 32 um2 each, weak inversion at 2 uA |
| xdiode*, xcross* | 0.5 um / 6 um | low gm/I for offset, small enough for recovery |
| xfoot*, xstack* | 1 um / 0.13 um, stacked | power-down switch, a few mV at 2 uA |
| xparkp, xparkn | 0.22 um / 0.13 um | holds the outputs at VDD in power-down |

Fingers are 8 um wide at most. Single fingers wider than about 20 um need more gate drive in the kit's model, and a 32 um single-finger input device left 0.1 V less across the tail at ss, -40 C.

## Bias unit

The tail unit, which the bias diode must copy exactly, is:

    sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

The diode carries 1 uA, so each tail copy carries about 1 uA. The tail sits at 0.2 V or more at every corner, where a unit stays within a few percent of the diode current.

## Latch

The latch is a StrongARM stage with NMOS inputs, precharged high while clk is low. Its tail is two stacked devices because the inputs sit at VDD in power-down.

- Input pair 4 um / 1 um, cross-coupled pairs 1 um / 0.5 um for matching. Resolution takes 2 to 3 ns, far inside the 50 ns allowed.
- Each StrongARM output drives one minimum inverter, and these drive a NOR SR latch. The inverters always start low, so the load on latp and latn does not depend on the previous decision.
- The SR latch holds comp through the reset phase, so comp is stable when the logic samples it on the falling edge of clk.
- A minimum inverter drives comp (15 fF of logic input and wire), and its edge is included in the resolve time below.
- With clk low no static path exists. Logic widths are minimum because leakage at ff, 125 C matters more than speed here.

## Power-down

In power-down (en low, enb high) the stacked NMOS switches in each load leg open every path from VDD through the preamplifier, and vbp is pulled to VDD by the bias block. The outputs are parked at VDD by the two small PMOS devices, so the latch inputs are defined. enb is not needed inside the preamplifier and is left unconnected.

Note that with the outputs parked high, the tail node and the input wells rise to VDD. The input gates then tunnel about 3.5 nA each into the inputs at ff, 1.32 V, 125 C. In active operation at the same corner the gate current is 17 pA at 0.45 V and 0.74 nA into an input held at 0.03 V, which moves a 5.5 pF top plate by about 0.05 mV in one bit cycle.

## Results

All figures are schematic, from benches/comparator.sp run by `signoff sim` on signoff/giebel_sar.toml, with its simulator options: `signoff sim signoff/giebel_sar.toml comparator --corner typ,slow,fast --samples 0`, and the last column with `--corner fast --at vdd=1.08`. The testbench feeds the inputs through 1 kOhm onto 5.5 pF, the clock through 50 Ohm with 0.5 ns edges, VDD through 1 Ohm, and vbp from a diode of the tail unit on 1 uA.

The bench first finds the threshold by a binary search over +-12.8 mV. The input starts at 0 V, and after each of ten decisions it steps toward the threshold by half its last step, from 6.4 mV down. The threshold lies between the lowest trial decided high and the highest trial decided low, a bracket of 0.025 mV, and offset_mv is its middle. A threshold outside the span leaves every decision on one side, and the deck then prints no offset and stops with an error and a non-zero exit. After the search the full-scale steps and the 0.1 mV checks ride on the threshold found, so they keep their meaning in a mismatch sample. The transient runs 9.54 us and took about 50 s on one thread.

| figure | typ | slow | fast | fast at 1.08 V |
|---|---|---|---|---|
| gain | 8.49 | 8.85 | 8.36 | 8.38 |
| tail_vds_mv | 409 | 204 | 661 | 422 |
| offset_mv | 0.012 | -0.011 | -0.012 | 0.011 |
| decision_errors | 0 | 0 | 0 | 0 |
| resolve_ns | 2.01 | 2.76 | 2.20 | 2.07 |
| supply_ua | 4.19 | 3.99 | 4.43 | 4.31 |
| pd_current_na | 1.05 | 0.24 | 27.4 | 20.3 |

- The systematic offset is within 0.012 mV of zero at every corner. Its sign follows the first decision, taken at exactly 0 V. The threshold also moves by about 0.01 mV with the input's history. A search confined to +-0.01 mV at fast read 0.000 mV where the full search reads -0.012 mV (scratch run, not kept).
- decision_errors counts wrong decisions among six checks: full-scale inputs of both signs (each input at 0.03 V or 0.87 V), and 0.1 mV on each side of the threshold on the clock after a full-scale input of the other side.
- resolve_ns runs from the clk rise to comp within 10% of its final rail, for those two 0.1 mV decisions.
- supply_ua is the VDD current averaged over the first nine cycles of the search. The latch draws more while it resolves a small input, so this figure depends on how near the threshold the inputs lie. Per cycle at typ it was 4.155 uA with the input 3 mV from the threshold and up to 4.24 uA right beside it.
- pd_current_na is the VDD current after 2 us in power-down. At the fast corner about 7 nA of it is the gate tunnelling into the inputs, about 3 nA the switch stacks and about 17 nA the leakage of the latch logic.
- The waveform figures below come from scratch decks that are not kept in the project.
- The comparator noise comes from benches/noise.sp and is described in doc/noise_notes.md. Input referred, the preamplifier alone gives 0.135, 0.118 and 0.155 mV rms at typ, slow and fast, and with the latch's bound 0.159, 0.133 and 0.192 mV. These are estimates, since ngspice has no periodic noise analysis. That bench feeds the tail from sar_bias itself, and its gain (8.76, 8.94 and 8.81) is up to 5% above the gain in the table above, which comes from the diode stand-in of this testbench.

## Offset from mismatch

`make offset` runs the comparator bench over 40 mismatch samples at each corner (`signoff sim signoff/giebel_sar.toml comparator --corner CORNER --samples 40 --schematic`, seeds 1 to 40, schematic) and writes every sample to doc/comparator_offset.csv. The kit's mismatch is drawn for every MOS device of the preamplifier, the latch and the bias diode of the testbench. Offsets are referred to the comparator input, as the differential top-plate voltage. At the plates one LSB is 1.76 mV times the attenuation of about 0.97, which is 1.71 mV.

| corner | samples | mean (mV) | sigma (mV) | lowest, highest (mV) | sigma (LSB) | 3 sigma (LSB) |
|---|---|---|---|---|---|---|
| typ | 40 | -0.35 | 0.89 | -1.88, 1.26 | 0.52 | 1.56 |
| slow | 40 | -0.33 | 0.87 | -1.86, 1.18 | 0.51 | 1.54 |
| fast | 40 | -0.37 | 0.90 | -1.91, 1.29 | 0.52 | 1.57 |

- No sample failed. Every sample found its threshold well inside the +-12.8 mV search, made all six decision checks, and resolved its 0.1 mV decisions in 1.90 to 2.89 ns.
- The corners use the same seeds, so the three rows are one set of draws seen at three corners, and their offsets correlate at 0.99. Sigma hardly moves with the corner.
- The mean of -0.35 mV lies about 2.5 standard errors (0.14 mV) from the nominal offset. 40 samples can't tell whether that is a shift of the mean or chance.
- A DC run of the preamplifier alone had given 0.99 mV over 40 samples (scratch deck, not kept). The whole comparator reads 0.89 mV, inside the architecture's sigma budget of 1.2 mV.
- The offset is the largest single error in the codes bench, which allows 3 LSB with the offset included. Three sigma take 1.56 LSB of it, and with the mean added the worst corner reaches 1.79 LSB, slightly above the 1.7 LSB that the architecture's error budget gives the comparator and the top-plate switches together. The top-plate switches are not in this bench.

benches/comparator.sp reads the preamplifier's tail node by name (`xpre.tail`) for tail_vds_mv. The drawn preamplifier labels tail on Metal2 in its top cell, so the name survives extraction.

## Recovery and gain

The preamplifier output settles with a time constant of about 18 ns at ff, 125 C, and most of the 178 ns between a DAC step and the next decision is needed after a full-scale trial. At the fast corner the output reached 0.67 mV at the decision that follows a -0.84 V trial, against 0.77 mV for the same input during the slow input ramp that the bench used then. The testbench input settles in 5.5 ns, faster than the DAC, so the margin in the converter is smaller.

The gain is about 8.5 rather than 10. Larger or longer loads raise the gain and lower the load offset, but they slow this recovery at the fast corner. A longer input pair (1.5 um) lowered the gain to 7.9 and the recovered output to 0.62 mV, so it was not kept. The latch offset referred to the input is about 0.35 mV sigma at this gain.

## Problems met

- The first latch drove a NAND SR latch directly from latp and latn. The NAND input capacitance depends on the stored state, which gave the latch a memory of about 4 mV at its input. A 0.1 mV input after a full-scale input of the other sign was decided wrongly at typ. The isolation inverters and the NOR latch removed it.
- The bench first found the offset with a ramp of 0.1 mV a cycle over +-3 mV and held the 0.1 mV checks about 0 V. An offset outside the window would have been misread, because the first high decision would then have come from the full-scale steps. Under mismatch the checks failed once the offset passed 0.1 mV. Their measures then found no edge, and signoff voided the sampled runs (both samples of a trial run at slow, seeds 1 and 2). The binary search, with the checks about its own threshold, replaced it. It also cut the transient from 27.8 us to 9.54 us, and the run at typ from about 150 s to about 50 s on one thread.
- The first power-down current at ff, 125 C was 77 nA, from single load switches, a single 2 um latch tail and wider logic devices. The switch stacks, the stacked tail and minimum logic widths brought it to 27 nA.

## Layout

Both blocks are drawn by short klayout.db scripts (layout/sar_preamp.py, layout/sar_latch.py) that place the kit's sg13_lv PCells one at a time and write the routing themselves. `make comparator-layout` writes build/layout/sar_preamp.gds and build/layout/sar_latch.gds, and `make comparator` runs DRC, LVS and extraction on both. The schematics were not changed for the drawing.

| block | size | area (CELL.area_um2) | wiring (CELL.wiring_fF) |
|---|---|---|---|
| sar_preamp | 15.84 um x 31.40 um | 497.3 um2 | 52.3 fF |
| sar_latch | 17.56 um x 16.84 um | 295.7 um2 | 38.6 fF |

![sar_preamp](sar_preamp.png) ![sar_latch](sar_latch.png)

The pictures come from `make comparator-png` (layout/comparator_png.py).

### sar_preamp

The block is symmetric about its vertical axis. From top to bottom:

- The tail is one PCell of ten 8 um fingers in its own n-well on vdd. The eight inner fingers are the four tail units, two fingers each, and the two outer fingers are dummies with gate, source and drain on vdd.
- The input pair is a second ten-finger PCell in an n-well tied to tail, in the order d A A B B B B A A d (A is xinputp on inp, B is xinputn on inn, each half 16 um). The dummies sit on tail. inp enters on the left and inn on the right, both on Metal2 at the same height.
- The six loads stand in one row, d Dn Dp Cp | Cn Dp Dn d, with the cross-coupled pair in the middle and each diode pair centred. With three devices a side in one row the two sides' centroids are 0.55 um apart.
- The power-down stacks (footp, stackp and their mirror) are one two-finger PCell a side, and the park PMOS devices sit at the row ends in small wells of their own on vdd.

The outputs run on two Metal2 tracks that cross once at the axis. Extraction gives 8.84 fF on outp and 9.28 fF on outn, 2.76 fF of it between them. The 0.44 fF difference comes from the vss dummies' poly beside the outer diode pair. inp carries 8.75 fF and inn 8.04 fF, because the A gate bus spans the row. On a 5.5 pF top plate these are negligible.

### sar_latch

The latch is mirrored about its vertical axis with the nets exchanged. Every matched row (input pair, cross-coupled NMOS, cross-coupled PMOS) reads d P N | P N d, so the two devices of each pair are interdigitated, and the right half is the mirror image of the left with p and n swapped. Each cross-coupled column has its NMOS finger under its PMOS finger with one shared poly gate. The input, mid and lat nets each run on a pair of Metal2 tracks that swap heights at the axis, with one short crossover per pair on Metal3 and Metal4, and supply lines beside each pair as shields. clk climbs to the precharge gates at the block's sides, so no clk wire crosses the centre. inp and inn enter on Metal2 at the left and right edges at the same height. The tracks of each pair match to 0.005 to 0.014 fF, and their coupling to clk and tail to about 0.002 fF.

The first drawing used A B B A rows and passed DRC and LVS, but the extracted latch then decided a +0.1 mV input wrongly at typ. Its threshold had moved to +1.1 to +1.2 mV at the latch input. In an A B B A row the mirror maps A onto A, so latp and latn (and midp and midn) can't be mirror images, and a test capacitor showed that 0.05 fF more clk coupling on latp moves the threshold by about 1.4 mV. The interdigitated rows with twisted tracks brought the threshold to +0.06 to +0.08 mV (scratch decks at typ, not kept). The cost is that the two devices' centroids are one finger pitch (about 1.6 um) apart, so a linear gradient is not cancelled. The latch's share of the comparator offset is divided by the preamplifier gain of about 8.5.

benches/noise.sp reads latp, latn, midp, midn and tail by name, and the layout labels all five on metal in its top cell. signoff keeps them as named inner nets and makes no ports of them.

The planted fault tests/faults/latch_cross_miswire.patch moves the gate contact of one inner cross-coupled column from the latn track to latp, so that column's NMOS and PMOS fingers both have gate and drain on latp. signoff/sar_latch.toml expects LVS to fail on it.

## Extraction

Extraction is capacitance only, as for the array. Every whole-circuit bench in signoff/giebel_sar.toml now simulates both blocks as extracted. Neither schematic carried an estimated wire load, so none was removed. The extracted netlists (build/signoff/giebel_sar/netlists/sar_preamp.spice and sar_latch.spice) hold one device a finger, with the schematics' connections, and wiring capacitors only:

- In the preamplifier each input couples about 1 fF to the output its own device drives (inp to outn 1.02 fF, inn to outp 1.10 fF), beside the input devices' own gate-drain capacitance. The inputs couple 4.5 fF each to tail and 1.4 fF to each other. The outputs couple 2.8 fF to each other and 1.5 fF each to tail.
- In the latch the two sides of each pair match to within 1%: latp and latn 1.60 and 1.61 fF to vdd and 1.37 fF each to vss, midp and midn 1.26 and 1.25 fF to vss, and 0.118 fF each from clk to latp and latn.
- Magic gives the whole area of a shared diffusion to one device, so a few shorted dummies carry junction areas of 10 to 41 um2. Their source, drain and bulk are on one net, so those junctions carry no current.

The figures below compare the extracted blocks with the schematics on the same benches and corners (runs in the project's scratch area, not kept).

| figure | schematic typ / slow / fast | extracted typ / slow / fast | bench |
|---|---|---|---|
| preamplifier offset over 8 mismatch samples at typ, mean / sigma / largest magnitude | 0.26 / 0.54 / 1.32 mV | 0.15 / 0.77 / 1.15 mV | preamp (sar_preamp.toml) |
| latch resolve time, 0.1 mV at the preamplifier's output common mode | 2.37 / 3.05 / 2.56 ns | 3.44 / 4.63 / 3.57 ns | latch (sar_latch.toml) |
| comparator systematic offset | 0.012 / -0.011 / -0.012 mV | 0.035 / 0.010 / 0.036 mV | comparator |
| comparator resolve time, 0.1 mV after full scale | 2.01 / 2.76 / 2.20 ns | 2.80 / 3.89 / 3.00 ns | comparator |
| comparator noise, input referred | 158.5 / 133 / 192 uV rms | 142.1 / 119.0 / 172.5 uV rms | noise |

- The preamplifier bench is a DC sweep, so the extracted capacitance does not enter it. The offset changes only because the drawn devices are split into fingers, each of which draws its own mismatch sample, so the samples do not pair one to one with the schematic's. Both sets of eight are well inside 3.6 mV. With the mismatch off, both read 0.000 mV.
- Resolve times are longer by about 1 ns, from the wiring on the latch's inner nodes. They remain far inside the 50 ns row and the 178 ns high phase.
- The noise estimate fell by 10%. The added capacitance on the preamplifier outputs narrows the band of the .noise integral (124.3 against 134.7 uV at typ), and the added capacitance on midp and midn lengthens the latch's integration window (845 against 706 ps at typ), which lowers its input-referred share (68.9 against 83.6 uV). The model fit at typ ran on the extracted comparator and gave SNDR 60.25 dB against 60.16 dB.
- The latch alone in its bench kicks 16.4 mV differential back onto the stand-in's outputs at typ, a node of the preamplifier's load impedance. This kick appears after the decision and comes from the regenerating inner nodes.

### Kickback onto the top plates

One conversion of the near-transition deck (input 512.15 LSB, the major carry, converted to 512) was saved at slow and fast with the array extracted, once with the comparator as schematic and once extracted. At each of the ten decisions we read the plate difference 1 ns before the clock rises, its largest excursion while the clock is high, and its change by 1 ns before the clock falls.

| decision | excursion, schematic comparator (slow / fast) | excursion, extracted (slow / fast) | change left at the falling edge, both |
|---|---|---|---|
| bit 9 (0.25 mV input) | 0.067 / 0.060 mV | 0.041 / 0.047 mV | below 0.001 mV |
| bit 8 (432 mV, full preamplifier swing) | 0.47 / 3.26 mV | 0.36 / 2.72 mV | -0.014 / -0.044 mV |
| bits 4 to 0 | 0.20 to 0.06 / 0.30 to 0.05 mV | 0.12 to 0.04 / 0.22 to 0.04 mV | below 0.003 mV, apart from the bit-5 tail at slow |

- The kick is largest when the input overdrives the preamplifier, and it returns within the clock's high phase. What stays on the floating plates is at most 0.044 mV (0.03 LSB) at fast, after the largest trial, where the decision has 400 mV of margin. Near balance the residue is a few uV.
- The extracted comparator kicks about 20% less than the schematic, because the wiring on the preamplifier outputs slows their excursion.
- At slow the plate difference moves by +0.17 mV during the bit-5 decision, and by -0.08 and +0.01 mV during the bit-4 and bit-3 decisions, in both runs alike. That is the known tail of bit 5's trial from the drivers (doc/design_notes.md), not the comparator.
- The residues before each decision agree within 0.2 mV between the two runs, and the code is 512 in both.

### Inner nodes

In the same runs the preamplifier outputs stay between -0.04 V and 0.73 V, and the tail between 0.67 and 0.89 V at slow and 0.49 and 0.70 V at fast. latp and latn rise up to 0.14 V above VDD at slow and 0.21 V at fast just after the clock edge, and midn up to 0.08 V and 0.14 V. clkc itself overshoots VDD by 0.08 V in this view, where the logic's clock gate is an ideal d_cosim bridge, and couples through the precharge devices. The overshoot stays far below a junction's turn-on and is smaller with the logic on kit cells. comp settles to within 10% of its rail 1.9 ns (fast) to 2.8 ns (slow) after the clock for the 0.25 mV first decision.

