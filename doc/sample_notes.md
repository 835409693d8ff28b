# sar_sample

sar_sample holds the bottom-plate sampling gates of both DAC halves and the two top-plate switches to VCM. Each side has 11 transmission gates from its input (inp or inn) to the bit lines bp9 to bpt (bn9 to bnt). The gates conduct while trk is high and trkb low. The top-plate switches connect topp and topn to vcm while tps is high.

## Bottom-plate gates

We size each gate in proportion to its bit line's load, which is its units at 5.15 fF plus 20 fF of wire, so all bit lines settle with about the same time constant.

At ss, 1.08 V and -40 C a minimum-length NMOS has stopped conducting before the PMOS starts, which leaves a resistance peak near 0.6 V input. We close it with the kit's reverse short-channel effect. At L = 0.4 um the NMOS threshold is low enough that, for the same gate area, it conducts several times better near 0.55 V than at L = 0.13 um. Longer NMOS gain little more, because their resistance grows with L. The PMOS threshold barely falls with length. Among the lengths we swept, PMOS of 0.15 um with NMOS of 0.4 um needed the least gate area to keep the variation below 0.42 kOhm.

Narrow sg13_lv NMOS have a clearly higher threshold than wide ones (a 0.7 um device conducts half as well per um at 0.6 V as a 5 um one). The NMOS of bits 9 and 8 are therefore drawn as fingers of about 6.3 um, and every gate below bit 8 is widened beyond its share until its time constant at the slow corner matches those of bits 9 and 8.

| bit line | units | NMOS W (L 0.4 um) | PMOS W (L 0.15 um) |
|---|---|---|---|
| bp9, bn9 | 512 | 12.57 um, 2 fingers | 26.12 um, 8 fingers |
| bp8, bn8 | 256 | 6.33 um | 13.16 um, 4 fingers |
| bp7, bn7 | 128 | 4.02 um | 6.68 um, 2 fingers |
| bp6, bn6 | 64 | 2.65 um | 3.44 um |
| bp5, bn5 | 32 | 1.66 um | 1.91 um |
| bp4, bn4 | 16 | 1.07 um | 1.11 um |
| bp3, bn3 | 8 | 0.75 um | 0.75 um |
| bp2, bn2 | 4 | 0.58 um | 0.56 um |
| bp1, bn1 | 2 | 0.46 um | 0.45 um |
| bp0, bn0, bpt, bnt | 1 | 0.38 um | 0.37 um |

A side holds 30.85 um of NMOS and 54.92 um of PMOS, about 20.6 um2 of gate.

## Top-plate switches

Each top-plate switch is a stack of two NMOS of 2.5 um by 0.13 um between its plate and vcm. At the slow corner the devices have only 0.63 V of gate-source voltage at VCM, close to their threshold, and the stack measures 10.8 kOhm there. Its width is set by the reset of the top plates after a full-scale step, which must leave less than 0.1 LSB of difference when tps falls, 2.5T after the track starts. The two-device stack gives a final time constant of 84 ns and leaves 0.008 LSB (see the step results below).

The first cut used three devices of 2.2 um, which leave 1.26 LSB after a full-scale step at slow (see Problems met). We compared three ways of making the switch faster with the step bench, each at the slow corner and for the hold at the fast corner. Leakage and tps load come from sample_ron.

| top-plate switch | Ron at VCM, slow (kOhm) | residue after the step, slow (LSB) | tau, slow (ns) | leakage, fast (nA) | tps load, slow / fast (fF) | drift, fast (LSB) |
|---|---|---|---|---|---|---|
| 3 x 2.2 um (first cut) | 19.3 | 1.26 | 162 | 0.90 | 12.9 / 18.8 | 0.178 |
| 3 x 3.7 um | 9.5 | 0.003 | 74 | 1.74 | 21.7 / 31.7 | 0.207 |
| 3 x 2.2 um and 3 x 1.0 um between topp and topn | 19.3 to VCM | 0.014 | 90 | 1.31 | 15.8 / 23.1 | 0.203 |
| 2 x 2.2 um | 12.9 | 0.046 | 102 | 1.48 | 9.3 / 12.8 | |
| 2 x 2.5 um (chosen) | 10.8 | 0.008 | 84 | 1.73 | 10.6 / 14.6 | 0.199 |
| 2 x 2.8 um | 9.3 | 0.002 | 72 | 2.00 | 11.8 / 16.3 | |

All figures are schematic. The drift column is the step bench's drift_lsb under the project's simulator options, which include an artefact of about 0.08 LSB (see Open points). The variants other than the chosen one were run through a copy of signoff/giebel_sar.toml that points the cells at variant netlists (build/work/sample/variants, runs build/work/sample/try_* and ron_*). Blank cells were not run.

- At equal resistance three devices leak only about a tenth less than two (1.74 nA at 9.5 kOhm against 1.73 nA at 10.8 kOhm), but need more than twice the gate area, so the two-device stack is the better trade. Of the two-device widths, 2.2 um misses the 95 ns time constant that leaves margin at slow, and 2.8 um leaks 15% more than 2.5 um for a margin that 2.5 um already has.
- A switch between topp and topn on tps acts on the difference alone, and its charge injection stays common mode, because both plates sit at VCM when it opens. It did not reduce the VCM dip at slow much (300 mV against 320 mV), because the dip happens in the first nanoseconds. For about the same drift at fast it gave a slower reset than the chosen stack (90 ns against 84 ns), and it loads tps more (23.1 fF against 14.6 fF at fast).
- The chosen stack loads tps with 10.6 fF at slow, 12.6 fF at typ and 14.6 fF at fast, less than the 16 fF that the xitps stage in sar_io and cload_tps in benches/io_wake.sp were sized for.

A longer L would leak more, because longer sg13_lv devices have lower thresholds. A PMOS half would barely conduct at VCM (0.45 V of gate drive at ss, -40 C) and would add n-well junction leakage to the top plate. Both top plates sit at VCM when the switches open, so their charge injection is common mode and needs no dummies.

When tps falls, the channel charge of both devices is left on the node between them, which drops from VCM to -0.16 V at slow, -0.10 V at typ and -0.02 V at fast and then recovers over the bit cycles (the step bench with that node saved, runs build/work/sample/step_probe2_slow, step_probe2_typ and step_probe2_fast). The junction there is forward-biased by at most 0.16 V, at -40 C, where it conducts nothing measurable. At fast the node recovers to about 0.23 V by the last trial, and the two sides differ by 10 mV, which is about 0.04 fC or under 0.01 LSB of difference on the plates.

## Ports

| port | direction | notes |
|---|---|---|
| inp, inn | analog | side inputs, driven through 1 kOhm |
| bp9 to bp0, bpt | analog | P bit lines, 512 units down to 1, and the termination unit |
| bn9 to bn0, bnt | analog | N bit lines, same order |
| topp, topn | analog | top plates |
| vcm | analog | 0.45 V |
| trk, trkb | input | bottom-plate gates on while trk is high |
| tps | input | top-plate switches on while high, and through power-down, where vcm sits at VSS |
| vdd, vss | supply | PMOS n-wells on vdd, NMOS bulk on vss |

## Results

All figures are schematic. They come from benches/sample_ron.sp run with `signoff sim` at each corner, with sar_sample as the only cell. The last two columns are the crossings ss at 1.08 V and 125 C, and ff at 1.08 V and 125 C, run with `--at`. Every column was rerun with the present top-plate switch (runs build/work/sample/ron_final_typ, ron_final_slow, ron_final_fast, ron_final_slow125 and ron_final_fast108). The bottom-plate rows are unchanged from the first cut.

| figure | typ | slow | fast | ss, 125 C | ff, 1.08 V |
|---|---|---|---|---|---|
| side Ron, largest (kOhm) | 0.117 | 0.471 | 0.084 | 0.226 | 0.118 |
| side Ron, smallest (kOhm) | 0.043 | 0.038 | 0.057 | 0.076 | 0.059 |
| side Ron variation (kOhm) | 0.074 | 0.433 | 0.026 | 0.150 | 0.059 |
| slowest bit-line time constant (ns) | 0.70 | 2.62 | 0.53 | 1.34 | 0.73 |
| spread of bit-line time constants | 1.93 | 1.23 | 2.69 | 1.93 | 2.50 |
| top-plate switch Ron at VCM (kOhm) | 1.97 | 10.8 | 1.11 | 5.29 | 2.54 |
| off leakage, bit lines 0.9 V, input 0 V (nA) | 8.8 | 0.02 | 1460 | 132 | 1462 |
| off leakage, bit lines 0 V, input 0.9 V (nA) | 8.7 | 0.02 | 1506 | 126 | 1511 |
| top-plate switch leakage (nA) | 0.005 | 0.001 | 1.73 | 0.051 | 1.73 |
| trk load (fF) | 255 | 227 | 288 | 238 | 274 |
| trkb load (fF) | 139 | 135 | 144 | 138 | 155 |
| tps load (fF) | 12.6 | 10.6 | 14.6 | 11.7 | 13.5 |

At the slow corner the peak lies at 0.6 V input. Ron is measured from the DC current through a 1 mV source between the input and the tied bit lines, at 19 inputs from 0 to 0.9 V. The time constants take each P bit line through its own 1 mV source, with the nominal unit and wire loads, and the spread is the ratio of the slowest to the fastest bit line's worst case. The leakages are averages over a short transient with every switch off and the sources held (5 to 18 ns), measured at the input source and at the top plate source. The top plates sit at 0.03 V and 0.87 V with VCM at 0.45 V. The loads are the charges drawn by trk, trkb and tps over one 0.5 ns turn-on edge, divided by the swing, for the whole block with both inputs at 0 V (trk and tps) or at 0.9 V (trkb).

The bench prints each figure twice, once as the plain name that signoff reads under the bench's name and once as sample.NAME.

## Top-plate reset and hold

benches/step.sp drives sar_sample, sar_cdac, sar_driver, sar_bias, the preamplifier and the latch with the 1 kOhm sources and the sequencer's trial codes. The runs below used the schematic array with the estimated wire loads of that time (264 fF a top plate, 20 fF a bit line). The array is now simulated as extracted, with 5 fF estimates for the wires between blocks, and the README gives the step figures on it. It converts code 1015, then code 8, and then tracks code 1015 again, so the top plates see a full-scale step down and one up. The bench writes step.raw (top plates, vcm, tps, trk, en and every bit line) into its run folder.

| figure | meaning |
|---|---|
| residue_lsb | worst top-plate difference 5 ns after tps falls, after either step, in LSB at the comparator (LSB times attenuation) |
| tau_ns | slower of the two decays of the difference from 20 mV to 2 mV, divided by ln 10 |
| drift_lsb | worst change of the difference over the bit cycles, less the DAC's move, between trk falling and the last trial |
| attenuation | top-plate move over bottom-plate move for the MSB trial |
| vcm_dip_mv, vcm_rise_mv | VCM below and above its value at the first step, over both steps |
| plate_low_mv, plate_high_mv | lowest and highest top-plate voltage over both steps and their conversions |

| figure | slow, first cut | typ, first cut | fast, first cut | slow | typ | fast |
|---|---|---|---|---|---|---|
| residue_lsb | 1.26 | 0.001 | 0.001 | 0.008 | 0.001 | 0.001 |
| residue after the step down, up (mV) | -1.07, 2.06 | 0.00, 0.00 | 0.00, 0.00 | -0.008, 0.014 | 0.00, 0.00 | 0.00, 0.00 |
| tau_ns | 162 | 26.0 | 15.3 | 84.3 | 17.2 | 11.0 |
| drift_lsb | 0.086 | 0.087 | 0.178 | 0.086 | 0.087 | 0.199 |
| drift_lsb without the shunt option | | | 0.099 | 0.010 | | 0.119 |
| attenuation | 0.932 | 0.922 | 0.907 | 0.931 | 0.922 | 0.907 |
| vcm_dip_mv | 357 | 265 | 167 | 321 | 219 | 119 |
| plate_low_mv, plate_high_mv | -85, 1210 | -83, 1112 | -10, 1024 | -90, 1161 | -84, 1039 | -10, 930 |

All figures are schematic. The runs are `signoff sim signoff/giebel_sar.toml step --corner CORNER -j 1 --out build/work/sample/RUN`, with RUN step_slow_before2 and step_typ_before2 for the first cut, and step_slow_after, step_typ_after and step_fast_after for the present switch. The first cut at fast (try_base_fast) and the rows without the shunt option (step_noshunt_fast_before, step_noshunt_slow, step_noshunt_fast) were run through copies of the configuration under build/work/sample/variants, the latter with `rshunt` removed from the options.

Reading the waveforms of the present switch:

- At the start of the track the bottom plates move within a few ns, long before the top plates can follow, so the plates jump by nearly the full step and leave the rails briefly (to -16 mV and 1.16 V at slow, with VDD at 1.08 V). The lower plate's switch has its source on the plate and the full VDD of gate drive, so it drags VCM down with it (by 320 mV at slow), and VCM overshoots by about 10 mV as the upper plate returns its charge. The difference then decays with a local time constant of 77 to 86 ns at slow and 11 ns at fast.
- At the falling edge of tps the plates move by -0.3 mV (slow) and -0.7 mV (fast) in common mode, and the difference by less than 3 uV. VCM takes a 2 to 5 mV step from the same edge and recovers before the next track.
- At the MSB trial of each conversion the lower plate dips to -0.11 V for about 10 ns at slow (-0.04 V for 3 ns at fast), because the other bit lines fall before bp9 reaches VREF. No junction conducts measurably at these levels.
- During the hold nothing floats except the node inside each stack, described above.

With the present switch the codes bench converts all eight inputs exactly at slow and typ (schematic, runs build/work/sample/codes_slow and codes_typ). At fast it reads code 8 as 7 and the other seven exactly (run build/work/sample/codes_fast), as it does with the first cut (see Open points).

## Problems met

- The first sizing came from a characterization with single 10 um fingers and gave a peak of 0.82 kOhm and a variation of 0.76 kOhm at the slow corner, because the real 0.64 um NMOS fingers have a higher threshold. We widened the NMOS fingers to about 6.3 um and raised the side totals.
- With the first narrow-width factors (up to 2, on the NMOS only) the small bit lines still settled more slowly than bit 9 at the slow corner (4.4 ns against 2.9 ns for bp0). Larger factors, and smaller ones on the PMOS, fixed this. At typ and fast the small lines are now faster than bit 9, which only shortens their delay.
- A single top-plate NMOS of 18 kOhm at ss leaks about 1.7 nA at ff and 125 C. The three-device stack of the first cut halved this.
- Top-plate memory at the slow corner. The first switch (three devices of 2.2 um, 19.3 kOhm at VCM) let the top-plate difference decay with a final time constant of 145 ns after the step down and 162 ns after the step up at ss, 1.08 V, -40 C, and left -1.07 mV and 2.06 mV (0.65 and 1.26 LSB at the comparator) when tps fell (schematic, run build/work/sample/step_slow_before2). The cause is the switch's gate drive at VCM, only 0.63 V and close to the threshold at that corner, which also makes the reset depend on where VCM settles after its dip. Two devices of 2.5 um bring the time constant to 84 ns and the residue to 0.008 LSB (run build/work/sample/step_slow_after), while the drift at fast grows by 0.02 LSB and tps sees less load than before.
- The step bench first took its hold-drift reference at 3.5T, after trk had fallen and with the bottom plates floating, and compared it with the last trial using the large-signal attenuation. The plates were 90 mV apart at that reference, and the attenuation taken over the MSB trial's large swing does not hold for a 90 mV move near VCM, so the figure read 0.72 LSB at slow, where the switches leak under 1 pA (run build/work/sample/step_slow_before). The reference is now taken 5 ns before trk falls, with both plates at VCM.

## Open points

- The top-plate switch leaks 1.73 nA at the fast corner. The step bench reads 0.119 LSB of hold drift there without the shunt option (0.099 LSB with the first cut), of which the preamplifier's input gate current is a large share (about 1 nA with a gate at 0.03 V, from a DC run of the preamplifier alone, build/work/sample/preamp_leak_fast).
- The project's `rshunt=1e12` option reaches the inner node of every cap_cmim unit, which puts about 1 GOhm from each top plate to ground. This makes drift_lsb read about 0.08 LSB more at every corner, and it shifts every simulated conversion the same way (toward mid-scale). The artefact scales with the inverse of the value (1e15 would leave under 0.001 LSB), but whether the power-down operating point still converges with a larger value was not tried. The option is set for the whole configuration, not in this block.
- The codes bench at the fast corner reads code 8 as 7, with the present switch and with the first cut alike (runs build/work/sample/codes_fast and codes_fast_before). At the bit-3 trial of that conversion the top-plate difference is +0.06 mV where -0.80 mV is expected, so bit 3 is dropped (a copy of the codes bench with the inner nodes saved, run build/work/sample/codes_probe_fast). The bit lines that the drivers hold at VSS sit up to 0.70 mV above it, and those held at VREF 0.5 to 0.8 mV below it, which shrinks the DAC by about 0.15% and moves the top-plate difference by +1.23 mV. Tracking (-0.10 mV) and the charge lost from the top plates over the hold (-0.27 mV, shunt artefact included) act the other way. The driver levels are outside this block.
- At ff and 125 C an off side leaks 1.5 uA between bit lines and input. During conversion this is drawn from VREF and does not disturb the sampled charge, because the top plates are already open. In power-down the drivers must leave the bit lines floating, or the gates must stay on. Bit lines held at VREF over a low input would draw 1.5 uA per side from VREF, three times the standby limit.
- Not run: mismatch samples, the sf and fs process corners, the step bench at the crossings, and any extracted netlist.
