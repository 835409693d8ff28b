# giebel-sar

giebel-sar is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors) for the housekeeping channel of a power-management chip. It converts rail voltages, sensed currents and die temperature from 1.08 to 1.32 V and -40 to 125 C, and has a power-down pin with a 1 us wake-up.

```
 INP -1k- gates x11 -+- BPP[9:0],BPT -[ DAC P, 1024 Cu ]- TOPP -+
                     |   drivers to VREF / VSS, tri-state       +- preamp - StrongARM - SR -> SAR logic (VDDL) -> DOUT, VALID, READY
 INN -1k- gates x11 -+- BPN[9:0],BNT -[ DAC N, 1024 Cu ]- TOPN -+                                ^ CLK, PD through sar_io
          top-plate switches to VCM; IBIAS -> bias mirror -> preamp tail; VREF -> rhigh divider -> VCM
```

The inputs are sampled on the bottom plates of a binary-weighted differential cap_cmim DAC while the top plates sit at VCM. Conventional switching then tries the ten bits over one 14-cycle frame of the 2.8 MHz clock. The SAR logic and the drivers' gate stages sit on a switched rail (VDDL) that a stacked PMOS header removes in power-down, while an always-on gate block (sar_io) blocks the clock, isolates every control and output, and releases the logic's reset once VDDL is up. In power-down the top-plate switches stay on and VCM is held at VSS, so the top plates sit at VSS however long the power-down lasts.

## Results

The DAC array, the preamplifier and the latch are drawn, and every whole-circuit figure below simulates their extraction (capacitance only) with the other blocks as schematics, so these figures are labelled "extracted array and comparator". Block figures are schematic unless labelled extracted, and model figures come from the Python converter model fitted from the block benches at the same corner. The table's figures come from one `.ci/run` of commit 4d0eda9 (the present circuits, benches and configurations) on a clean clone with an empty HOME, which runs `make test`: `signoff run` ended SIGNOFF PASS on all four configurations, giebel_sar with its three planted faults caught, sar_cdac and sar_latch each with its fault caught, and sar_preamp. Its clone lay beside ../shared, so the lock check compared the locked files there and passed. The run took 50.0 minutes and 362 CPU minutes on 8 cores (user 21616 s, system 81 s): 44.8 minutes for the macro's rows, 4.3 for its faults, and under a minute for each drawn block's configuration. That is above CI's 30-minute aim and at the 50 minutes set for this stage. Its sign-off folders were copied to build/signoff for the datasheet. The block figures come from `signoff sim signoff/giebel_sar.toml BENCH --corner CORNER` runs with the block notes in doc/. doc/datasheet.md gathers them by corner.

| figure | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| worst code error, eight fixed inputs | 3 LSB | 0 | 0 | 0 | codes, extracted array and comparator |
| worst code error, 8 mismatch samples at typ | 3 LSB | 1 | | | codes, extracted array and comparator |
| wake error, first conversion at the earliest and the latest release phase, codes 8 and 1015 | 2 LSB | 0 | 0 | 0 | wake, extracted array and comparator |
| every conversion after the release against its ideal code (project row wake_codes) | 3 LSB | 0 | 0 | 0 | wake, extracted array and comparator |
| release to first track, latest phase (project row wake_latency) | 1.00 us | 0.808 us | 0.875 us | 0.773 us | wake, extracted array and comparator |
| release to first track, earliest phase | | 0.457 us | 0.523 us | 0.422 us | wake, extracted array and comparator |
| power-down current, supply and reference, logic on kit cells | 500 nA | | | 186 nA | standby, extracted array and comparator |
| the same, stretch | 100 nA | | | 186 nA, unmet | standby, extracted array and comparator |
| active power at 200 kS/s, logic on kit cells | 100 uW | 17.09 uW | | | power, extracted array and comparator |
| codes on kit cells that differ from d_cosim, four conversions in two runs (project row logic_codes) | 0 | 0 | 0 | 0 | power, extracted array and comparator |
| VDDL's lowest point below VDD, logic on kit cells (project row vddl_droop) | 5% | 2.88% | 2.57% | 4.31% | power, extracted array and comparator |
| worst DNL of the array's simulated bit weights | 0.75 LSB | 0.091 | 0.083 | 0.099 | dac, extracted |
| the same, 8 mismatch samples at typ | 0.75 LSB | 0.254 | | | dac, extracted |
| array area (sar_cdac.area_um2) | reported | 30914 um2 | | | lvs, extracted |
| top-plate residue after a full-scale step, at sampling (project row top_plate_reset) | 0.1 LSB | 0.001 | 0.010 | 0.002 | step, extracted array and comparator |
| side Ron variation over 0 to 0.9 V | 0.6 kOhm | 0.074 kOhm | 0.433 kOhm | 0.026 kOhm | sample_ron, schematic |
| preamplifier input offset, 8 mismatch samples at typ, largest magnitude (project row preamp_offset) | 3.6 mV | 1.15 mV | | | preamp, extracted |
| the same, mean / sigma | | 0.15 / 0.77 mV | | | preamp, extracted |
| latch resolve time, 0.1 mV at the preamplifier's output common mode (project row latch_resolve) | 50 ns | 3.44 ns | 4.63 ns | 3.57 ns | latch, extracted |
| comparator noise, input referred (estimate from .noise) | | 0.142 mV rms | 0.119 mV rms | 0.172 mV rms | noise, extracted comparator, model runs |
| whole comparator offset from mismatch, mean / sigma of 40 samples | | -0.35 / 0.89 mV | -0.33 / 0.87 mV | -0.37 / 0.90 mV | make offset, schematic |
| worst DNL, nominal array and 16 capacitor draws | 0.75 LSB | 0.259 | 0.253 | 0.294 | model, extracted array and comparator |
| worst INL, the same | 1 LSB | 0.212 | 0.207 | 0.243 | model, extracted array and comparator |
| SNDR, -1 dBFS at 98.0 kHz, worst of the same (estimate, from the comparator noise) | 56 dB | 60.25 dB | 60.06 dB | 60.02 dB | model, extracted array and comparator |
| the same, stretch | 59 dB | met | met | met | model, extracted array and comparator |
| model against transistors, eight fixed inputs | 1 LSB | 0 | 0 | 0 | agreement, extracted array and comparator |
| model against transistors, six inputs 0.1 to 0.2 LSB beside transitions (project row near_agreement) | 0 LSB | 0 | 0 | 0 | agreement, extracted array and comparator |
| logic bench failures, 1080 conversions | 0 | 0 | | | rtl (Verilator) |
| unknown outputs under reset | 0 | 0 | | | rtl (Icarus) |
| routing and DRC violations after the flow | 0 | 0 | | | flow (OpenROAD) |
| worst setup / hold slack, slow and fast Liberty, 5% derate | 0 ns | 17.50 / 0.112 ns | | | flow (OpenROAD) |

The standby bench takes the worse of two input cases (inputs at 0 and 0.9 V, and the reverse), which read the same. The IBIAS pin carries 7.1 nA beside it. The power bench converts 722 then 137, and 137 then 886, in two runs with the logic on the kit's cells and again in d_cosim at every corner, measures the active power over each run's second frame, and prints how many codes differ between the two views (none at any corner) and how far VDDL falls below VDD, which two project rows judge. The d_cosim run gives the analog part alone, 13.04 uW at typ, so the logic and its clock take the other 4.05 uW. VDDL carries a 19.8 pF MOS decap, which took its droop from 16% at slow and 25% at fast to under 5% (doc/design_notes.md, section VDDL droop). The first track comes on the second rising clock edge after the logic's reset is free, T + D to 2T + D after PD falls, where D is the reset release's delay (96 ns at typ, 163 at slow, 62 at fast); the wake bench releases at both ends of that range (doc/design_notes.md, section Wake latency). It starts each run from the operating point with PD high, with 1e13 Ohm shunts on the nodes that nothing drives, so VCM and the top plates start where the power-down holds them (doc/design_notes.md, section Top plates in power-down). The planted faults are patches in tests/faults/ that signoff applies to a copy: the bias-enable fault reads 5206 nA in standby at fast, the MSB group one unit short reads 1.00 LSB of DNL in the model at every corner, the frame started one clock edge late gives 8 logic bench failures, the miswired array (signoff/sar_cdac.toml) fails LVS, and so does the latch with one cross-coupled device on the wrong output (signoff/sar_latch.toml), so all five are caught. The comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis. `signoff/pending` lists what is not met, and is empty: every binding row is met, and the one stretch row missed (power-down current at most 100 nA) is printed by the sign-off run, as a stretch row gates nothing.

### Power-down current by block

The blocks_standby bench (`make datasheet`, build/datasheet/standby_fast, extracted array and comparator, logic on kit cells, 186 nA in all) runs the standby bench at the fast corner on a copy of the netlist with a 0 V source in each block's supply pins, and splits it as below. sar_io's figure includes its VDDL pin, through which the header carries the other blocks' VDDL current. The 100 nA stretch is not met. Three attempts on sar_io are recorded in doc/design_notes.md, and none is in the product. Holding the top plates at VSS in power-down costs about 32 nA of this, in the preamp's input pair and the top-plate switches' gates (doc/design_notes.md, section Top plates in power-down).

| block | nA |
|---|---|
| sar_io, always on, with the gate current of the top-plate switches that tps holds on | 87.8 |
| sar_preamp, mostly its input pair's gate current into the top plates at VSS | 35.7 |
| sar_sample, off gates to the inputs | 25.9 |
| sar_latch | 19.5 |
| sar_driver, legs from VREF | 12.8 |
| sar_bias, from VDD and VREF | 6.3 |
| logic on VDDL | -1.8 (gate current returning through the clamp) |

### Top-plate reset

The first cut reset the top plates through three stacked NMOS, which left 1.26 LSB of difference after a full-scale step at the slow corner (step bench, schematic, time constant 162 ns). Two wider devices in the stack leave 0.010 LSB with the extracted array at slow (87 ns). The codes bench now converts its eight inputs so that each follows a step of at least 375 LSB (8, 1015, 511, 886, 301, 722, 137, 512, after a first conversion at 1015). doc/sample_notes.md has the comparison of switches, and doc/design_notes.md the driver legs that this order showed to be too weak at the fast corner.

| step bench | slow | typ | fast |
|---|---|---|---|
| residue, first cut (schematic) | 1.26 LSB | 0.001 LSB | 0.001 LSB |
| residue, present switch (extracted array) | 0.010 LSB | 0.001 LSB | 0.002 LSB |
| time constant, present switch (extracted array) | 87 ns | 19 ns | 13 ns |
| hold drift, present switch (extracted array) | 0.06 LSB | 0.06 LSB | 0.17 LSB |

### Crossings

`make crossings` runs each block's shortest bench once at the crossings outside the locked corners, with the configurations in crossings/: ff at 1.08 V and 125 C (fast_low), ss at 1.08 V and -40 C with bcs passives (slow_bcs), and ff at 1.32 V and 125 C with wcs passives (fast_wcs). It adds the codes and wake benches at fast_low, where top-plate leakage is highest and headroom least, and the wake bench at tt, 1.08 V and -40 C (typ_low_cold), where the top-plate switches have little gate drive. CI never runs it. The recorded run (build/crossings, extracted array) found no failure. It was made before the frame's second-edge start, the VDDL decap and the top plates' hold in power-down, and was not repeated as a whole after them, so the table's figures other than the wake row are those of the earlier circuit. The wake bench was run again on the present circuit at fast_low (build/work/wake_fast_low) and at typ_low_cold (build/work/wake_typ_low_cold), each with `signoff sim crossings/giebel_sar.toml wake --corner CORNER`. At typ_low_cold the rows wake_typ_low_cold (first conversion within 2 LSB of the settled code) and wake_codes_typ_low_cold (every conversion within 3 LSB of its ideal code) of crossings/giebel_sar.toml read 0 and 0 LSB, with a first track 0.476 to 0.827 us after release.

| bench | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|
| sample_ron, Ron variation | 0.059 kOhm | 0.433 kOhm | 0.026 kOhm |
| step, residue and time constant | 0.004 LSB, 20 ns | 0.002 LSB, 78 ns | 0.002 LSB, 15 ns |
| step, hold drift | 0.17 LSB | 0.06 LSB | 0.14 LSB |
| comparator, wrong decisions and resolve time | 0, 2.09 ns | 0, 2.75 ns | 0, 2.17 ns |
| io_wake, power-down current of sar_io and reset release | 74.5 nA, 48 ns | 0.2 nA, 81 ns | 80.4 nA, 91 ns |
| dac, worst DNL | 0.099 LSB | 0.099 LSB | 0.083 LSB |
| codes, worst error | 0 LSB | | |
| wake, error and release to first track, earliest to latest | 0 LSB, 0.426 to 0.777 us | | |

## Blocks

| block | file | contents |
|---|---|---|
| sar_sample | circuits/sar_sample.spice | 11 transmission gates a side, sized by bit weight, and the top-plate switches |
| sar_cdac | circuits/sar_cdac.spice, layout/sar_cdac.py | two arrays of 1024 units of 1.8 um x 1.8 um cap_cmim in a dummy ring, netlist and layout both from the placement map, drawn (30914 um2) |
| sar_driver | circuits/sar_driver.spice | 11 tri-state inverter legs a side between VREF and VSS, gate stages on VDDL |
| sar_preamp | circuits/sar_preamp.spice, layout/sar_preamp.py | PMOS-input preamplifier with power-down switches, drawn (497.3 um2) |
| sar_latch | circuits/sar_latch.spice, layout/sar_latch.py | StrongARM latch, SR latch and output buffer, drawn (295.7 um2) |
| sar_bias | circuits/sar_bias.spice | IBIAS mirror, VCM divider with its fast-start section and decap |
| sar_io | circuits/sar_io.spice | always-on input buffers, clock gate, VDDL header and clamp, isolation, reset release |
| sar_ctrl | rtl/sar_ctrl.sv | SAR sequencer, wake sequence and reset synchroniser |

circuits/giebel_sar.spice joins the blocks and the logic, and carries estimated loads for the wires between blocks, which are not drawn yet. It instantiates `sar_ctrl`, and each deck chooses its view: the codes and wake benches include the d_cosim view (circuits/sar_ctrl_cosim.spice, through benches/fixture.spice), and the standby and power benches the synthesised netlist on the kit's cells, which `make logic` writes to build/logic/sar_ctrl.spice with Yosys and giebel/write_logic.py. The standby and power benches keep this synthesised netlist and not the netlist that a place-and-route flow would give, because signoff's benches share no results, so a flow's final netlist could reach them only through a second run of the flow inside the bench.

The DAC netlist is written by `giebel/write_cdac.py` from the placement map in `giebel/placement.py`, which the layout reads too. doc/dac_notes.md describes the array as drawn.

![DAC array](doc/sar_cdac.png)

The comparator's two blocks are drawn by layout/sar_preamp.py and layout/sar_latch.py, which place the kit's sg13_lv PCells one at a time. The preamplifier's input pair is a common-centroid row (d A A B B B B A A d) in an n-well on its tail, with its tail units and loads matched the same way. The latch is mirrored about its axis with its input and cross-coupled pairs interdigitated. Each block has its own configuration of kind analog with DRC, LVS, extraction and one row of the project's own: sar_preamp.toml judges the preamplifier's input offset over eight mismatch samples (at most 3.6 mV), and sar_latch.toml the latch's resolve time for 0.1 mV (at most 50 ns at every corner), with a planted fault that wires one cross-coupled device to the wrong output and must fail LVS. doc/comparator_notes.md, section Layout, describes both and what the extraction changed.

| block | area (CELL.area_um2, LVS) | wiring (CELL.wiring_fF) |
|---|---|---|
| sar_cdac | 30914 um2 | 9408 fF |
| sar_preamp | 497.3 um2 | 52.3 fF |
| sar_latch | 295.7 um2 | 38.6 fF |

![sar_preamp](doc/sar_preamp.png) ![sar_latch](doc/sar_latch.png)

The array's capacitor mismatch is kept in the extracted netlist. Magic writes each unit as its own cap_cmim instance without `mm_ok`, and the kit's mismatch library takes `mm_ok` as 1 when it is absent, so every unit still draws its own sample in the mismatch runs. Two dac mismatch samples read 0.179 and 0.254 LSB against 0.091 LSB nominal (build/work/dac/mismatch2), and the eight samples of the signoff run spread from 0.095 to 0.254 LSB. No project-owned extraction is needed.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| VREF | input | 0.9 V | DAC reference and VCM divider |
| IBIAS | input | 1 uA into the pin | blocked in power-down |
| INP, INN | input | 0 to 0.9 V | common mode 0.45 V, source 1 kOhm |
| CLK | input | 2.8 MHz | |
| PD | input | | high: power-down, asynchronous; high at power-up |
| DOUT[9:0] | output | | offset binary, valid while VALID is high |
| VALID | output | | high for one cycle a conversion |
| READY | output | | high from the first track after release |

## Use

The project needs the machine's ngspice 45 with XSPICE, Verilator, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and the klayout module, and `signoff`, the sign-off command of this workplace, which runs DRC, LVS and extraction and judges every figure against the specification's locked limits. Only a `signoff run` whose last line reads `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything failing is on the pending list.

Set-up, once:

    bash .ci/setup

Test command (project tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

Other targets:

| target | what it does |
|---|---|
| `make typ` | converts the eight fixed inputs at the typical corner and prints their codes |
| `make corners` | the same at every corner, and over eight mismatch samples at typ |
| `make wake` | releases power-down at every corner |
| `make dac` | draws the array (build/layout/sar_cdac.gds), prints the project's own measurement of LU.b and the wide-line spacings (layout/measure_rules.py), and runs signoff's DRC, LVS and extraction on it |
| `make dac-png` | redraws doc/sar_cdac.png from the layout |
| `make comparator` | draws sar_preamp and sar_latch (build/layout) and runs signoff's DRC, LVS and extraction on both |
| `make comparator-png` | redraws doc/sar_preamp.png and doc/sar_latch.png from the layouts |
| `make logic` | synthesises the SAR logic onto the kit's cells for the standby and power benches |
| `make crossings` | the crossings above, recorded in build/crossings |
| `make model` | fits the converter model from the block benches at every corner and prints its figures (build/model) |
| `make linearity` | sweeps 500 capacitor draws a corner through the fitted model into doc/linearity.csv, failures included |
| `make offset` | runs the comparator bench over 40 mismatch samples at every corner (schematic) into doc/comparator_offset.csv, failures included |
| `make datasheet` | writes doc/datasheet.md and its plots from the last sign-off runs (made first where missing), the model and the block split of the power |
| `make rtl-bench` | the logic's Verilator bench and Icarus reset test (build/rtl) |
| `make flow` | the logic through the stock OpenROAD flow with the project's timing at both corners (build/flow) |

The rule measurement is not a verdict: signoff's DRC, which runs the kit's decks, is the judge. On the present array it prints no N+ area (the block has no N+ diffusion), 0.240 um as the worst space beside a wide Metal4 line against 0.24 um, 0.440 um on Metal5 against 0.24 um, and no line wide enough for the other rules.
