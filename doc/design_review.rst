Design review findings
======================

The plan was reviewed before any design work, and a second set of cases was
worked from the plan and the specification later. Each row below is a fault
that held for the plan, with its failing case, how the design answers it and
what shows it. A run named here is schematic unless it says otherwise.
Rows 12 on were found in simulation while the first cut was built.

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
     - standby bench at the fast corner. Until the logic runs as its
       synthesised netlist the bench prints the analog part only, and the
       standby row stays pending.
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
     - First track on the third rising edge after reset release. A 10 kOhm
       fast-start section drives VCM from release on.
     - wake bench at every corner, releasing 1.00 us before the first
       track and at the early phase; it prints the measured delays (1.0007
       to 1.0010 us, and 0.781 to 0.884 us early).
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
     - the two fault entries, which come with the model and the layout.
       Both are on the pending list.
   * - 6
     - Top-plate switch leakage with 0.42 V across it at ff, 125 C was
       missing from the error budget.
     - minor
     - The switch is a stack of three 2.2 um NMOS (19 kOhm at ss). It leaks
       0.90 nA at the fast corner, above the 0.5 nA that the 0.2 LSB budget
       assumed. The drift only accrues while a plate sits well below VCM.
     - codes bench at the fast corner, where codes 8 and 1015 show it
       (both exact in the signoff run of the first cut).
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
