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
| comparator offset | one voltage at the preamp input | benches/comparator.sp, slow ramp, 0.1 mV steps |
| comparator noise | Gaussian, drawn at every decision | benches/noise.sp, an estimate from .noise (doc/noise_notes.md) |
| tracking | each side samples its input delayed by (1 kOhm + Ron(v)) times its array capacitance | benches/sample_ron.sp, Ron of all gates of a side over 0 to 0.9 V in 19 steps |
| top-plate memory | the plates start each hold at VCM plus a share of the kick that the bottom-plate step from the last code to the new input gave them | benches/step.sp, residue after the 1015 to 8 and 8 to 1015 steps |
| hold leakage | current into each plate, straight lines from none at VCM to the currents measured 0.42 V below and above it, integrated between decisions | benches/sample_ron.sp, top-plate switch off with the plate at 0.03 V and 0.87 V |
| kT/C | charge noise of kT times each plate's total capacitance, drawn at sampling | the fitted capacitances and the corner's temperature |
| capacitor mismatch | every unit drawn with the kit's relative sigma of 1 % over the square root of its area in um2 (0.556 % for a unit) | the agauss draw of cap_carea_mm in the kit's capacitors_mod_mismatch.lib, read at run time |

The hold leakage follows the top-plate switch alone. The step bench's hold drift, which also holds the preamp's gate current and the shunt that the [spice] options put on every capacitor, is printed beside it as step_drift_lsb and is not fitted.

## Figures

- DNL and INL come from the code edges of a static conversion (noise and memory off, since a slow ramp leaves no step) found by bisection to 1e-7 LSB, against the line through the first and last edge. dnl_lsb and inl_lsb are the worst |DNL| and |INL| over the nominal extracted array and 16 capacitor-mismatch draws (seed 7001). dnl_nominal_lsb and inl_nominal_lsb are the nominal array's.
- SNDR is for a coherent tone at -1 dBFS in bin 2007 of 4096 samples (98.0 kHz at 200 kS/s), with every term on and a fixed noise seed (7002). sndr_db is the worst over the nominal array and the same 16 draws. Because the comparator noise is an estimate from .noise, so is every SNDR figure.
- sndr_TERM_alone_db gives the SNDR of the extracted array with only that term on, to show which term costs most.
- code_N are the model's codes for the eight fixed inputs in the codes bench's order.

The agreement bench (model/agreement.py) runs the whole circuit's codes deck with the extracted array and fits the model at the same corner, then converts the inputs that the deck held at each sampling edge, in the same order and each remembering the one before, with noise off. It prints max_diff_lsb over the eight judged conversions.

## Results

Model with the extracted array, from `make model` (runs in build/model/CORNER) on this tree.

| figure | typ | slow | fast |
|---|---|---|---|
| unit capacitance | 5.148 fF | 5.633 fF | 4.664 fF |
| array capacitance a side, with plate wiring to the bit lines | 5.629 pF | 6.125 pF | 5.133 pF |
| load outside the array a plate | 200 fF | 175 fF | 245 fF |
| comparator offset | 0.05 mV | 0.05 mV | 0.05 mV |
| comparator noise (estimate) | 159 uV | 133 uV | 192 uV |
| Ron of a side, 0 to 0.9 V | 43 to 117 Ohm | 38 to 471 Ohm | 57 to 84 Ohm |
| memory, share of the step | -0.7 ppm | 8.0 ppm | -1.9 ppm |
| leak into a plate 0.42 V below / above VCM | 0.005 / -0.002 nA | 0.000 / -0.001 nA | 1.73 / -0.011 nA |
| DNL, nominal / worst of 16 draws | 0.091 / 0.244 LSB | 0.083 / 0.237 LSB | 0.150 / 0.302 LSB |
| INL, nominal / worst of 16 draws | 0.085 / 0.221 LSB | 0.078 / 0.218 LSB | 0.138 / 0.224 LSB |
| SNDR, nominal / worst of 16 draws | 60.53 / 60.23 dB | 60.41 / 60.09 dB | 60.22 / 59.95 dB |
| codes of the eight inputs | exact | exact | exact |

The worst corner for SNDR is fast, at 59.95 dB, which meets the 56 dB row and the 59 dB stretch. The array alone gives 60.9 dB at every corner (the ideal 10-bit figure at -1 dBFS is 61.0 dB). The comparator noise costs most, 0.4 to 0.7 dB, and it is largest at fast where the latch window is shortest. The tracking error costs 0.3 dB at slow, where Ron varies most, and memory, leakage and kT/C cost less than 0.05 dB each. The memory share is at the resolution of the step bench at typ and fast, which is why it reads slightly negative there.

At fast the nominal DNL is 0.15 LSB against 0.09 at typ. The leak from the top-plate switch into a plate held low is about 1.7 nA at ff and 125 C, and over the bit cycles it moves the decisions that come late in the hold.

`make linearity` sweeps 500 further draws at each corner (seed 7003) and writes doc/linearity.csv, one row a draw with the worst DNL and INL and the code where each lies. On this tree no draw fails: the worst DNL is 0.384, 0.389 and 0.451 LSB and the worst INL 0.264, 0.260 and 0.322 LSB at typ, slow and fast.

The agreement bench read max_diff_lsb = 0 at typ (build/work/model/agree_typ), with the transistor and model codes equal on all eight inputs.

## Planted fault

tests/faults/msb_short.patch makes the second cell of the pair next to the centre of each half a dummy, which leaves bit 9 with 511 units. Its build (`make cdac dac-layout`) remakes circuits/sar_cdac.spice and the drawn array, and signoff extracts the array again. On a patched copy at typ the model read a DNL of 1.00 LSB, nominal and worst (build/work/fault_msb in that copy), so the fault fails the dnl row. An earlier choice of cell, the outermost corner of each half, gave a drawing whose extraction stopped with topp, topn and vss shorted. The layout script draws an inner dummy's pad and its TopMetal2 tie only where the product has one, next to the centre, and we did not trace which shape touched at the corner. A stopped extraction is a crash and not a catch, so the fault took the cell next to the existing inner dummy.

## What the model leaves out

- The DAC's settling and the drivers' resistance. The codes bench holds both on transistors.
- Comparator offset under mismatch. The nominal offset is fitted; the mismatch run of the codes bench covers the spread on transistors.
- Noise on VREF, VCM and the supply, and the preamp's kickback.
- Any time dependence of the sampling network beyond a first-order delay.
