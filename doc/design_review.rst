Design review findings
======================

The plan was reviewed before any design work, and a second set of cases was
worked from the plan and the specification later. Each row below is a fault
that held for the plan, with its failing case, how the design answers it and
what shows it. A run named here is schematic unless it says otherwise. Rows
12 to 14 were found in simulation while the first cut was built, and row 15
later. Rows R1 to R8 come from a review of the first circuit, which read
every file and ran two conversions with their inner nodes saved at the slow
and fast corners, and from a reading of the plan for the remaining work.
Rows R9 and R10 come from a review of the whole design after the
specification was met, and rows R11 and R12 from the same review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Power-down current at ff, 1.32 V, 125 C: kit flip-flops leak 25 to
       40 nA each, and gate clamps on long bias devices pass 30 to 120 nA,
       so logic, clock and bias add up to 1.2 to 1.5 uA against 500 nA.
     - blocker
     - Logic and driver gate stages sit on VDDL behind a stacked PMOS
       header with a clamp. sar_io stays on with gates only and blocks CLK
       at its input. Every bias branch and the VCM divider have series
       switches, and IBIAS is blocked.
     - standby bench at the fast corner, with the logic as its
       synthesised netlist on the kit's cells behind the header.
   * - 2
     - Reset in d_cosim: with PD high from time zero Verilator sees no
       reset edge, and ngspice's stock Verilator shim frees its context
       when setup returns.
     - major
     - Built with ``--x-initial-edge``. The project has its own shim
       (``rtl/cosim/shim.cpp``) that keeps the context for the model's
       lifetime and reports every output at the first step.
     - wake bench checks that READY, VALID, DOUT and the switch controls
       hold their reset levels through power-down with CLK running.
   * - 3
     - Wake timing: the first track came 1.07 to 1.43 us after release, and
       VCM took 1.3 us to recover from a long power-down.
     - major
     - First track on the third rising edge after reset release, later
       moved to the second (R9). A 10 kOhm fast-start section drives VCM
       from release on.
     - wake bench at every corner, now at the earliest and the latest
       release phase (R9).
   * - 4
     - Sampling-gate dead zone at ss, 1.08 V, -40 C: VTN + VTP exceeds VDD
       and Ron peaks above 1.4 kOhm at mid-range.
     - major
     - NMOS gates at L = 0.4 um use the reverse short-channel effect. Side
       Ron varies by 0.433 kOhm over 0 to 0.9 V at the slow corner.
     - sample_ron bench at the slow corner (doc/sample_notes.md). The
       model's tracking term comes with the model.
   * - 5
     - Planted faults invisible to LVS: a one-unit slip in bits 7 to 9 is
       within LVS's 1 %.
     - major
     - The MSB fault goes into the shared placement map; the layout miswire
       takes a unit of bit 6 or lower.
     - the layout fault's entry in signoff/sar_cdac.toml, caught by lvs.
       The MSB fault comes with the model and is on the pending list.
   * - 6
     - Top-plate switch leakage with 0.42 V across it at ff, 125 C was
       missing from the error budget.
     - minor
     - The switch is a stack of two 2.5 um NMOS (10.8 kOhm at ss, see R1).
       It leaks 1.73 nA at the fast corner, above the 0.5 nA that the
       0.2 LSB budget assumed. The drift only accrues while a plate sits
       well below VCM, and the step bench reads 0.18 LSB of it at fast.
     - codes bench at the fast corner, where codes 8 and 1015 show it
       (both exact in the signoff run of this tree, extracted array), and
       the step bench's hold drift.
   * - 7
     - IBIAS in power-down flowed to VSS outside the measured pins.
     - minor
     - Series switch at the IBIAS pin. The benches feed IBIAS from a PMOS
       mirror on a separate host supply.
     - standby bench, which prints the IBIAS current beside its figure.
   * - 8
     - Budget slips: track window, unit capacitance, switching energy,
       SNDR terms.
     - minor
     - Budget tables corrected.
     - none beyond the rows.
   * - 9
     - VCM fast start ended at the first track. Code 8 at ff, 125 C: the
       first track pulls VCM and the top plates down by about 0.38 V, VCM
       recovers with 1.26 us for 0.89 us, and the top plate reaches
       -0.15 V in the first trial, so the switch leakage grows fifty-fold.
       A mid-code wake bench hides it.
     - major
     - The fast start stays on through the first track and ends on the
       rising edge half a period before the first sampling edge.
     - wake bench at codes 8 and 1015, judging the worse (0 LSB at typ, slow
       and fast in the signoff run of the first cut).
   * - 10
     - VREF leaking to an input at 0 V in power-down: with VDDL at VSS the
       drivers' PMOS conduct, so the bit lines sit at VREF while the off
       input gates (1.5 uA a side at ff, 125 C) connect them to the input.
     - major
     - Every driver leg has series enable devices held off from sar_io in
       power-down (PMOS gate at VDD, NMOS gate at VSS), so the bit lines
       float and follow the input.
     - standby bench with the inputs at 0/0.9 V and 0.9/0 V, reporting the
       larger current (139 nA in both cases at fast, analog part only).
   * - 11
     - Reset released at about VDD/2 at ss, 1.08 V, -40 C, before the
       synchroniser's flip-flops have been reset.
     - major
     - The detector in sar_io sets a 1 um PMOS against three 0.3 um NMOS in
       series, so it trips at 0.93 V of 1.08 V at ss. An RC delay and a
       Schmitt trigger follow, and rst comes free 48 to 150 ns after PD
       falls, with VDDL within 0.1 % of VDD.
     - io_wake bench of sar_io with two kit flip-flops (sg13g2_dfrbp_1) on
       VDDL as the synchroniser, at slow, typ and fast (doc/io_notes.md).
   * - 12
     - sar_io drew 438 nA in power-down at ff, 1.32 V, 125 C in its first
       cut, from wide buffers with VDD across their off devices and a CLK
       inverter that kept toggling.
     - major
     - PMOS that are off in power-down at L = 0.35 um, NMOS in stacked
       pairs, CLK straight into a NAND with pdb, a longer header pair. The
       block now draws 80.7 nA.
     - io_wake bench at the fast corner, and the standby bench.
   * - 13
     - A PD pulse of 30 ns at the slow corner released reset 0.8 ns after
       PD fell, with VDDL at 0.15 V, because the RC node had not recharged.
     - major
     - A PMOS gated by pdb recharges the RC node as soon as PD rises, so
       every pulse restarts the whole delay.
     - io_wake bench, which raises PD for 30 ns and measures the second
       release.
   * - 14
     - The first latch drove a NAND SR latch from its outputs, whose input
       capacitance depends on the stored state. This left about 4 mV of
       memory, and 0.1 mV after a full-scale input of the other sign was
       decided wrongly at typ.
     - major
     - Isolation inverters after the StrongARM outputs and a NOR SR latch.
     - comparator bench, which counts wrong decisions over eight checks.
   * - 15
     - ss, 1.08 V, -40 C, long power-down: floating top plates charge above
       VCM; the first conversion reads 61 LSB off.
     - major
     - tps high and VCM at VSS in power-down.
     - wake bench from the power-down operating point; row wake_codes.
   * - R1
     - Top-plate memory at the slow corner: the top plates reset through
       three stacked NMOS with about 160 ns, so a full-scale step left
       1.26 LSB on them when the switches opened, and the codes bench hid
       it by converting its inputs in rising order.
     - major
     - Two stacked NMOS of 2.5 um in place of three of 2.2 um (84 ns at
       slow, less gate load on tps). The codes bench converts its eight
       inputs so that each follows a step of at least 375 LSB. That order
       showed code 8 reading 7 at fast from the input gates' leakage
       across the driver legs, so the legs of bits 9 to 6 are three times
       wider (doc/design_notes.md).
     - step bench at every corner (residue 0.011 LSB at slow on the
       extracted array), and the codes bench in the new order at every
       corner and over the mismatch samples in CI.
   * - R2
     - The specification asks for LU.b and the spacing beside wide lines on
       Metal1 to Metal5 and TopMetal2 to be measured by a script of the
       project's own as well, and none existed.
     - minor
     - ``layout/measure_rules.py`` reads the rule values from the kit's
       rule deck settings and prints the worst distance of each rule on a
       layout beside its value. signoff's DRC stays the judge.
     - ``tests/test_measure_rules.py`` on layouts with known distances, and
       its figures on the drawn array from ``make dac``.
   * - R3
     - ``benches/logic_smoke.sp`` was run by nothing and printed names that
       signoff does not read.
     - minor
     - Removed. The logic's self-checking bench (``rtl/tb/sar_ctrl_tb.sv``,
       run by Verilator through ``giebel/rtl.py``) covers the sequences it
       was meant to show.
     - the rtl bench (rtl.failures), doc/rtl_notes.md.
   * - R4
     - ``tpsb`` in sar_sample and ``enb`` in sar_preamp were ports that
       nothing inside the block used, and ``.ci/setup`` installed rsync,
       which nothing used.
     - minor
     - Both ports and their drivers are removed, and rsync is no longer
       installed.
     - reading, and the comparator and io_wake benches at typ after the
       change.
   * - R5
     - A bias power-down switch on the wrong phase cannot fail the
       standby row, because every branch is cut twice.
     - major
     - The planted fault exchanges biasen and biasenb at the bias block's
       instance, which leaves the VCM divider and the mirror on in
       power-down.
     - the fault's entry against standby_current (about 5.2 uA at fast
       on a patched copy, against 500 nA).
   * - R6
     - The MSB fault's build could remake the DAC netlist and the layout
       but leave a stale extraction, so the model would read the old array
       and the fault would be missed or crash.
     - major
     - The project keeps no extraction of its own. The fault's build is
       ``make cdac dac-layout``, the targets CI uses, which rewrites
       circuits/sar_cdac.spice and the GDS from the patched map, and
       signoff extracts that GDS again for the model bench. A first
       choice of cell (the corner of each half) stopped the extraction
       with the plates shorted, which is a crash and no catch, so the
       fault takes the cell next to the existing inner dummy.
     - the fault's entry (msb_short) against dnl. In the sign-off run
       build/signoff/giebel_sar the model read 1.00 LSB against 0.75 at
       all three corners, so the fault is caught (doc/model_notes.md).
   * - R7
     - The crossings named in the plan were not the specification's.
     - major
     - ``make crossings`` runs each block's shortest bench at ff, 1.08 V,
       125 C, at ss with bcs passives and at ff with wcs passives, and the
       codes and wake benches at ff, 1.08 V, 125 C (configurations in
       ``crossings/``).
     - the crossings run recorded in the README. Every bench worked and
       the codes and wake met their limits there, so no row was added.
   * - R8
     - The standby and power benches cannot take the flow's final netlist
       in the same sign-off run, because benches share no results and the
       flow runs as a bench.
     - minor
     - They keep the netlist that ``make logic`` synthesises at the typical
       corner, and the README says so. The flow synthesises again at the
       slow corner for its own layout.
     - the standby and power benches, and the flow bench, in the sign-off
       run build/signoff/giebel_sar (153.8 nA, 16.58 uW, 0 violations).
   * - R9
     - Wake latency: the first track came on the third rising edge after the
       logic's reset fell, and that reset falls a delay D after PD (about
       150 ns at slow). The first track came 2T + D to 3T + D after
       release, 0.86 to 1.22 us at slow, so for most release phases at slow
       no conversion could start within 1 us. The wake bench released at
       one phase only, and the datasheet's range left D out.
     - major
     - The frame starts on the edge at which the synchroniser's second flop
       releases; both flops stay and no register reads the first. The
       first track now comes T + D to 2T + D after release. The wake bench
       measures D and the clock edges in a probe run and releases at the
       earliest and the latest phase, for codes 8 and 1015. The project row
       wake_latency takes the latest delay, at most 1.00 us at every
       corner. The planted fault frame_one_edge_late starts the frame one
       edge late.
     - wake bench and wake_latency row at every corner in the sign-off run
       build/signoff/giebel_sar (latest delay 0.874 us at slow, first
       conversion exact at both phases); the rtl bench's release check on
       the second edge, which finds 8 failures with the planted fault;
       doc/design_notes.md, section Wake latency.
   * - R10
     - The whole circuit with the logic on kit cells: ngspice stopped at the
       reset release's Schmitt trigger at slow with 'timestep too small', so
       no conversion on kit cells had run at slow; and VDDL dipped at every
       clock edge to 0.907 V at slow (16%) and by 25% at fast, with the
       drivers' P-leg gates on VDDL only 0.18 V above VREF at slow.
     - major
     - The power bench keeps the solver off the trip with breakpoints every
       0.1 ns over the release window, which is numerics only. The VDDL
       decap is a 19.8 pF PMOS in inversion in place of 0.5 pF of MIM. The
       power bench runs at every corner and prints the codes that differ
       from d_cosim and the VDDL droop; the project rows logic_codes and
       vddl_droop judge them.
     - power bench, logic_codes and vddl_droop rows at every corner in the
       sign-off run build/signoff/giebel_sar (codes 722, 137 and 886 in
       both views; droop 2.57% at slow, 2.87% at typ, 4.32% at fast);
       doc/design_notes.md, section VDDL droop.
   * - R11
     - The model near transitions: at fast, an input 0.1 LSB above the
       1022|1023 transition converted exactly on transistors and one code
       low in the model. The leakage term drew straight lines from the off
       top-plate switch's current at 0.42 V from VCM, integrated half of
       each trial at the kept code, and the model stepped the bit lines by
       VREF. The tracking term left out the top-plate switch. The agreement
       bench's mid-code inputs showed none of it.
     - minor
     - The leakage is one conductance towards VCM, fitted to the step
       bench's hold drift for codes 1015 and 8, over each trial's whole
       period. The bit lines step by the drivers' swing read from the step
       bench's hold (899.47 mV at fast). The tracking delay counts the
       top-plate switch. benches/near.sp converts six inputs 0.1 to 0.2 LSB
       beside the transitions at both ends and at the major carry, each
       after a large step, and the agreement bench prints near_diff_lsb.
     - project row near_agreement (0 LSB) at every corner in the sign-off
       run; agreement runs at slow and fast with the new model read 0 on
       all fourteen inputs (/work/scratch/r11/agree_slow, agree_fast);
       doc/design_notes.md, section Model near transitions.
   * - R12
     - The comparator's random offset had no figure. The comparator bench
       read only its systematic offset on a 0.1 mV ramp over +-3 mV, which
       a mismatch sample could leave, and the offset from mismatch showed
       only inside the codes bench's mismatch run.
     - minor
     - The comparator bench finds its offset with a binary search of ten
       decisions over +-12.8 mV to a 0.025 mV bracket, and prints no
       offset when the threshold lies outside. `make offset` runs it over
       40 fixed-seed mismatch samples at each corner into
       doc/comparator_offset.csv, failures included, and the datasheet
       prints the mean and sigma with the sample count. The preamp is not
       drawn yet, so this is not a row.
     - `make offset` (schematic): mean -0.35, -0.33 and -0.37 mV, sigma
       0.89, 0.87 and 0.90 mV at typ, slow and fast, no sample failed;
       doc/comparator_notes.md, section Offset from mismatch.

