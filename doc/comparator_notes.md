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

benches/comparator.sp reads the preamplifier's tail node by name (`xpre.tail`) for tail_vds_mv. Once sar_preamp is drawn, its layout must label tail.

## Recovery and gain

The preamplifier output settles with a time constant of about 18 ns at ff, 125 C, and most of the 178 ns between a DAC step and the next decision is needed after a full-scale trial. At the fast corner the output reached 0.67 mV at the decision that follows a -0.84 V trial, against 0.77 mV for the same input during the slow input ramp that the bench used then. The testbench input settles in 5.5 ns, faster than the DAC, so the margin in the converter is smaller.

The gain is about 8.5 rather than 10. Larger or longer loads raise the gain and lower the load offset, but they slow this recovery at the fast corner. A longer input pair (1.5 um) lowered the gain to 7.9 and the recovered output to 0.62 mV, so it was not kept. The latch offset referred to the input is about 0.35 mV sigma at this gain.

## Problems met

- The first latch drove a NAND SR latch directly from latp and latn. The NAND input capacitance depends on the stored state, which gave the latch a memory of about 4 mV at its input. A 0.1 mV input after a full-scale input of the other sign was decided wrongly at typ. The isolation inverters and the NOR latch removed it.
- The bench first found the offset with a ramp of 0.1 mV a cycle over +-3 mV and held the 0.1 mV checks about 0 V. An offset outside the window would have been misread, because the first high decision would then have come from the full-scale steps. Under mismatch the checks failed once the offset passed 0.1 mV. Their measures then found no edge, and signoff voided the sampled runs (both samples of a trial run at slow, seeds 1 and 2). The binary search, with the checks about its own threshold, replaced it. It also cut the transient from 27.8 us to 9.54 us, and the run at typ from about 150 s to about 50 s on one thread.
- The first power-down current at ff, 125 C was 77 nA, from single load switches, a single 2 um latch tail and wider logic devices. The switch stacks, the stacked tail and minimum logic widths brought it to 27 nA.
