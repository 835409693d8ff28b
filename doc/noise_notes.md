# Comparator noise

The converter model draws the comparator's noise as one Gaussian term at the preamplifier input for every decision. ngspice has no periodic noise analysis and its devices are silent in transient, so this term is an estimate. benches/noise.sp makes it from a .noise run of the preamplifier and a bound for the latch taken along a transient. The figures in this note are schematic unless said otherwise.

## Testbench

The comparator is connected as in circuits/giebel_sar.spice, with sar_latch loading sar_preamp and comp driving 15 fF.

- The bias is sar_bias itself, fed with 1 uA from a PMOS mirror on a host supply, as in the step bench. vbp then has the impedance and noise of the real mirror chain. Tail noise reaches the differential output only as common mode.
- Each top plate is 5.3 pF to ground and is held at 0.45 V through 1 GOhm with `noisy=0`. During the bit cycles the plates float, so the capacitance is the real source impedance. A noisy resistor would add the plates' kT/C, which the model already draws at sampling. The input gate current raises the plates' common mode through these resistors by 7 mV at typ and 20 mV at fast.
- The clock is low at the operating point, so .dc and .noise see the latch in its reset phase. One clock rise (0.5 ns edge from 50 Ohm) serves the latch transient.
- .noise runs with `option sparse`, since KLU breaks it.
- Two copies of the latch's input devices (`xreplicap`, `xreplican`) are placed in the testbench. Unity voltage-controlled sources give each copy the gate, drain and source voltages of its original (prep or pren, xlatch.midp or xlatch.midn, xlatch.tail), and the bulk is at ground as in the latch. The copies draw their current from these ideal sources, so they load nothing in the comparator.

## Method

The preamplifier term is the differential output noise (prep to pren) integrated from 10 Hz to 10 GHz and divided by the DC gain. The gain comes from a .dc sweep of ±1 mV on the plates in the same deck. Noise below the 49 Hz bin of the model's 4096-sample record at 200 kS/s falls into DC, so 10 Hz includes everything the SNDR sees.

The latch is a clocked regenerative stage, and .noise at its regeneration point means nothing. We take the thermal noise of its input pair integrated over the first phase of the evaluation, referred to its input by the signal the pair integrates over the same window:

    latch_input^2 = 2 * integral of sid dt / (integral of gm dt)^2

Here gm and sid are the averages of the two input devices' transconductance and white drain-noise density (PSP opvars `gm` and `sid`), read along a transient from the replicas. A drawn latch is simulated from its extraction, where devices are renumbered, so the deck reads no device inside the latch. It reads only nets, which survive extraction where the layout labels them. The replicas are typed into the deck with the sizes of xinputp and xinputn, and tests/test_noise_replica.py fails if model, sizes or terminal nets of a replica and its original differ. The window runs from the clock at 10% of VDD until the mean of latp and latn has fallen to 90% of its start, which happens once the cross-coupled NMOS pair starts to conduct. The input is 0.1 mV, so the decision is near balance. The latch term is divided by the preamplifier gain, and the two terms are added in power:

    noise_uv = sqrt(preamp_uv^2 + latch_uv^2)

The estimate is on the upper side for these reasons:

- The window stops at the end of the first phase. The pair keeps integrating signal while latp and latn fall, and a longer window lowers the input-referred noise.
- The factor 2 in power covers what is not modelled term by term. In a scratch run at typ (build/work/noise/probe2) the mid-node reset kT/C came to about 6% of the pair's noise power and the pair's flicker noise to about 1%. The cross-coupled pairs carry little current inside the window.
- The preamplifier noise is counted over the whole band, with no credit for the filtering of the latch's integration window, and is referred by the DC gain.
- The two terms are taken as independent and added in power.

The deck prints `noise_uv` only when every piece was measured. A gain of 1 or less, an output noise of 1 uV or less, a missing window or a zero noise or gm integral prints an `Error:` line and no `noise_uv`. Each .meas result is preset to a value that fails these checks, so a failed measure cannot pass on an old value. We checked these paths on copies of the typ deck in build/work/noise/failtest (a renamed opvar, a clock that never rises, a noise source with no AC value, and both preamplifier inputs on one plate). Each printed errors and no `noise_uv`.

The deck also checks the replicas' terminals at the operating point, where the latch is in reset: midp and midn must be above 90% of VDD and tail above 10% of VDD (it sits at 0.49 to 0.57 V). A copied net that the latch netlist lacks would otherwise become a new node that the rshunt option holds at 0 V, and the replicas would run on wrong voltages without an error. In a scratch run with the drain copy pointed at a net that the latch lacks, the replica's gm was off by up to 85% of its peak and ngspice gave no error. With the check, typ copies of the deck (run with ngspice in /work/scratch/probes/drawn) on a latch with midp, midn or tail renamed each print an `Error:` line and no latch figures or `noise_uv`, and a copy on a latch whose devices were all renamed and reordered prints the figures below unchanged.

## Results

Schematic, nominal (no mismatch samples), from `signoff sim signoff/giebel_sar.toml noise --corner CORNER --out build/work/noise/CORNER`, run folders build/work/noise/typ, build/work/noise/slow and build/work/noise/fast. These runs read the opvars of the latch's own input devices.

| figure | typ | slow | fast |
|---|---|---|---|
| gain | 8.76 | 8.94 | 8.81 |
| output_noise_uv (10 Hz to 10 GHz) | 1179 | 1052 | 1361 |
| preamp_uv | 134.7 | 117.6 | 154.5 |
| latch_window_ps | 706 | 882 | 593 |
| latch_input_uv | 732 | 553 | 1004 |
| latch_uv | 83.6 | 61.8 | 114.0 |
| noise_uv | 158.5 | 132.8 | 192.0 |
| noise in LSB at the plates | 0.096 | 0.080 | 0.116 |

The LSB column takes the plates' share of the DAC swing as 0.94, so one LSB is 1.65 mV at the preamplifier input. The architecture's budget for comparator noise is 0.2 LSB rms (0.33 mV), and the 59 dB stretch needs about 0.13 LSB (0.21 mV). Every corner meets both. Fast is closest to the stretch figure, because its latch window is shortest.

The preamplifier term agrees within 5% with the earlier scratch estimate (0.14, 0.12 and 0.16 mV), which covered the preamplifier alone from 10 kHz. The input pair's flicker corner is near 46 kHz, but its white noise up to about 10 MHz dominates, and in the scratch run build/work/noise/probe1 the band from 10 Hz gave only 1% more rms than the band from 10 kHz at typ. The latch term is new. It raises the total by 18% at typ, 13% at slow and 24% at fast.

We ran the replica deck the same way at each corner (`--out /work/scratch/probes/noise_CORNER`, schematic, nominal), and the deck as it was before, with the direct reading, beside it (`--out /work/scratch/probes/orig_CORNER`). The two give:

| figure | typ direct | typ replica | slow direct | slow replica | fast direct | fast replica |
|---|---|---|---|---|---|---|
| latch_window_ps | 705.579 | 705.582 | 881.614 | 881.618 | 593.426 | 593.426 |
| latch_input_uv | 732.220 | 732.221 | 552.615 | 552.610 | 1004.44 | 1004.44 |
| latch_uv | 83.623 | 83.623 | 61.783 | 61.782 | 114.042 | 114.042 |
| noise_uv | 158.508 | 158.508 | 132.829 | 132.829 | 192.028 | 192.028 |

The largest difference is 0.001%, from the solver's time steps. gain, output_noise_uv and preamp_uv are unchanged, because the replicas sit on ideal sources and add nothing at the preamplifier outputs.

The latch input pair runs in moderate inversion (gm/Id about 13 /V at typ in probe2), because the preamplifier outputs sit at about 0.44 V. This is why its term is not negligible.

## What it leaves out

- Mismatch. The run is nominal, and no mismatch samples were run. Under `--samples` the replicas would draw their own mismatch, not that of xinputp and xinputn.
- The preamplifier's settling and the latch kickback. The evaluation pulls the preamplifier outputs down by about 75 mV in common mode at typ (probe2), and the preamplifier noise is treated as stationary.
- Noise from the DAC, VREF, the drivers, the top-plate switches and the supply during the bit cycles. The sampled kT/C is drawn by the model, not here.
- The fast corner at 1.08 V listed in the comparator notes, which is not one of the configuration's corners.
- The drawn latch's own devices. The latch is now drawn and simulated as extracted, and its layout labels midp, midn, tail, latp and latn, the nets that this deck reads. The replicas still have the schematic's single 4 um device a side, where the drawing has two 2 um fingers, and they copy the labelled nets' voltages. Extraction is capacitance only, so a net's voltage is the same at every device terminal. With RC extraction the replicas would see the labelled piece of each net. The extracted figures (142.1, 119.0 and 172.5 uV at typ, slow and fast) and why they fell are in doc/comparator_notes.md, section Extraction.
