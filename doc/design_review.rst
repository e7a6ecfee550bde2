Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation, and again later from the plan and the specification alone. Each
finding below gives its failing case, its severity, the fix or the reason for
none, and the bench or test that covers it. Findings R1 to R9 come from the
first review, S1 from the second, D1 to D10 from the review of the built
converter, E1 to E9 from the review of the drawn core, the model and the
flow, and F1 from a reading of the datasheet against the project's runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 7.8 V the switch lifts BP in a few nanoseconds while X is held only
       through the reset switch, so X overshoots to about 2.2 V, across 1.8 V
       devices.
     - serious
     - A series resistor in the boost path limits the rise of BP to 0.2 V/ns,
       and the reset switch stays under 0.6 kOhm.
     - stress bench, ``lv_device_v`` held to 1.98 V at ff, -40 and 105 C
       (row ``stress_low_voltage``), open at 2.33 V on the extracted core in
       the CI run of 42ff866, out of reach after three recorded attempts
   * - R2
     - The sampling current flows through the X reset switch, and a 1.6 kOhm
       PMOS at ss and -40 C gives a second harmonic near -51 dBc.
     - serious
     - The reset switch is under 0.6 kOhm at ss and -40 C near VREF. It is now
       a boosted thick-oxide NMOS (see S1).
     - frontend bench, row ``sfdr``, at ss, 85.4 dB on the extracted core in
       the CI run of 42ff866 (90.1 dB on the schematic), met
       until the switch and capacitors are extracted
   * - R3
     - After a 7.8 V conversion the reset switch cannot return 12.8 pC before
       R4, so a following 0.2 V sample reads about 7 LSB high. Ascending levels
       never show it.
     - serious
     - TOPRST and the DAC reset start at R15, the switch sources well over
       100 uA with X 1 V under VREF, and TOPRST is held during reset.
     - convert bench, levels in the order 7.8, 0.2, 5.9, 2.1 and 4.0 V, rows
       ``total_error`` and ``total_error_mismatch``
   * - R4
     - Extraction adds top-plate landing to bottom-plate coupling to the 150
       sampling units only, 17.7 LSB at 7.8 V against a schematic DAC.
     - serious
     - The 150 units and the DAC units are one array of one unit cell
       (``carray``), drawn together. X keeps under 0.5 fF to the HV gate and
       to Cb.
     - ``signoff/core.toml``, row ``array_ratio`` on the extracted array
       (+0.019 % at tt), and the benches of ``signoff/carvolt.toml`` on the
       extracted array
   * - R5
     - With HOLD released on the DAC reset edge, the floating BP is pushed to
       about -1 V.
     - minor
     - The DAC reset starts at R15, while HOLD still grounds BP.
     - stress bench, ``bp_min_v``, and the controller testbench
   * - R6
     - A turn-off diode in the sampling device's well is an NPN whose
       collector is the pin.
     - minor
     - The diode sits in its own p-well over a deep n-well tied to BP.
     - stress bench, ``pin_ua`` and ``bp_f5_v``
   * - R7
     - The calibration text gave the offset two signs.
     - minor
     - One definition, DOUT = raw - round((S - 256)/4).
     - controller testbench, offsets of +3 and -3 LSB
   * - R8
     - DONE was set and cleared on the same edge.
     - minor
     - DONE rises at R15 and falls at R0.
     - convert bench counts five DONE pulses, controller testbench
   * - R9
     - The controller runs in d_cosim and draws no supply current, so the
       supply-current row cannot see it.
     - minor
     - The flow prints the controller's current, and the project holds the
       sum to 300 uA.
     - the flow, not built yet
   * - S1
     - At 1.62 V, X rises above VDD in the MSB trial, so the off gate and
       n-well of a PMOS reset switch sit below its source. In a
       single-device operating point, a 20 um pfet_01v8_lvt (400 Ohm at ss
       and -40 C) leaks 9.2 uA at ff and 105 C with X at 1.70 V, against
       18 nA for the whole leakage budget.
     - serious
     - The X and Y reset switches are boosted nfet_g5v0d10v5 devices with
       their body on ground. Their gate line swings to about 2 VDD from a
       doubler clocked by CLK, because TOPRST stands still during reset. The
       same NMOS leaks under 0.1 nA at ff and 105 C.
     - convert run at ff, 1.62 V and 105 C (``make sim CORNER=ff VDD=1.62
       TEMP=105``), five levels within 0.5 LSB on the schematic
   * - D1
     - The frontend bench held the DAC at its reset code, so X sat up to 1 V
       below VREF when it was read, where the preamp's input capacitance
       changes by about 2 %. The bench read 52.6 dB at tt, on a voltage that
       the converter never decides on.
     - serious
     - The bench drives each sample's code on D9..D0 through the kit buffers
       and dacdrv from R5 to R15, reads the residue Y - X before R15, and
       takes each sample as the code plus the scaled residue.
     - frontend bench, row ``sfdr``, 84.7, 85.4 and 84.2 dB at tt, ss and ff
       on the extracted core in the CI run of 42ff866 (86.2, 90.1 and 88.6 dB
       on the schematic), and 60.9 dB in a recorded run on a scratch copy with
       a 1 um sampling device
   * - D2
     - The convert bench held VDD at DC from time zero, so ngspice needed an
       operating point of the whole converter with the controller's outputs
       undefined. It found none at ff, and none at tt either once the DAC
       predrivers changed.
     - serious
     - VDD and VREF ramp from zero over 100 ns with RST_N low, as the product
       powers up.
     - convert bench at tt, ss and ff, 0.5 LSB on the extracted core in the CI
       run of 42ff866
   * - D3
     - At R15 the set bottom plates fell in about 0.4 ns while the X reset
       gate was still rising, so X fell at about 2 V/ns and dragged BP to
       -0.51 V and the groups held low to -0.55 V (B5 after code 975) at ff
       and -40 C. The stress bench tied every D input low and never saw it.
     - serious
     - The stress bench drives the codes of its input levels with the
       controller's timing. The predrivers of bits 9 to 7 pull up through a
       poly resistor, so these groups fall only once the reset switch
       conducts and take about 4 ns.
     - stress bench, rows ``stress_bp_low`` and ``stress_bottom_plate_low``,
       -0.088 V and -0.232 V at worst (ff) in the CI run of f6c1b80
       at ff, -40 and 105 C, -0.076 V and -0.227 V on the extracted core in
       the CI run of 42ff866
   * - D4
     - The turn-off diode had no perimeter and the well junctions had token
       areas with their capacitance on the perimeter term. Magic extracts no
       p-well or deep n-well junction, and netgen compares a diode's area and
       perimeter, so the drawn switch could not match such a schematic.
     - serious
     - The turn-off device is a diode-connected nfet_g5v0d10v5 in the BP
       well (XMOFF). The well junctions sit beside the switch in
       hvswitch_wells, which the top level and every bench that holds the
       switch instance. They are capacitors, because the kit's junction
       models stall the transient at 105 C (D6).
     - ``make layout`` and signoff LVS of hvswitch, and every bench on the
       extracted switch
   * - D5
     - The convert bench printed only the final error, so a correction that
       subtracted nothing or had the wrong sign still passed with an offset
       near 1 LSB.
     - serious
     - The bench reads each raw code at R15, prints the four calibration code
       shifts and the applied offset, and fails when a code differs from
       raw - round((S - 256)/4). Project rows hold the code shift to 15 LSB.
     - convert bench, rows ``calibration_shift`` and
       ``calibration_shift_mismatch``, and ``tests/scripts.test.tcl``
   * - D6
     - At ss, 1.62 V and 105 C a convert run with an 8.1 V first level made
       no progress after the first normal sample.
     - serious
     - The stiff elements were the internal nodes that the series resistance
       of the kit's well diode models adds. The well junctions became
       capacitors that move the same charge as the kit's models from 0 to
       8.19 V. The case is a row.
     - convert bench, row ``total_error_slow_hot``, and the crossed corners
       recorded in the design notes
   * - D7
     - The reset switches' gate comes from a doubler that only a running
       clock charges, and the interface asked for no clock before release.
     - minor
     - The README asks for the clock at least 0.5 us before RST_N rises. With
       the clock started at release the gate reached 2.70 V at the first
       sampling instant at ss and -40 C, against the 2.6 V that the switch
       needs for 0.6 kOhm, and the 0.2 V level read 1.0 LSB.
     - ``make sim CLOCK=release`` at ss and tt, recorded in the design notes
   * - D8
     - The stress bench listed its device pairs by hand, so a device added to
       a block or brought by extraction was silently missed. The latch and
       its clock gate were not listed.
     - minor
     - The pairs come from the netlist that ngspice expanded, and the
       measurement fails on a transistor of another kind, a node that was
       not saved or a garbled line.
     - ``tests/stress.test.tcl``, and the stress bench at ff
   * - D9
     - The size reasons of XMGATELOW (BP charge in 3 to 12 ns) and XMHOLD
       (BP settled in a few ns) were off against the review's estimates.
     - minor
     - XMHOLD is 20 um in four fingers and settles BP from 8.19 V in 9.0 ns
       at ss on the extracted cells (CI run of 42ff866). XMGATELOW keeps its size, and its reason
       gives the measured turn-off, well inside the 31 ns before R5.
     - ``signoff/core.toml``, row ``hold_settling``, and the ``switch_off``
       bench
   * - D10
     - CI took 34 minutes on 8 cores against a 30-minute aim, with the
       frontend bench as the long pole at 22 to 25 minutes of one core.
     - minor
     - The frontend bench steps at most 10 ns, saves only what its script
       reads and warms up for one conversion. The convert bench steps at most
       10 ns too.
     - the CI time recorded in the README
   * - E1
     - Every register reset asynchronously, so a release of RST_N inside the
       recovery window of a rising edge could leave the counter anywhere and
       move the applied offset silently by up to 240 LSB.
     - serious
     - A two-stage reset synchroniser asserts reset at once and releases it
       on the second rising edge after RST_N rises. The flow leaves RST_N
       untimed up to it and times its output by recovery and removal checks.
       A calibration result outside 64 +- 15 LSB is refused and converted
       again, at most four times.
     - logic bench, row ``logic_bench``, with releases at 27 phases of the
       clock period and refused results; flow bench (recovery 29.84 ns and
       removal 0.22 ns at the slow corner); ``make sim RELEASE=edge`` at tt,
       1.0 LSB on the extracted cells, recorded in the design notes
   * - E2
     - LVS cannot see the net of a deep n-well or an isolated p-well, so the
       turn-off device drawn in the sampling well, or a deep n-well on the
       wrong net, passed DRC, LVS and every bench.
     - serious
     - The layout check reads the net of every deep n-well and p-well from
       the drawing and compares it with the ``* well`` lines of the
       schematic. ``scripts/wells.tcl`` writes ``hvswitch_wells`` from the
       drawn wells, and ``make layout`` fails when the committed file
       differs.
     - ``make layout``, and the fault ``turnoff_in_sampling_well`` of
       ``signoff/core.toml``
   * - E3
     - ``make sim CORNER=ss VDD=1.62 TEMP=-40`` stopped before the controller
       was built, because make handed TEMP=-40 to iverilog as its temporary
       folder.
     - serious
     - The Makefile keeps CORNER, VDD, TEMP, CLOCK and RELEASE out of the
       tools' environment.
     - ``tests/sim.test.tcl``, which builds the controller from an empty
       folder with TEMP=-40 set, and the README's command on a fresh clone
   * - E4
     - A reset during tracking lowered TRACK and raised HOLD at the same
       instant, while the switch takes 6 to 13 ns to turn off, so the hold
       device shorted the pin (5.5 mA in the review's run at ff).
     - serious
     - HOLD stays low in reset and rises only at R5 of a conversion, and CAL
       only at F0 of a calibration. TRACK still falls at once.
     - reset bench, row ``reset_in_tracking_overlap`` at ff (0 ns, HOLD or
       CAL first high 661 ns after the switch is off, pin current peak
       1.57 mA), and the logic bench's count of HOLD or CAL high with TRACK
   * - E5
     - The poly pull-up of bits 9 to 7 slowed the fall of every rejected
       trial, not only the DAC reset at R15, so X overshot to 1.89 V at ss
       and 1.62 V.
     - minor
     - A second pull-up bypasses the resistor while TOPRST is low.
     - convert bench, which prints X's peak (1.934 V to 1.764 V at ss and
       -40 C) and the slowest trial's margin (4.7 ns to 6.8 ns), recorded in
       the design notes, and the stress bench
   * - E6
     - The pin-current row ran only at ff, the corner of lowest capacitance,
       and the 1.8 V record counted a change of simulation set-up as an
       attempt and quoted another figure than the pending list.
     - minor
     - The pin-current row runs at tt, ss and ff, and its worst (ss) is in
       the datasheet. The 1.8 V record has three design attempts, the last
       on the preamp's input pair (latch reset devices lengthened, kept).
     - stress bench, rows ``stress_pin_current`` (18.25 uA at ss in the CI
       run of f6c1b80) and ``stress_low_voltage`` (2.39 V at ff), both out of
       reach with three recorded attempts
   * - E7
     - The noise bench gated the latch clock with an or2, while the product
       uses a nand2b.
     - minor
     - The noise bench drives the product's nand2b.
     - noise bench, row ``comparator_noise``, 0.179, 0.150 and 0.217 mV at
       tt, ss and ff with the preamp and latch extracted (CI run of f6c1b80)
   * - E8
     - The BP and bottom-plate rows ran only at ff.
     - minor
     - Both rows run at tt, ss and ff.
     - stress bench, rows ``stress_bp_low`` and ``stress_bottom_plate_low``,
       -0.088 V and -0.232 V at worst (ff) in the CI run of f6c1b80
   * - E9
     - The front end's SFDR was read under a numerical floor, 82.5 to
       84.3 dB with device bypass.
     - minor
     - The floor was resolved once on the extracted front end at tighter
       tolerance, and CI keeps its faster setting, which still meets the
       row.
     - recorded frontend runs in the design notes: 86.62 dB at tt at
       reltol=3e-5 without bypass, against 81.95 dB with CI's settings in the
       CI run of f6c1b80
   * - F1
     - The datasheet gave 0.5 LSB total error at every level, one unused end
       code, and a VREF step from before dacdrv was drawn.
     - minor
     - Figures narrowed to the runs behind them.
     - none, documents only
