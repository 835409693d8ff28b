# giebel-sar

giebel-sar is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors) for the housekeeping channel of a power-management chip. It converts rail voltages, sensed currents and die temperature from 1.08 to 1.32 V and -40 to 125 C, and has a power-down pin with a 1 us wake-up.

```
 INP -1k- gates x11 -+- BPP[9:0],BPT -[ DAC P, 1024 Cu ]- TOPP -+
                     |   drivers to VREF / VSS, tri-state       +- preamp - StrongARM - SR -> SAR logic (VDDL) -> DOUT, VALID, READY
 INN -1k- gates x11 -+- BPN[9:0],BNT -[ DAC N, 1024 Cu ]- TOPN -+                                ^ CLK, PD through sar_io
          top-plate switches to VCM; IBIAS -> bias mirror -> preamp tail; VREF -> rhigh divider -> VCM
```

The inputs are sampled on the bottom plates of a binary-weighted differential cap_cmim DAC while the top plates sit at VCM. Conventional switching then tries the ten bits over one 14-cycle frame of the 2.8 MHz clock. The SAR logic and the drivers' gate stages sit on a switched rail (VDDL) that a stacked PMOS header removes in power-down, while an always-on gate block (sar_io) blocks the clock, isolates every control and output, and releases the logic's reset once VDDL is up.

## Results

Every figure is from a transistor-level simulation of the schematic, with estimated wire loads and the SAR logic in d_cosim; nothing is extracted yet. The whole-circuit figures come from one `signoff run signoff/giebel_sar.toml` (benches codes, wake, standby and power; 13.4 minutes on 8 cores, 93 CPU minutes), the block figures from `signoff sim signoff/giebel_sar.toml BENCH --corner CORNER` and the block notes in doc/.

| figure | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| worst code error, eight fixed inputs | 3 LSB | 0 | 0 | 0 | codes, schematic |
| worst code error, 8 mismatch samples at typ | 3 LSB | 1 | | | codes, schematic |
| wake error, track 1.00 us after release, codes 8 and 1015 | 2 LSB | 0 | 0 | 0 | wake, schematic |
| release to first track, early phase | | 0.819 us | 0.884 us | 0.781 us | wake, schematic |
| power-down current, analog part only | 500 nA, logic included | | | 139 nA | standby, schematic |
| active power at 200 kS/s, analog part only | 100 uW, logic included | 10.4 uW | | | power, schematic |
| side Ron variation over 0 to 0.9 V | 0.6 kOhm | 0.074 kOhm | 0.433 kOhm | 0.026 kOhm | sample_ron, schematic |
| comparator noise, input referred | 0.35 mV rms | 0.14 mV rms | 0.12 mV rms | 0.16 mV rms | .noise estimate, schematic |

The power-down and active figures leave out the logic, because d_cosim draws no current, so their rows stay open until the logic runs as its synthesised netlist. The comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis. Every row not yet met is listed in `signoff/pending`.

## Blocks

| block | file | contents |
|---|---|---|
| sar_sample | circuits/sar_sample.spice | 11 transmission gates a side, sized by bit weight, and the top-plate switches |
| sar_cdac | circuits/sar_cdac.spice | two arrays of 1024 units of 1.8 um x 1.8 um cap_cmim in a dummy ring, generated from the placement map |
| sar_driver | circuits/sar_driver.spice | 11 tri-state inverter legs a side between VREF and VSS, gate stages on VDDL |
| sar_preamp | circuits/sar_preamp.spice | PMOS-input preamplifier with power-down switches |
| sar_latch | circuits/sar_latch.spice | StrongARM latch, SR latch and output buffer |
| sar_bias | circuits/sar_bias.spice | IBIAS mirror, VCM divider with its fast-start section and decap |
| sar_io | circuits/sar_io.spice | always-on input buffers, clock gate, VDDL header and clamp, isolation, reset release |
| sar_ctrl | rtl/sar_ctrl.sv | SAR sequencer, wake sequence and reset synchroniser |

circuits/giebel_sar.spice joins the blocks and the logic (circuits/sar_ctrl_cosim.spice). The DAC netlist is written by `giebel/write_cdac.py` from the placement map in `giebel/placement.py`, which the layout and the model will read too.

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

The project needs the machine's ngspice 45 with XSPICE, Verilator, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command of this workplace, which judges every figure against the specification's locked limits. Only a `signoff run` whose last line reads `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything failing is on the pending list.

Set-up, once:

    bash .ci/setup

Test command (project tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

Other targets: `make typ` converts the eight fixed inputs at the typical corner and prints their codes, `make corners` and `make wake` repeat the codes and wake benches at every corner. `make dac`, `make model`, `make linearity` and `make datasheet` are not built yet and say so.
