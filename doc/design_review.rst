Design review
=============

The plan was reviewed before the first netlist by reading and hand calculation, and the
findings below were fixed in it. A later reading of the plan added R1 and R2, and a review
of the first landed circuit (its netlists read, its benches run at the locked corners and
at four crossings) added F1 to F6 and C1. The review of the two modes and the drawn macro
added M1 to M6, and the review of the released circuit (a clean-clone run, its waveforms,
slow supply ramps, crossed skews and an ADC's sampling capacitor) added G1 to G5. The review
of the sign-off cost and the macro plan added S1 to S5, and the review of the drawn blocks (a
clean-clone run, the sign bench's waveforms, skews, mismatch samples of the sign bench and
brown-outs) added H1 to H3. The last
column names the row or run that covers each case; its status (met, or open and listed in
``signoff/pending``) is from the clean-clone run that the README's table of results names.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With pfet_01v8 mirrors the channel sum node sat near 0.34 V at ss_cold while the
       rectifier tails sat near 0.60 V, so the rectifiers had negative V_DS at every corner.
     - serious
     - Every PMOS mirror is pfet_01v8_lvt, stage outputs and VCM sit at VDD - 0.7 V, and an
       NMOS cascode with one gate bias (VCAS) for both channels holds the rectifier drains.
     - ``headroom_vds`` row (every corner, open and out of reach), ``function`` rows
   * - D2
     - The rectifier is even, so a tap's DC offset reads as signal; tap 2 behind two
       DC-coupled stages gave 0.24 to 0.7 dB sigma of channel offset.
     - serious
     - Taps 2, 4 and 6 read the far side of the coupling capacitors. Stage 1 pair sigma at
       most 0.3 mV, later pairs at most 1 mV.
     - ``channel_offset`` row (20 samples, met)
   * - D3
     - Three subtractor mirrors of 800 um^2 gave 1.14 to 1.35 dB 3-sigma of offset.
     - serious
     - One pfet_01v8_lvt cascode mirror (channel A into node X). Channel B's cascode sinks
       from X directly. Mirror devices sized for sigma(dI/I) of 0.16 %.
     - ``channel_offset`` row (met)
   * - D4
     - A 0.31 dB sigma budget gave 0.93 dB 3-sigma, with no room for the scatter of a
       20-sample estimate.
     - serious
     - Budget sigma at most 0.20 dB and mean at most 0.05 dB.
     - ``channel_offset`` row (met), ``offset_nominal`` row (no mismatch, +/-0.05 dB, met)
   * - D5
     - A 10 MOhm ADC load returned to VSS drew 90 nA through R_out + R_f, a -1.1 dB offset.
     - serious
     - The ADC load is pseudo-differential (2 pF to VSS, 10 MOhm to VMID) in every bench.
     - ``offset_nominal`` row
   * - D6
     - With the filter after R_out, node X carried the 910 kHz ripple of both sums and left
       the mirror's compliance at both ends of the range.
     - serious
     - C_X of at least 50 pF across R_out puts the first pole at X.
     - ``headroom_x_min`` and ``headroom_x_max`` rows (met), ``ratio_range`` row
   * - D7
     - At the weak-inversion density of a constant-gm cell a 300 mV clip gives 11.8 to 13 dB
       of gain, and the slope falls to 135 to 148 mV/decade.
     - serious
     - Pairs at gm/ID of about 21 and the constant-gm reference device at the same density,
       so gm x R_L is a resistor ratio.
     - ``stage_gain`` and ``stage_clip`` rows at every corner (met),
       ``slope`` row
   * - D8
     - The 2 MOhm / 10 pF input bias, stage 2 at 30 uA and stage 1's flicker noise at
       L = 0.5 um summed to about 15.7 nV/rtHz at typical.
     - serious
     - Input coupling 20 pF with 4 MOhm, stages 1 and 2 at L of at least 1 um, stage 1 at
       200 uA, stage 2 at 90 uA, every line budgeted at ff_hot.
     - ``input_noise`` row at every corner; the noise bench prints the three largest
       contributors
   * - D9
     - A kick-only start-up leaves the cell on without IBIAS, and an injector that stays on
       moves the slope with IBIAS.
     - minor
     - An injector that shuts off once the cell conducts, and a clamp that holds the cell
       off below about 2 uA of IBIAS.
     - ``startup`` row, ``bias_off`` row (supply current with IBIAS removed), ``slope_ibias``
       row (the slope at IBIAS of 8 and 12 uA, met)
   * - D10
     - Readings 10 dB apart sample the stages' 10 dB log ripple at one phase.
     - minor
     - Read at -14, -7, 0, +7 and +14 dB after calibrating at -20 and +20 dB.
     - ``function`` rows
   * - D11
     - A rectifier ratio of 4 gives 4.8 uA of swing and 144 mV/decade.
     - minor
     - Ratio k of 7 or 8.
     - ``slope`` row
   * - D12
     - Coupling-resistor and flicker noise raise the middle taps' floor to about 20 uV rms.
     - minor
     - The 20 pF input coupling of D8.
     - ``ratio_range`` row, ``model_range`` stretch row (met on the model)
   * - R1
     - R_out returns I_A - I_B (about +/-17 uA) into VMID. A divider's source resistance
       moves VMID by about 60 mV, and a phase read against VMID moves by 12 degrees or more
       with magnitude alone. The phase bench with equal inputs cannot see it.
     - serious
     - The XOR's complementary load is filtered the same way and brought out as VPHSN, and
       the phase is read as VPHS - VPHSN. VMID is buffered so that X keeps its headroom.
       The phase bench adds two points at 80 degrees with A at 100 uV and 100 mV.
     - ``phase_unequal`` row at every corner (met)
   * - R2
     - Transistors are silent in transient, so the range row misses the noise shift at the
       lowest level (about 0.33 dB at 100 uV by the plan's own floor).
     - serious
     - The magnitude bench integrates .noise at the stage 6 tap, refers it to the input through
       the gain at 455 kHz, raises each level's reading by 10 log10(1 + 2 sigma^2 / A^2) and
       takes the range again.
     - ``range_noise`` row at every corner
   * - F1
     - Every bench averaged half a level, so VPHS - VPHSN carried about 140 mV peak to
       peak at 910 kHz near 90 degrees (+/-14 degrees) and VMAG - VMID 13 to 34 mV (up to
       3.7 dB), while every row passed.
     - serious
     - Two more RC sections on each output, C_X returned to VSS, levels read in their last
       quarter and refused when the last two quarters differ by more than 0.05 dB or
       0.1 degree, changes of the stimulus eased in, and a lead-in level.
     - ``magnitude_ripple`` and ``phase_ripple`` rows at every corner; every stepped bench
   * - F2
     - Slope 194.9 mV/decade at ss, 1.9 V, -20 C with res and cap low, and 192.6 at ss,
       1.7 V, 85 C (limit 190).
     - serious
     - Slope centred near 177 mV/decade; the V_GS/R leg replaced by a V_EB/R leg, so that
       I_NBR x R spreads +/-0.8 % over the crossings.
     - ``slope`` row, ``bias_nbr_ir`` row, ``slope_ibias`` row, and ``slope_crossed`` in
       ``signoff/crossed.toml``
   * - F3
     - Node X at 0.594 V at 1.7 V and 85 C, and 1.607 V at ss, 1.9 V, -20 C; VMID 0.1 V
       above VDD - 0.7 V at 1.7 V.
     - serious
     - VMID at VDD/2 + 0.15 V, the centre of X's window, from a divider and a buffered
       level shift.
     - ``headroom_x_min``, ``headroom_x_max`` and ``vmid_centre`` rows, and their crossed
       rows in ``signoff/crossed.toml``
   * - F4
     - Clip 351 to 355 mV at 1.7 V and 85 C, beside the gain and clip misses at the locked
       corners.
     - moderate
     - The constant-gm reference at the pairs' density, length and finger width, cascoded
       mirrors, a tenth of NBS from the V_EB/R leg; stage 2's pair at 190 um.
     - ``stage_*`` rows at every corner, and ``stage_clip_crossed`` in
       ``signoff/crossed.toml``
   * - F5
     - V_DS of rectifier small devices negative at more crossings (-0.022 and -0.029 V).
     - moderate
     - The device is off then (0.06 nA in a schematic run). The figure counts a switching
       device only while it carries at least 10 % of its bias; the bound stays 0.15 V. The
       0.06 V left is out of reach after three attempts (``doc/design_notes.md``).
     - ``headroom_vds`` row (open, out of reach after four records)
   * - F6
     - Precision resistors at w = 1 um, a 400 um single-finger pair and 28 MIM instances.
     - moderate
     - Kit widths, fingered pairs and tails, one MIM line with m; the channel drawn.
     - LVS and DRC in ``signoff/channel.toml``
   * - C1
     - The locked corners leave out crossings of process, supply, temperature and passives.
     - moderate
     - The shortest bench of each block run once at the 16 crossings (``make crossings``);
       each case that failed and was mended kept as a row.
     - ``signoff/crossed.toml``

   * - M1
     - At PHASE = +90 degrees A rises where B is low, so a flip-flop that samples B on A's
       rising edge stores 0 while A leads; a buffered Q gave PSIGN low where the port table
       says high.
     - serious
     - PSIGN is taken from the flip-flop's inverted output.
     - ``sign_errors`` row at every corner, the expected sign taken from the stimulus' PHASE
   * - M2
     - At A = 100 uV the chain's noise moves each A edge by about 44 ns rms (7 degrees), so a
       sign decided on single edges is wrong on 8 % of cycles at +/-10 degrees; the channels'
       own delay shift with amplitude leaves no room in a 3 degree threshold budget.
     - serious
     - The sampled bit is averaged by an RC over about ten IF cycles and sliced with
       hysteresis; comparator delays matched within 3 ns; thresholds judged at equal 10 mV
       inputs, unequal-amplitude signs from +/-30 degrees; the band at 100 uV estimated from
       .noise.
     - ``sign_errors``, ``sign_zero_deg``, ``sign_half_deg``, ``psign_settle`` and
       ``sign_band`` rows at every corner
   * - M3
     - With an offset-binary code, "no trim" leaves a 0.96 uA pedestal against a 0.96 uA
       MSB at different V_DS inside the untrimmed rows, which allow 22 nA.
     - serious
     - Sign and magnitude, every cell off at magnitude zero; benches that do not trim tie
       TRIM to zero.
     - ``offset_nominal`` and ``channel_offset`` rows with the DAC in place
   * - M4
     - A separate trimmed run per sample, a sign bench of long levels and whole-IP trim drift
       would take CI to about 36 minutes on 8 cores.
     - serious
     - The trimmed level is appended in the same offset run, the sign bits are read in
       6-cycle levels, the DAC alone runs as a DC bench, and the drift is a recorded make
       target (``make trim-drift``).
     - the clean-clone ``.ci/run`` time
   * - M5
     - In the stacked C_X, met4 is both XCX1's top plate and XCX2's bottom plate, but both
       netlist lines named IB first.
     - minor
     - XCX2 written VSS first, so met3 and met5 at VSS shield X on met4; drawn so in
       layout/subtractor.py.
     - the subtractor's LVS (match in the CI run at ae6b01f)
   * - M6
     - Binary-weighted DAC devices at 1 % current sigma give the major carry 0.37 LSB sigma of
       DNL.
     - minor
     - 31 unit cells, bit k switching 2^k of them.
     - ``trim_step_min`` and ``trim_step_max`` rows at every corner, ``trimmed_offset`` row
   * - G1
     - With the supply ramped over 1 ms and IBIAS present, NBS and NBR followed VDD while it
       passed about 1.0 to 1.3 V, and the supply current peaked at 3.97 mA (ss_cold) and
       4.65 mA (ff_hot), over the specification's 3.6 mA.
     - serious
     - A detector on vcm_ref closes each reference's diode past its replica while vcm_ref is
       too low for the replica to conduct, so NBS and NBR sit at a diode's level.
     - ``supply_ramp`` row at every corner (a 1 ms transient ramp, which gave the same peak as
       a DC sweep of VDD within 1.2 %); the startup bench prints its own peak
   * - G2
     - The least V_DS was 0.021 V on the subtractor's input cascode at fs, 1.9 V, 85 C with
       A at 100 uV, where the headroom row did not look; channel B's sum cascode kept 0.11 V
       at the 1.9 V corners.
     - serious
     - Mirror mains at L = 19 (same area) for more V_SG at low current, their V_SD held by an
       NBR unit through a resistor, and VMID at VDD - 0.69 V, so that X's window follows
       VDD. The headroom figure is split: the rectifiers' small devices (out of reach, four
       records, the analysis corrected) and every other stacked device, each naming its worst
       device in the bench's log.
     - ``headroom_vds`` and ``headroom_stack`` rows at every corner, ``headroom_stack_crossed``
       in ``signoff/crossed.toml`` with the fs, 1.9 V, 85 C crossing added
   * - G3
     - A 2 pF sampling capacitor reset to VSS reads VMAG 6 to 7 dB low after a 1 us
       acquisition; VMAG's source is about 133 kOhm behind 20 pF.
     - serious
     - The acquisition time for 0.1 dB and 0.5 degree is measured and stated in the datasheet
       with each output's source impedance; the README's claim of a single ADC sample names
       that condition. Buffered outputs are later work.
     - ``make adc`` (the adc_sample bench at the three corners), recorded in the datasheet
   * - G4
     - The phase scale read 4.31, 4.82 and 5.52 mV a degree at ss_cold, tt and ff_hot, from
       the XOR's NBS tail times its res_high_po loads.
     - moderate
     - The tail is ten NBR units, whose current times a res_high_po is flat.
     - ``phase_scale`` row at every corner, 4.75 to 5.25 mV a degree
   * - G5
     - ``make sim`` took 16.6 minutes, its two benches one after the other.
     - minor
     - The two benches run at once.
     - ``make sim``
   * - S1
     - A CPU budget with no arithmetic behind it: the phase, sign and offset benches alone
       took 160 to 185 CPU-minutes, and the magnitude deck ran sixteen times, nine of them
       inside the model bench through slope_ibias's ``at``.
     - serious
     - A table of every bench's CPU-minutes a run and runs in CI, before and after, in the
       design notes. The model's comparison, the slope against IBIAS and the crossings' slope
       take a slope deck of six 12 dB levels; the offset run reads its slope from one side
       level at 80 ns; function, step, phase and sign levels no longer than settling needs.
     - The table in the design notes (Sign-off cost); open: the whole is at 84 % of its
       CPU-minutes before, not 45 %
   * - S2
     - On 2 cores ``make check`` started every configuration at once, 16 to 18 simulations,
       so a run of a few CPU-minutes could pass its 30-minute limit.
     - serious
     - The configurations run one after another, each at ``-j nproc``.
     - ``make check``; open: a clean-clone run under ``taskset -c 0,1`` would need about four
       hours at the present cost, over the 110 minutes allowed
   * - S3
     - One deck for the phase and sign rows would not be shorter than two.
     - serious
     - Two decks kept. The sign thresholds moved to a short deck of their own with mismatch
       rows, and the sign deck lost its ramps; the phase deck runs at 20 ns with 34-cycle levels.
     - Phase and sign rows at three corners, ``sign_threshold`` rows
   * - S4
     - Settling tolerances looser than the margins they guard (0.05 dB against 0.048 dB of
       trimmed_offset, 0.1 degree against 0.06 of phase_unequal), and no load on the stage 8
       lines.
     - serious
     - The offset bench's equal-input levels settle to 0.004 dB and the phase levels to 0.05
       degree, so that a level cut too short fails. Each stage 8 line carries 100 fF in
       ``whilog.spice`` until the top is drawn.
     - ``trimmed_offset``, ``offset_nominal`` and ``phase_unequal`` rows, the before and
       after table
   * - S5
     - The outline is a bounding box: the blocks sum to 0.963 mm^2, but stacked channels and a
       column beside them are 1243 x 788 um, and the bias cell as drawn fits nowhere.
     - serious
     - The bias cell is to be redrawn into the column's free space and the macro's outline
       held to 1.1 mm^2 by a goal.
     - Open: the macro is not drawn yet
   * - H1
     - The sign threshold near 180 degrees rests on A's rising delay against B's falling
       delay; it read -2.92 degrees at sf, 1.7 V, -20 C, and mismatch moved it by about 1.3
       degrees.
     - serious
     - Comparators with matched rising and falling delays; the block's own row takes the worse
       of A's rise against B's rise and against B's fall. The thresholds have a deck of their
       own with rows over five mismatch samples at typical. With mismatch the 180 degree
       threshold read -2.27 to -0.27 degrees, and -2.60 to -0.27 with the retuned channel (the
       clean-clone run of 4b58e6a), inside the row but outside the +/-1.5 aim,
       because the small output mirrors match to about 19 % sigma. Comparators sized by
       Pelgrom's rule (pair 8/0.6, mirrors 2/1.5 and 1/1.5) read -0.935 to +0.065 degrees over
       the same five samples, and -0.586 to +0.081 at ss_cold, ff_hot and both skews, in their own
       runs; they are not in yet, because the larger pair loads the stage 8 lines and the phase
       and recovery rows have not been run with it.
     - Open for the aim: ``sign_delay_match`` (``signoff/phase_sign.toml``), ``sign_zero_deg``,
       ``sign_half_deg`` and their ``_mismatch`` rows, the sf and fs skews in the sweep record
   * - H2
     - phase_unequal read 2.94 degrees at ss_cold and 2.98 at sf, 1.7 V, -20 C, against 3, and
       any load on the stage 8 lines moves it.
     - serious
     - 100 fF on each stage 8 line in ``whilog.spice``, and the phase deck's lead-in eased from
       zero. Feedforward capacitors retuned (60 um across stage 2, 15.6 um across stages 3 to 8,
       load capacitors trimmed to keep each stage at 3 MHz), and stage 2's pair widened from 190 to
       204 um to give back the gain that the larger capacitor took at ff, 1.7 V, 85 C. phase_unequal
       then read -0.41, -1.73 and -1.31 degrees at tt, ss_cold and ff_hot and +1.72 at sf, 1.7 V,
       -20 C (``signoff sim`` of the phase bench at each corner, extracted channel), a margin of at
       least 1.27 degrees; stage 2 read 9.795 dB at that crossing.
     - ``phase_unequal`` at every corner, ``stage2_gain_crossed``, the sf run in the design notes
   * - H3
     - After A drops from 100 mV to 100 uV, channel A's comparator edges stayed irregular for
       about 12 us in a mismatch sample, and a sign bit read 10 us into the next level was wrong.
     - moderate
     - Traced to C5 and C7 carrying the step of stage 4's offset between its limited and linear
       states. The recovery is set by VMAG's own filter at every corner and sample, so the
       couplings stay; the sign bench reads no bit in the 53 us after the drop.
     - ``overload_recovery`` and ``overload_recovery_mismatch`` rows
