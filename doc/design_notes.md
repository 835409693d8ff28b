# Design notes

Short notes on what went wrong while the first cut was built, with the cause and the fix. Figures are schematic unless a note says otherwise, and each names its run.

## Operating point of the whole circuit in power-down

The first `codes` run at typ failed before time zero with every node at NaN. In power-down the drivers are tri-stated and the sampling gates and top-plate switches are off, so every bit line and both top plates float. The kit's cap_cmim puts 55 mOhm in series with each unit, and against the picosiemens of the off devices this left the operating-point matrix singular. Every simulation of the whole circuit now runs with `rshunt=1e12` (in the `[spice]` options of signoff/giebel_sar.toml). At 1.3 V the shunts draw about 1 pA a node, which is far below any current the benches judge.

## Time step collapse

Three integration settings each stopped one whole-circuit run with 'timestep too small', always at a regenerative edge. Gear at reltol = 1e-4 stopped the wake case `row_1015` at typ on a comparator edge, with the first latch, whose NAND SR latch was replaced later (see doc/comparator_notes.md). Trapezoidal integration stopped mismatch sample 2 of the codes bench at 0.285 us, and trapezoidal integration with xmu = 0.4 stopped the wake case `row_1015` at fast at 1.009 us. Both of those are the moment at which the Schmitt trigger of the reset release in sar_io switches. With the present latch, Gear at reltol = 1e-4 finished all three failing cases with the expected codes (debug runs in build/lead/gear). The project therefore runs Gear at reltol = 1e-4. A looser reltol is avoided because it would allow about half an LSB of error on the top plates.

## One d_cosim instance a circuit

Two d_cosim instances of one model corrupt ngspice's list of hybrid models (ten crashed, two never started a frame), so each whole-circuit simulation holds exactly one macro. The wake and standby benches need the macro in several states, so they run one simulation a case (giebel/cases.py) as command benches.

## Figure names

signoff reads figures printed as `name = value` and files them under the bench's name. A line such as `codes.error_lsb = 0` is not read at all, so every bench prints bare names (`error_lsb = 0`, filed as codes.error_lsb).

## Power-down current of the always-on block

The first standby run at the fast corner drew 495 nA from VDD and VREF with the logic left out, against 500 nA for the whole macro. A run with an ammeter in each block's supply (build/lead/standby_probe.sp) put 437 nA in sar_io, whose wide buffers leak with a full VDD across their off devices at 125 C. The sampling block drew 24 nA, the latch 17 nA, the preamp and the bias 6 nA each, and VREF 5 nA.

## Preamp tail current

The bias block's diode was first drawn as a 4 um by 1 um PMOS, while the preamp tail is four copies of a 16 um by 1 um unit, so the tail ran at about 16 uA instead of 4 uA in the first whole-circuit runs. The diode now is exactly the tail unit (16 um by 1 um in two fingers). The codes, wake and power figures in the README come from runs made after this change.
