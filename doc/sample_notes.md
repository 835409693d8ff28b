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

Each top-plate switch is a stack of three NMOS of 2.2 um by 0.13 um. This gives 19 kOhm at VCM at the slow corner, or a 106 ns time constant with 5.5 pF. A stack leaks less than a single device of the same resistance, and minimum length leaks least because longer sg13_lv devices have lower thresholds. A PMOS half would barely conduct at VCM (0.45 V of gate drive at ss, -40 C) and would add n-well junction leakage to the top plate. Both top plates sit at VCM when the switches open, so their charge injection is common mode and needs no dummies. tpsb is therefore left unconnected, and the port remains.

## Ports

| port | direction | notes |
|---|---|---|
| inp, inn | analog | side inputs, driven through 1 kOhm |
| bp9 to bp0, bpt | analog | P bit lines, 512 units down to 1, and the termination unit |
| bn9 to bn0, bnt | analog | N bit lines, same order |
| topp, topn | analog | top plates |
| vcm | analog | 0.45 V |
| trk, trkb | input | bottom-plate gates on while trk is high |
| tps | input | top-plate switches on while high |
| tpsb | input | not connected inside |
| vdd, vss | supply | PMOS n-wells on vdd, NMOS bulk on vss |

## Results

All figures are schematic. They come from benches/sample_ron.sp run with `signoff sim` at each corner, with sar_sample as the only cell. The last two columns are the crossings ss at 1.08 V and 125 C, and ff at 1.08 V and 125 C, run with `--at`.

| figure | typ | slow | fast | ss, 125 C | ff, 1.08 V |
|---|---|---|---|---|---|
| side Ron, largest (kOhm) | 0.117 | 0.471 | 0.084 | 0.226 | 0.118 |
| side Ron, smallest (kOhm) | 0.043 | 0.038 | 0.057 | 0.076 | 0.059 |
| side Ron variation (kOhm) | 0.074 | 0.433 | 0.026 | 0.150 | 0.059 |
| slowest bit-line time constant (ns) | 0.70 | 2.62 | 0.53 | 1.34 | 0.73 |
| spread of bit-line time constants | 1.93 | 1.23 | 2.69 | 1.93 | 2.50 |
| top-plate switch Ron at VCM (kOhm) | 3.42 | 19.3 | 1.92 | 9.29 | 4.40 |
| off leakage, bit lines 0.9 V, input 0 V (nA) | 8.8 | 0.02 | 1460 | 132 | 1462 |
| off leakage, bit lines 0 V, input 0.9 V (nA) | 8.7 | 0.02 | 1506 | 126 | 1511 |
| top-plate switch leakage (nA) | 0.002 | 0.0001 | 0.90 | 0.026 | 0.90 |
| trk load (fF) | 255 | 227 | 288 | 238 | 274 |
| trkb load (fF) | 139 | 135 | 144 | 138 | 155 |
| tps load (fF) | 16 | 14 | 19 | 15 | 17 |

At the slow corner the peak lies at 0.6 V input. Ron is measured from the DC current through a 1 mV source between the input and the tied bit lines, at 19 inputs from 0 to 0.9 V. The time constants take each P bit line through its own 1 mV source, with the nominal unit and wire loads, and the spread is the ratio of the slowest to the fastest bit line's worst case. The leakages are averages over a short transient with every switch off and the sources held (5 to 18 ns), measured at the input source and at the top plate source. The top plates sit at 0.03 V and 0.87 V with VCM at 0.45 V. The loads are the charges drawn by trk, trkb and tps over one 0.5 ns turn-on edge, divided by the swing, for the whole block with both inputs at 0 V (trk and tps) or at 0.9 V (trkb).

The bench prints each figure twice, once as the plain name that signoff reads under the bench's name and once as sample.NAME.

## Problems met

- The first sizing came from a characterization with single 10 um fingers and gave a peak of 0.82 kOhm and a variation of 0.76 kOhm at the slow corner, because the real 0.64 um NMOS fingers have a higher threshold. We widened the NMOS fingers to about 6.3 um and raised the side totals.
- With the first narrow-width factors (up to 2, on the NMOS only) the small bit lines still settled more slowly than bit 9 at the slow corner (4.4 ns against 2.9 ns for bp0). Larger factors, and smaller ones on the PMOS, fixed this. At typ and fast the small lines are now faster than bit 9, which only shortens their delay.
- A single top-plate NMOS of 18 kOhm at ss leaks about 1.7 nA at ff and 125 C. The three-device stack halves this.

## Open points

- The top-plate switch leaks 0.90 nA at the fast corner, above the 0.5 nA target. No plain switch of 19 kOhm at ss reaches 0.5 nA in this kit (four devices in series still leak about 0.85 nA). The plate only leaks while it sits more than about 0.1 V below VCM, which for any code is roughly the first four or five bit cycles (about 1.6 us). This estimate, not a simulation, gives 0.26 mV or 0.15 LSB of drift. The codes bench at the fast corner with codes 8 and 1015 must confirm it. A gate bootstrapped to VCM plus VDD would let the switch be a few times narrower, which should bring it under 0.5 nA (not simulated), but it adds a clocked circuit to the block.
- At ff and 125 C an off side leaks 1.5 uA between bit lines and input. During conversion this is drawn from VREF and does not disturb the sampled charge, because the top plates are already open. In power-down the drivers must leave the bit lines floating, or the gates must stay on. Bit lines held at VREF over a low input would draw 1.5 uA per side from VREF, three times the standby limit.
- Not run: mismatch samples, the sf and fs process corners, and any transient with the DAC array attached.
