# Converter model

The model in model/ follows one conversion through charge conservation on the two floating top plates. Once the top-plate switches open, each plate's voltage at a trial is set by its capacitance to every driven net:

    M (Vtop - Vtop0) = B (L(d) - S) + q

B holds the capacitance from topp and topn to each bit line of both sides, to vss and to the load outside the array. M holds each plate's total capacitance less the capacitance between the plates. L(d) are the nets' levels for trial code d (bp follows d, bn its complement, the terminations at VSS and VREF), S their levels at sampling, and q the charge leaked off the plates since sampling. The bit is kept when topn - topp exceeds the comparator offset, as in circuits/giebel_sar.spice. With an ideal array the equations give floor(Vdiff / LSB) + 512 exactly, which tests/test_model.py checks.

## Terms and where they come from

Every parameter is taken at the corner of the run, from block simulations made in the same run (model/fit.py).

| term | model | source |
|---|---|---|
| bit weights | units per bit line times the unit capacitance, plus the extracted wiring from each plate to each bit line, to the other plate and to vss | `$SIGNOFF_NETLIST` (the array's extraction) and benches/unit_cap.sp (one 1.8 um unit at the corner's capacitor models) |
| load outside the array | one capacitance per plate (preamp gates, switch junctions, wire) | the attenuation that benches/step.sp measures |
| comparator offset | one voltage at the preamp input | benches/comparator.sp, a binary search of ten decisions to a 0.025 mV bracket |
| comparator noise | Gaussian, drawn at every decision | benches/noise.sp, an estimate from .noise (doc/noise_notes.md) |
| tracking | each side samples its input delayed by (1 kOhm + Ron(v) + Rtop) times its array capacitance, since the source, the bottom-plate gates and the top-plate switch are in series while tracking | benches/sample_ron.sp, Ron of all gates of a side over 0 to 0.9 V in 19 steps, and Rtop of the top-plate switch at VCM |
| top-plate memory | the plates start each hold at VCM plus a share of the kick that the bottom-plate step from the last code to the new input gave them | benches/step.sp, residue after the 1015 to 8 and 8 to 1015 steps |
| DAC levels | the bit lines step by the drivers' swing, their high level less their low level, and not by VREF | benches/step.sp, the lines' levels at the last trial of codes 1015 and 8, weighted by their units |
| hold leakage | a conductance from each plate towards VCM, integrated over each trial's whole period | benches/step.sp, least-squares fit to the top-plate difference that leaks over the hold of codes 1015 and 8 |
| kT/C | charge noise of kT times each plate's total capacitance, drawn at sampling | the fitted capacitances and the corner's temperature |
| capacitor mismatch | every unit drawn with the kit's relative sigma of 1 % over the square root of its area in um2 (0.556 % for a unit) | the agauss draw of cap_carea_mm in the kit's capacitors_mod_mismatch.lib, read at run time |

The step bench drives the trials of codes 1015 and 8 itself, with the latch parked, and reads the top-plate difference at the end of the last trial against the one sampled, less what the DAC moved. That drift is what the leakage term is fitted to, so it holds everything that moves charge off the plates over the hold: the off top-plate switch, the junctions, and the shunt that the [spice] options put on every capacitor (about 1 GOhm a plate, which alone gives the 1.0 to 1.1 nS fitted at typ and slow). The two plates of the differential array always sit equally far either side of VCM, so only the odd part of the plates' leakage reaches a decision, and one conductance carries it.

The leakage does not follow a fixed curve of plate voltage. In the step bench's hold at fast, each plate's charge moves by up to 40 fC with a time constant of about 40 ns after every large trial step and comes back as the plate returns to VCM, from the voltage-dependent load on the plates (preamp gates and junctions). Only the few fC left at the end of the hold are lost charge, so the fit takes the drift at the end and not the current in each trial.

## Figures

- DNL and INL come from the code edges of a static conversion (noise and memory off, since a slow ramp leaves no step) found by bisection to 1e-7 LSB, against the line through the first and last edge. dnl_lsb and inl_lsb are the worst |DNL| and |INL| over the nominal extracted array and 16 capacitor-mismatch draws (seed 7001). dnl_nominal_lsb and inl_nominal_lsb are the nominal array's.
- SNDR is for a coherent tone at -1 dBFS in bin 2007 of 4096 samples (98.0 kHz at 200 kS/s), with every term on and a fixed noise seed (7002). sndr_db is the worst over the nominal array and the same 16 draws. Because the comparator noise is an estimate from .noise, so is every SNDR figure.
- sndr_TERM_alone_db gives the SNDR of the extracted array with only that term on, to show which term costs most.
- code_N are the model's codes for the eight fixed inputs in the codes bench's order.

The agreement bench (model/agreement.py) runs the whole circuit's codes deck and near-transition deck with the extracted array and fits the model at the same corner, then converts the inputs that each deck held at each sampling edge, in the same order and each remembering the one before, with noise off. It prints max_diff_lsb over the codes deck's eight judged conversions and near_diff_lsb over the near deck's six.

## Results

Model with the extracted array, from `signoff sim signoff/giebel_sar.toml model --corner CORNER --out /work/scratch/model/CORNER` on this tree, with the comparator bench's finer offset search (doc/comparator_notes.md).

| figure | typ | slow | fast |
|---|---|---|---|
| unit capacitance | 5.148 fF | 5.633 fF | 4.664 fF |
| array capacitance a side, with plate wiring to the bit lines | 5.629 pF | 6.125 pF | 5.133 pF |
| load outside the array a plate | 200 fF | 175 fF | 245 fF |
| comparator offset | 0.012 mV | -0.011 mV | -0.012 mV |
| comparator noise (estimate) | 159 uV | 133 uV | 192 uV |
| Ron of a side, 0 to 0.9 V | 43 to 117 Ohm | 38 to 471 Ohm | 57 to 84 Ohm |
| tracking delay at mid-scale, with the top-plate switch | 17.2 ns | 73.3 ns | 11.3 ns |
| memory, share of the step | -0.7 ppm | 8.0 ppm | -1.9 ppm |
| drivers' swing on the bit lines | 899.97 mV | 899.98 mV | 899.47 mV |
| hold leakage, each plate towards VCM | 1.03 nS | 1.13 nS | 2.77 nS |
| DNL, nominal / worst of 16 draws | 0.106 / 0.259 LSB | 0.099 / 0.253 LSB | 0.144 / 0.296 LSB |
| INL, nominal / worst of 16 draws | 0.104 / 0.212 LSB | 0.098 / 0.207 LSB | 0.155 / 0.246 LSB |
| SNDR, nominal / worst of 16 draws | 60.40 / 60.16 dB | 60.35 / 60.02 dB | 60.14 / 59.87 dB |
| codes of the eight inputs | exact | exact | exact |

The worst corner for SNDR is fast, at 59.87 dB, which meets the 56 dB row and the 59 dB stretch. The array alone gives 60.9 dB at every corner (the ideal 10-bit figure at -1 dBFS is 61.0 dB). The comparator noise costs most, 0.3 to 0.7 dB, and it is largest at fast where the latch window is shortest. The tracking error costs 0.26 dB at slow, where Ron varies most and the top-plate switch is slowest, and memory, leakage and kT/C cost less than 0.07 dB each. The memory share is at the resolution of the step bench at typ and fast, which is why it reads slightly negative there.

At fast the nominal DNL is 0.14 LSB against 0.10 at typ. The hold leakage is largest at ff and 125 C, and over the bit cycles it moves the decisions that come late in the hold. The leakage fitted at typ and slow is almost all the shunt of about 1 GOhm a plate that the [spice] options add, which a chip does not have; it costs less than 0.02 dB there.

`make linearity` sweeps 500 further draws at each corner (seed 7003) and writes doc/linearity.csv, one row a draw with the worst DNL and INL and the code where each lies. On this tree (run of make linearity with the leakage, swing and tracking terms above) no draw fails: the worst DNL is 0.379, 0.379 and 0.439 LSB and the worst INL 0.288, 0.284 and 0.339 LSB at typ, slow and fast.

The agreement bench also converts benches/near.sp, six inputs 0.1 to 0.2 LSB beside the transitions at both ends of the range and at the major carry, each after a step of half the range or more, and prints near_diff_lsb for them. It read max_diff_lsb = 0 and near_diff_lsb = 0 at slow and fast (/work/scratch/r11/agree_slow and agree_fast). doc/design_notes.md, section Model near transitions, gives how the leakage, swing and tracking terms were found wanting there.

## Planted fault

tests/faults/msb_short.patch makes the second cell of the pair next to the centre of each half a dummy, which leaves bit 9 with 511 units. Its build (`make cdac dac-layout`) remakes circuits/sar_cdac.spice and the drawn array, and signoff extracts the array again. On a patched copy at typ the model read a DNL of 1.00 LSB, nominal and worst (build/work/fault_msb in that copy), so the fault fails the dnl row. An earlier choice of cell, the outermost corner of each half, gave a drawing whose extraction stopped with topp, topn and vss shorted. The layout script draws an inner dummy's pad and its TopMetal2 tie only where the product has one, next to the centre, and we did not trace which shape touched at the corner. A stopped extraction is a crash and not a catch, so the fault took the cell next to the existing inner dummy.

## What the model leaves out

- The DAC's settling and the drivers' resistance. The codes bench holds both on transistors.
- Comparator offset under mismatch. The nominal offset is fitted; the mismatch run of the codes bench covers the spread on transistors.
- Noise on VREF, VCM and the supply, and the comparator's kickback onto the plates.
- Any shape of the hold leakage beyond one conductance, and any change of the drivers' swing with the code.
- Any time dependence of the sampling network beyond a first-order delay.
