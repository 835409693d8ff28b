# sar_io

sar_io is the only part of the macro that stays powered from VDD in power-down. It buffers PD and CLK, blocks the clock to the logic, switches the VDDL header and clamp, releases the logic's reset, and holds every analog control and every output pin at a safe level while PD is high. It contains gates only, no bias.

In operation every control follows its logic signal (trk_l, tps_l, drv_l, cen_l, settled_l, ready_l, valid_l, dl9 to dl0). These come from the logic on VDDL and are low while the logic is in reset.

## Ports

| port | drives | load in the bench | in power-down |
|---|---|---|---|
| clk_pin, pd_pin | input pins | 50 Ohm source, 0.5 ns edges | CLK runs, PD high |
| clkg | logic clock, CLK gated by PD | two kit flip-flops and 20 fF | 0 |
| rst | logic reset, high active | kit inverter and 20 fF | VDD |
| vddl | logic and driver gate stages | sar_driver, 360 fF of logic | 0, clamped |
| trk, trkb | bottom-plate gates | 255 fF, 139 fF | 0, VDD |
| tps | top-plate switches | 16 fF | VDD |
| en, enb | driver enables | the driver's 22 legs and 60 fF each | 0, VDD |
| clkc | StrongARM clock, clkg AND cen_l | 50 fF | 0 |
| biasen, biasenb | bias switches | 10 fF each | 0, VDD |
| fast, fastb | VCM fast start, NOT settled_l AND NOT PD | 10 fF, 20 fF | 0, VDD |
| dout9 to dout0, valid, ready | output pins | 20 fF each | 0 |

## Low-leakage gates

At ff, 1.32 V and 125 C a minimum sg13_lv NMOS of 1 um leaks 7 nA and a PMOS 15 nA. Every gate in sar_io is therefore chosen so that the devices that are off in power-down leak as little as their drive allows.

- A PMOS that is off in power-down has L = 0.35 um. It leaks 2.1 nA per um instead of 15 nA and keeps 45% of its drive at ss, so its on/off ratio is three times that of a 0.13 um device. Stacking PMOS at this length gains nothing.
- An NMOS that is off in power-down stays at L = 0.13 um, because longer sg13_lv NMOS leak more. It is stacked in pairs, which leak a quarter of a single device for half the drive. A 0.3 um NMOS leaks as much as a 0.15 um one, so 0.3 um is our minimum.
- Each isolation gate is a NAND with pdb followed by an inverter. With PD high both NAND inputs are low, so the NMOS pair is off as a stack, and only the inverter's long PMOS is left.
- tps is high in power-down, so that the top plates follow VCM, which sar_bias holds at VSS there (doc/design_notes.md, section Top plates in power-down). It is a NOR with pdi followed by an inverter with a stacked pull-down, as fast and fastb are.
- CLK keeps toggling in power-down, so it goes straight into a NAND with pdb, whose PD side is a pair. No node toggles beyond that gate.
- The header is a pair of 16 um PMOS at L = 0.25 um, 0.5 kOhm on at ss. A 0.13 um pair of the same resistance leaks 36 nA, this one 16 nA.

## Reset release

A detector inverter on VDDL has a 1 um PMOS against three 0.3 um NMOS in series, so it trips only once VDDL is well up (0.73 V of 1.08 V at ss on the present 35 ns ramp of VDDL; 0.93 V on the 5 ns ramp of the earlier, smaller decap, which the detector lagged). Its output runs through an RC delay (rhigh of 120 um by 0.5 um into a 100 um2 MIM) and a Schmitt trigger into a NAND with pdb, whose output is rst. VDDL reaches 90% 31 to 35 ns after PD falls, behind the 19.8 pF MOS decap (doc/design_notes.md, section VDDL droop), and the release comes 62 to 164 ns after PD, with VDDL within 0.5% of VDD, so the synchroniser always leaves reset on a settled rail. rst rises within a gate delay of PD, because pdb enters the last NAND.

A PMOS gated by pdb recharges the RC node at once when PD rises. A PD pulse of any length therefore restarts the whole delay.

## Results

All figures are schematic, from benches/io_wake.sp run with `signoff sim` at each corner, with sar_io and sar_driver as cells. The bench releases PD just after a CLK edge, and raises PD again for 30 ns later on. Edges are 10 to 90%, taking the slower of rise and fall.

| figure | slow | typ | fast | requirement |
|---|---|---|---|---|
| release_ns, PD fall to rst fall | 163.7 | 96.9 | 62.3 | 250 or less |
| vddl_at_release_v | 1.0798 | 1.1996 | 1.3135 | 0.9 VDD or more |
| vddl_at_release_ratio | 0.9998 | 0.9997 | 0.9951 | |
| vddl_at_detect_v | 0.735 | 0.756 | 0.875 | |
| vddl_rise_ns, PD fall to 90% | 34.7 | 31.9 | 30.7 | |
| sync_reset_ok | 1 | 1 | 1 | 1 |
| sync_release_ok | 1 | 1 | 1 | 1 |
| rst_assert_ns, PD rise to rst rise | 0.77 | 0.53 | 0.41 | |
| release_again_ns, after the 30 ns pulse | 144.7 | 86.9 | 54.6 | 250 or less |
| vddl_at_release_again_v | 1.0799 | 1.1996 | 1.3135 | 0.9 VDD or more |
| iso_error_mv, worst distance from the rail in power-down | 0.083 | 0.069 | 0.062 | |
| pd_current_na, VDD of sar_io with CLK running | 0.21 | 0.97 | 80.7 | under 200 |
| edge_max_ns | 1.16 (enb) | 0.92 (en) | 0.86 (en) | about 1 |

The table comes from `signoff sim signoff/giebel_sar.toml io_wake --corner CORNER --out build/work/io_wake_fix_CORNER` on the present sar_io, with the 19.8 pF MOS decap on VDDL. Before any MOS decap (0.5 pF of MIM) VDDL rose in 3.0 to 4.8 ns and the release came 47.9 to 149.8 ns after PD. At fast the release now comes while VDDL is still 6.5 mV short of VDD on the tail of its rise; the synchroniser's first edge comes at least one clock period later.

Edges at slow, in ns, with the driver legs widened for the input gates' leakage (doc/design_notes.md), from the same run: trk 0.91, trkb 0.84, tps 0.32, en 1.05, enb 1.16, clkc 0.73, clkg 0.61, fast 0.76, fastb 0.80, dout, valid and ready 0.76, biasen and biasenb 0.66, rst 0.77.

sync_release_ok means that the first flop rose within 20 ns after the first clkg edge following release, and the second within 20 ns after the second edge.

## Power-down current at the fast corner

The split below comes from the same bench and window on a copy of the netlist with a zero-volt source in each instance's supply, where it read 80.8 nA in all. The tps row was measured again in the same way on the present NOR and inverter (build/work/io_split), and the block now reads 80.7 nA.

| part | nA |
|---|---|
| 12 output gates, 1.9 each | 23.1 |
| header pair | 15.7 |
| trk | 13.2 |
| en and enb | 7.0 |
| clkc | 3.7 |
| bias and fast-start gates | 3.5 |
| clock gate and clkg | 3.1 |
| reset release | 3.0 |
| trkb | 2.9 |
| PD buffers | 2.9 |
| tps | 2.4 |

## Failures met on the way

- The first version of the block drew 438 nA at the fast corner in the same bench. Minimum-length PMOS were off in every output stage (trk alone 52 nA, each output pin 10.5 nA), the CLK input inverter toggled in power-down (42 nA), the header was a 0.13 um pair (36 nA), and the detector's 2 um long NMOS leaked 13 nA. The gates above fix this.
- In that version a 30 ns PD pulse at ss released rst 0.8 ns after PD fell, with VDDL at 0.15 V, because the RC node had not recharged. The recharge PMOS fixes this.
- With a plain inverter after the RC node, rst crossed mid-supply slowly, and the slow-corner run stopped with "timestep too small" while the clock was high. The Schmitt trigger fixes this and keeps rst from bouncing on supply noise.

## Open points

- With the logic on kit cells and 0.5 pF of MIM on VDDL, VDDL dipped for about 2 ns at every clock edge, to 0.907 V at slow and 0.990 V at fast. The 19.8 pF MOS decap now holds it (doc/design_notes.md, section VDDL droop). Halving the header's width would save about 8 nA of standby current; its effect on the droop was not simulated.
- This bench releases at one phase only. The wake bench releases the logic's reset within 3 ns before and after a clkg edge, but with the logic in d_cosim, so the kit flops' recovery time at such a release was not simulated.
- The io_wake bench loads clkg and rst with estimates. The standby and power benches carry the synthesised logic on them.
- With the logic on kit cells, ngspice stopped with 'timestep too small' where the Schmitt trigger of the reset release switches. The power bench now puts breakpoints every 0.1 ns over the release window, and rst then falls in 0.18 to 0.32 ns without a bounce (doc/design_notes.md). That is the solver, not the circuit.
- benches/io_wake.sp reads the detector node by name (`xio.det`). Once sar_io is drawn, its layout must label det, or the detect time can't be measured.
