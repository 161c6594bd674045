Design review
=============

The plan was reviewed before any design work by readers who saw only the requirements
and the plan, and each finding was worked as a concrete failing case (R1 to R15). A
second reading of the plan and the specification added five cases (C1 to C5), and a
reading after the first cut added S1 to S5. The gate switch was then changed, and the
changed plan was read twice by a reader who saw only the specification, the plan and the
change: the first reading (T1 to T8) covered a follower edge assist, which scratch runs
and T1 showed cannot work at ss_cold, and the second (U1 to U9) covered the kicked
pull-up that was built. The second reading started before the change was committed and
its findings were taken in afterwards. The readers ran no circuit simulator; their
arithmetic scripts are not part of the project. W1 to W8 are cases raised at the review
of the first cut's sign-off run.

Each row names the test or run that covers it and its result. "Run" is the sign-off run
named in the README, section Results, whose figures are in
build/signoff/ebemix/spec/values.csv after `make test`; "sim" figures come from
`signoff sim signoff/ebemix.toml BENCH --corner CORNER` on the same commit, and scratch
runs are plain ngspice decks on copies of the cells, outside the project.

First round and the second reading of the plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - R1
     - serious
     - A plain inverter's PMOS pull-up from VB has about 0.13 V of overdrive, so the
       gate never reaches VTN within a half period.
     - The pull-up's gate is kicked below VSS at each rising edge and then rests at
       VSS, so it is strong for the edge and weak for the hold (README, "The gate
       node"). The first cut's NMOS pass kicked above VDD is gone (S3).
     - switching bench at every corner: gate_rise_ps, gate_fall_ps, rows gate_rise
       and gate_fall
     - Sim at every CI corner (README, Results): the gates switch and the conversion gain
       is 8.46 to 12.04 dB; the gate reaches VB - 10 mV in 125 ps at ff_cold but 266 to 635
       ps elsewhere, and falls in 144 to 378 ps. Rows gate_rise and gate_fall pending.
   * - R2
     - serious
     - One R·C at the gate costs at least 7.6 dB of coupling plus switching, and the
       static replica holds I_on while each side's average current is lower.
     - Strong pulsed pull-up and weak hold; C_c four times the gate node.
     - gainterms and switching benches, compared with conv at tt
     - Terms at tt: coupling, quad, IF pole, buffer and the switching term from gm(t)
       sum to about 3.6 dB below conv.cg_db (README table). The gm(t) term misses the
       RF sample that each gate holds from the pass device's release (C3), which
       raises the real gain. Not within 0.5 dB; pending.
   * - R3
     - serious
     - A DC-coupled PMOS follower on the IF leaves its current source 0.03 to 0.09 V.
     - cmim-coupled buffer inputs biased from VGB.
     - if_buffer_block at every corner, row if_buffer_source_headroom; vb_bias_block
       prints every bias source's V_SD
     - Sim at every CI corner (README, Results): at least 0.386 V in the IF buffer
       (ss_cold) and 0.553 V on the VB source (ss_cold). Met.
   * - R4
     - serious
     - At ss_cold the amplifier's inputs sit near 0.33 V, below an NMOS pair's range,
       and a PMOS pair's tail gets 0 to 0.1 V.
     - PMOS pair in weak inversion in its own n-well on the tail.
     - vb_bias_block prints amp_in_cm_v and amp_tail_vsd_v at every corner; row
       amplifier_tail_headroom
     - Sim at every CI corner (README, Results): tail V_SD 0.179 V at ss_cold with the 40
       um pair, met; 0.115 V at the ss_cold_bcs crossing (doc/crossings.rst), listed.
   * - R5
     - serious
     - The switched load leaves a sawtooth on VB, so a raw ±1 % settle never ends.
     - VB is its 10 ns windowed mean in the settle figure; C_res is 54 pF.
     - startup prints vb_ripple_mv beside vb_settle_ns; vbloop runs with the final
       reservoir
     - Sim at every CI corner (README, Results): raw ripple 5.6 to 10.1 mV peak to peak;
       the windowed settle meets its limit, 900 ns at worst (ss_cold).
   * - R6
     - serious
     - The PMOS follower only sinks; with the LO stopped it carries all of I_S and its
       gate must reach about 0 V.
     - I_S = 1.5 mA; follower 6000 um wide in weak inversion.
     - vbloop includes the LO-stopped state; vb_bias_block runs the LO stopped and
       then started; rows follower_gate_window_stopped and _running
     - Sim at every CI corner (README, Results): the flipped-voltage follower holds its
       gate 0.180 to 0.294 V above VSS, LO stopped and running; 0.136 V at the fs_cold
       crossing, listed.
   * - R7
     - serious
     - At start-up VB overshoots towards its free level while the amplifier slews.
     - Faster first stage, a clamp into the first stage; design PM near 90 degrees.
     - startup at every corner
     - Sim at every CI corner (README, Results): overshoot 7.8 to 21.7 % against 10 % (14.8
       % at tt) with the power-on hold; seven changes recorded in the design notes;
       pending.
   * - R8
     - minor
     - The replica stage adds loop gain, which can push crossover past the VB pole.
     - Crossover kept below 10 MHz and the VB pole above 3 × crossover.
     - vbloop at every corner and LO state
     - Sim at every CI corner (README, Results): outer loop 58.5 to 69.4 degrees, inner
       loop 71.8 to 93.5 degrees, over the corners and LO states.
   * - R9
     - minor
     - During each edge both devices of a side are partly off, a 1.6 GHz common-mode
       current that a differential capacitor does not filter.
     - Common-mode cmim on IFPC and IFNC.
     - conv and loft
     - Sim at every CI corner (README, Results): covered by the conv and loft rows, both
       met on the extracted quad.
   * - R10
     - serious
     - The supply reaches the gain through VB, the quad's drains and the LO timing;
       together -35 to -38 dBc against 40 dB.
     - Four-path budget (S1): VB, the quad's DIBL, the release instant and on-level of
       the strong pull-up, and the LO timing; AM and PM each at least 44 dB. L of 0.26
       um, LO chain delay budget, AM and PM parts printed, release and plateau shifts
       printed by the switching bench.
     - ripple at every corner; lo_buffer_block rows lo_delay_slow and lo_delay_supply
     - Sim at every CI corner (README, Results): 34.5 dB at ss_hot and 35.1 dB at ss_cold,
       44.9 dB at tt and 45.7 dB at ff_cold. The AM part is at least 49.4 dB at every
       corner; the PM part (35.4 to 48.1 dB) is what misses, from the kick and the LO chain
       (S1, S2). Pending with its best figure.
   * - R11
     - minor
     - With L = 0.13 um the LO feedthrough reaches 6 to 12 mV over 16 seeds.
     - L of 0.26 um at the same W/L.
     - loft, 16 seeds at every corner
     - Sim at every CI corner (README, Results): worst of 16 seeds 4.02 to 8.70 mV
       (ss_cold), met.
   * - R12
     - minor
     - The replica's mismatch moves all four devices' current.
     - Replica equal to one core device.
     - conv on 16 seeds at ss_hot, outside CI
     - conv on 16 seeds at ss_hot from crossings/ebemix.toml: 9.34 to 9.54 dB, sigma
       0.043 dB (doc/crossings.rst). Met.
   * - R13
     - serious
     - A model with constant g1 and g3 misses the gate sweeping through weak
       inversion at each edge.
     - LPTV model along the running gate waveform.
     - model bench at every CI corner (model_agreement), and the transistor two-tone at
       tt against the model's IIP3, outside CI (`make twotone`)
     - The model (README, The model) takes g1, g2 and g3 along each gate's running
       waveform and the gate node's charge through its switch's conductance. Run: its gain
       is within 0.03 to 0.17 dB of a fresh transistor run at every corner. Its IIP3 at tt
       is +2.17 dBm against -0.36 dBm from the transistor two-tone at -25 dBm a tone
       (doc/twotone.rst): 2.5 dB apart, not within 1 dB. A miss, listed as
       iip3_transistor with the analysis in the design notes.
   * - R14
     - minor
     - A -20 dBm two-tone puts about 180 mV on each IF side near the knees.
     - Output nonlinearity fitted per corner in the model.
     - transistor two-tone at ss_cold, outside CI
     - The model bends each drain by a cubic fitted over +-120 mV, the loads by their
       swept I-V and the buffer by a cubic from a two-tone block run, all at the corner.
       Run: at ss_cold it reads -1.78 dBm against -5.66 and -5.12 dBm from the transistor
       two-tone at -25 and -20 dBm a tone, which misses the specification's -3 dBm. Three
       changes on copies (buffer current, trim code, loads) moved the transistors' figure
       by 0.5 dB at most, and it hardly follows the gain, so at ss_cold the third order
       comes mostly before the IF nodes. Not met; listed as iip3_transistor.
   * - R15
     - minor
     - CI time estimated at 13 to 25 minutes with schematics.
     - Steady-state benches start from the operating point; wall times recorded.
     - the CI log
     - Sim on 8 cores, one ngspice thread each, on the extracted quad: the 64 loft runs
       took most of the 78 minutes; startup about 12 minutes a corner, switching about 12
       minutes (two runs). `.ci/run` on a clean clone of commit "Gain budget figure in
       the open items" took 59 minutes, 3266 s of them the spec checks, with the
       crossings sharing two cores for the first 25 minutes. See W4 for the shorter
       steps that followed.
   * - C1
     - serious
     - A start-up that ends in a wrong steady state (VB held 100 mV low) passes all
       three start-up rows, which are relative to the run's own end.
     - startup also runs from the operating point and compares the ramped run's end
       with it.
     - rows startup_reaches_steady_vb (1 %) and startup_reaches_steady_if (1 dB)
     - Sim at every CI corner (README, Results): 0.56 % and 0.10 dB at worst (ss_hot); the
       measurement is tested with a start-up that ends 100 mV low.
   * - C2
     - serious
     - The PMOS follower on VB has no gate headroom, least at fs and cold.
     - None found inside the specification's structure: a resistor lift of the
       follower's source carries the switching load current and needs a bleed
       several times that current.
     - vb_bias_block at every CI corner (fs and sf belong to the crossings, not run
       yet); rows
       follower_gate_window_stopped and _running
     - See R6: met at the CI corners, 0.136 V at fs_cold, listed with the crossings.
   * - C3
     - serious
     - A constant RF coupling k_c ignores the coupling capacitor's reset in each LO
       cycle, worth up to 2.9 dB.
     - The model will need a state equation for each gate node; the gain budget's
       coupling term needs the same.
     - switching and gainterms against conv
     - Confirmed on the circuit: the gm(t) switching term with a constant k_c sums to
       about 3.6 dB below the transistor gain at tt. The model part is not built yet.
   * - C4
     - serious
     - LO inverters in a plain row leave a systematic LO feedthrough under a linear
       process gradient.
     - The quad's layout splits each transconductor and each LO inverter in two halves
       placed 1 2 4 3 3 4 2 1 (S5) with dummies at the ends, and the rppd loads ABBA.
     - the quad's DRC and LVS; loft on 16 seeds on the extracted quad
     - The quad's DRC is clean and its LVS matches (signoff run of the quad configuration);
       loft on 16 seeds on the extracted quad is 4.02 to 8.70 mV.
   * - C5
     - serious
     - The kit's DRC can report LU.b as run while checking only part of each N+ area.
     - layout/check_rules.py measures LU.b and the wide-metal spacing on the quad's
       GDS in `make test`; its tests draw one breaking and one clean case per rule.
     - `make rules`; tests/test_layout_rules.py
     - No violation on the quad; the tests pass, each breaking case caught.

Second round, after the first cut
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - S1
     - serious
     - The sideband budget gave three paths 50 dB each, but there are four (release AM, VB
       AM, DIBL AM, LO PM), and AM paths add linearly; the LO chain moved about 13 ps at
       ss_cold.
     - AM and PM each at least 44 dB at every CI corner. The gate switch now takes its
       edges from LOA and LOB through one kick driver, the LO buffer's gates are biased
       apart (delay shift 6.1 to 2.5 ps at ss_cold), and the VB follower is a flipped-
       voltage follower with more supply rejection.
     - ripple at every corner with its AM and PM parts; switching prints edge_shift_ps,
       release_shift_ps and plateau_shift_mv
     - Sim at every CI corner (README, Results): 34.5 dB (ss_hot) to 45.7 dB; AM at least
       49.4 dB, PM 35.4 to 48.1 dB. Pending with its best figure.
   * - S2
     - serious
     - A kick decaying through an RC to the pass device's threshold is not supply-
       independent, because its amplitude scales with VDD.
     - Not fixed. The kicked pull-up's release follows the kick's decay, whose amplitude
       follows VDD. An ideal clean rail for the kick drivers lifts the AM part at ss_cold
       from 41.3 to 61.3 dB on the schematic quad, and one for the LO buffer as well
       lifts the PM part to 51.2 dB (design notes, Supply sidebands with the kicked
       pull-up). A regulated LO-path rail is not built.
     - switching bench, release_shift_ps and plateau_shift_mv at every corner
     - Sim at every CI corner (README, Results): mean edge shift -2.9 to -8.4 ps, release
       -2.7 to -5.1 ps, plateau 0.0 to 13.5 mV for 20 mV; the slow corners miss the 2.5 ps
       PM budget
   * - S3
     - serious
     - With every thin-oxide gate held to 1.32 V, an NMOS pass from VB has 0.06 V of
       overdrive at ss_cold.
     - PMOS pull-up on VB with its gate kicked below VSS; K touches only a poly gate, a
       cmim plate and an rppd body. Rows device_oxide_rating, nplus_junction_rating and
       pplus_junction_rating over a running LO cycle.
     - switching bench at every CI corner (benches/ratings.py, every sg13_lv device of the
       core, schematic or extracted)
     - Sim at every CI corner (README, Results): largest oxide voltage 1.308 V (ff_cold),
       n+ at least -0.048 V, p+ at most 0.044 V over its n-well. Met.
   * - S4
     - serious
     - The start-up slew is the first stage's 12 uA into 8.4 pF against VB charging at 28
       mV/ns; at fs_cold the follower gate would sit below VSS.
     - Flipped-voltage follower (the PMOS follower at a fixed 12.5 uA, a 1000 um NMOS shunt
       driven from its drain) and a power-on hold of the follower gate.
     - vb_bias_block and startup at every CI corner; rows follower_gate_window_stopped and
       _running, vb_startup_overshoot
     - Sim at every CI corner (README, Results): window met (R6); overshoot pending (R7)
   * - S5
     - moderate
     - A drawn quad split from the coupling cmims leaves the gate routes unextracted; the
       order 1 2 3 4 4 3 2 1 leaves a quadratic residue of 16.
     - The coupling and kick cmims are inside the drawn quad; each device is split in
       halves placed 1 2 4 3 3 4 2 1 with dummies at both row ends.
     - signoff run of the quad configuration (DRC, LVS, quad_gate_balance); every locked
       row on the extracted quad; loft on 16 seeds extracted
     - DRC clean, LVS matched, gate spread at most 0.03 dB; every locked row runs on the
       extracted quad (README, Results)

First reading of the gate-switch change (follower edge assist)
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - T1
     - serious
     - A follower rail VF = VB + V_GS cannot be built at 1.08 V: both terms follow VTN and
       VF reaches about 1.33 V at ss_cold.
     - The follower edge assist was dropped before it was built. A scratch run had already
       shown the gate stopping at 0.45 V against VB = 0.527 V at ss_cold (design notes).
     - scratch conv at ss_cold with a diode-generated VF
     - Confirmed (0.0 to 0.8 dB at ss_cold); the kicked pull-up replaced it.
   * - T2
     - serious
     - A source follower cannot meet the 200 ps edge and the hold impedance together, since
       it still conducts at G = VB.
     - Follower dropped (T1).
     - none needed
     - Not applicable to the built circuit.
   * - T3
     - serious
     - The PM budget is not closed: the LO chain alone moves 6.5 ps at ss_cold, and an
       alpha-power stage still moves about 2.2 ps at 60 ps of delay.
     - LO buffer with separately biased NMOS and PMOS gates in both stages: 58.8 ps and
       2.51 ps per 20 mV at ss_cold.
     - lo_buffer_block at every CI corner; rows lo_delay_slow, lo_delay_supply,
       lo_delay_supply_corners
     - Sim at every CI corner (README, Results): 58.5 ps at ss_hot and 62.0 ps at ss_cold
       with the extracted core as load, 2.62 ps per 20 mV at ss_cold; both ss_cold rows
       pending
   * - T4
     - moderate
     - The AM part at ss_cold was not closed and vb_bias had no rejection target at 10 MHz.
     - vb_bias_block prints vb_ripple_10meg_mv; the flipped-voltage follower lowers VB's
       tone.
     - vb_bias_block and ripple at every CI corner
     - Sim at every CI corner (README, Results): VB tone 1.19 to 2.12 mV for 20 mV; AM part
       at least 49.4 dB at every CI corner
   * - T5
     - moderate
     - A follower per gate adds an LO feedthrough term from its own VT.
     - Follower dropped (T1).
     - loft on 16 seeds
     - Sim at every CI corner (README, Results): 4.02 to 8.70 mV
   * - T6
     - moderate
     - The flipped-voltage follower adds an inner loop that a break at the amplifier input
       does not show; its extra gate window is only about 107 mV at -40 C.
     - A second break at the follower's drain and the shunt gate (double injection), row
       vb_inner_phase_margin; a 6 pF cmim compensates the inner loop.
     - vbloop at every CI corner; vb_bias_block at fs and sf cold in the crossings
     - Sim at every CI corner (README, Results): inner loop 71.8 to 93.5 degrees; window
       0.136 V at fs_cold (crossings), listed
   * - T7
     - moderate
     - The F drivers' load on a diode-shunt VF changes between LO running and stopped.
     - Follower dropped (T1).
     - none needed
     - Not applicable to the built circuit.
   * - T8
     - minor
     - At ff_cold the ripple bench peaks VDD at 1.34 V, so a device with its gate at VDD
       and its drain at 0 sees more than 1.32 V.
     - The rating rows are taken in the switching bench, at the corner's steady VDD, with
       the LO running; the LO buffer's outputs no longer overshoot VDD.
     - switching bench (device_oxide_rating); lo_buffer_block stress_v (row
       lo_output_stress)
     - Sim at every CI corner (README, Results): oxide 1.308 V and LO output stress 1.308 V
       at ff_cold, met

Second reading of the gate-switch change (kicked pull-up)
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - U1
     - serious
     - At fs_cold the kicked pull-up is strong only while K < -0.175 V, so G may stop short
       of VB.
     - Checked before building: the whole mixer converts at fs_cold.
     - scratch conv at fs_cold; switching and conv at fs_cold in the crossings
     - 12.3 dB at fs_cold (scratch run of the schematic); 11.97 dB on the extracted quad
       in the crossings (doc/crossings.rst)
   * - U2
     - serious
     - The on-level is what the strong phase leaves, follows VDD, and the replica does not
       see it.
     - Not fixed: the replica's gate sits at VB while the core's plateau is set by the
       kick, and the plateau moves with VDD at ss_cold. A fifth kicked gate for the replica
       was not built. The quad's V_DS and the plateau are printed.
     - switching prints plateau_mv and plateau_shift_mv at every corner; conv at every
       corner
     - Sim at every CI corner (README, Results): plateau +2.1 mV at tt and +7.8 mV at
       ff_cold, but -57 mV at ss_hot and -43 mV at ss_cold, moving 11.5 and 13.5 mV for 20
       mV there
   * - U3
     - serious
     - A self-biased inverter at its trip point has V_GSn + V_SGp = VDD, below VTN +
       abs(VTP) at ss_cold.
     - The NMOS and PMOS gates of both LO stages are coupled and biased apart (see T3).
     - lo_buffer_block
     - See T3.
   * - U4
     - serious
     - The flipped-voltage follower's inner loop has no stability requirement (7 to 19
       degrees estimated with the LO stopped).
     - Inner-loop break and row vb_inner_phase_margin (see T6).
     - vbloop at every CI corner
     - See T6.
   * - U5
     - moderate
     - An 8 um pull-down needs 110 to 216 ps to bring the gate to 50 mV at ss_cold.
     - Not changed. The fall is the pull-down's on-resistance against the gate node. A
       doubled pull-down gave 128 ps at tt in the first cut for 0.35 dB of gain, and 24
       um and 40 um pull-downs gave 154 and 113 ps at ss_hot but moved gate_coupling and
       lo_delay_slow further from their limits (design notes, Slow gate fall).
     - switching, row gate_fall
     - Sim at every CI corner (README, Results): 144 to 378 ps, pending; the two wider
       pull-downs are scratch runs on the schematic quad
   * - U6
     - moderate
     - At sf_hot the hold is too strong (V_SG = VB against a low abs(VTP)), x below 2.5,
       and the off-half leak is large.
     - Not fixed: two rest levels for K were tried (design notes, Hold too strong at
       sf_hot).
     - conv at sf_hot in the crossings
     - 4.35 dB at sf_hot on the extracted quad (doc/crossings.rst); listed with the
       crossings
   * - U7
     - moderate
     - The gate node is nearer 0.8 pF, so the coupling ratio is below 0.8 and VB's load and
       droop are larger.
     - 0.72 pF coupling capacitors; the VB source is 2.25 mA, 1.64 times the worst measured
       load (1.35 mA at ss_cold).
     - gainterms (row gate_coupling) and vbloop load_ma at every CI corner
     - Sim at every CI corner (README, Results): coupling -1.83 to -2.53 dB, pending; load
       1.12 to 1.55 mA
   * - U8
     - moderate
     - LOA reaches 1.335 V at ff_cold, above the 1.32 V rating of the core's gates.
     - The LO buffer's outputs stay inside the rails (stress_v 1.308 V at ff_cold).
     - lo_buffer_block (row lo_output_stress); switching (row device_oxide_rating)
     - Sim at every CI corner (README, Results): oxide 1.308 V and LO output stress 1.308 V
       at ff_cold, met
   * - U9
     - minor
     - The flipped-voltage follower's extra window is 0.107 V at -40 C.
     - Window measured instead of estimated.
     - vb_bias_block at every CI corner, fs and sf cold in the crossings
     - Sim at every CI corner (README, Results): 0.180 to 0.294 V; 0.136 V at fs_cold,
       listed

Cases from the review of the first cut
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - W1
     - serious
     - The gain follows the release instant of the strong pull-up, and its supply shift was
       not printed.
     - The switching bench prints the release instant's and the plateau's shift for 20 mV
       of VDD at every corner, and the mean gate-edge shift.
     - switching at every CI corner
     - Sim at every CI corner (README, Results): mean edge shift -2.9 to -8.4 ps, release
       -2.7 to -5.1 ps, plateau 0.0 to 13.5 mV for 20 mV; the slow corners miss the 2.5 ps
       PM budget
   * - W2
     - serious
     - The replica sat at 0.35 mA while each core device ran at about 0.26 mA, because only
       the core's gates carried the pass device's injection.
     - Not matched: with the kicked pull-up the core's plateau sits above VB at most
       corners (plateau_mv) and the replica still sees VB. Matching it needs a replica gate
       with its own kick, not built.
     - switching plateau_mv; conv
     - Sim at every CI corner (README, Results): plateau +2.1 mV at tt and +7.8 mV at
       ff_cold, but -57 mV at ss_hot and -43 mV at ss_cold, moving 11.5 and 13.5 mV for 20
       mV there
   * - W3
     - minor
     - The replica and the switching bench typed the core's device size by hand.
     - signoff wants each cell's schematic whole, so a shared subcircuit cannot cross
       cells; a unit test keeps the three device lines equal.
     - tests/test_cells.py
     - Passes.
   * - W4
     - minor
     - CI took 1828 s of spec checks, with startup at about 12 minutes a corner.
     - startup steps at 5 ps with a 10 ps maximum. The 2 ps step cap of loft, conv and
       switching is now 10 ps and ripple's 5 ps. In scratch runs of the sign-off decks,
       one at a time, loft ran 66 s against 182 s (tt, seed 1) with its figure 0.03 mV
       apart, conv 93 s against 297 s (ss_cold) 0.02 dB apart, switching's edge and
       shift figures stayed within 0.2 ps and ripple's within 0.1 dB at tt and 0.08 dB
       at ss_cold. Start-up with a 20 ps cap took 891 s alone at ff_cold, no faster than
       its 10 ps run under CI's load (890 s), so the cap does not set its steps.
     - the CI log
     - `.ci/run` on a clean clone of the commit named in the README, section Results:
       2658 s (44 minutes), 2390 s of them the spec checks, against 59 minutes before.
       The spec runs add up to about 16800 s of one core, so 8 cores need 35 minutes even
       when fully packed. signoff starts the benches in the order of the locked rows, so
       the four startup runs (about 1080 s each under load) begin only after the loft
       seeds and end the spec checks alone. Over the 30 minute aim; no row was dropped.
   * - W5
     - serious
     - The planted faults were not written.
     - A Miller-compensation slip (the 12 pF capacitor drawn 30 um square) and a wiring
       slip in the quad's layout script (M4's drains to IFNC), each a patch applied to a
       copy.
     - the faults checks of the two configurations
     - The wiring fault was caught by the quad configuration's LVS (port IFPC lacks an NMOS
       source or drain). The Miller slip gave -65.3 and -51.7 degrees at tt and ss_hot on a
       patched copy, against 58.5 to 69.4 degrees clean; both are [[fault]] entries that
       signoff plants in a copy.
   * - W6
     - moderate
     - VB's ripple for the 20 mV tone and the gain's slope against VB were not printed, so
       the VB term of the AM budget could not be read at any corner.
     - ripple prints VB's 10 MHz tone. conv runs a second time at trim code 111 (about 9 %
       more replica current) and prints the gain's slope against VB.
     - ripple and conv at every CI corner
     - Run (README, Results): VB tone 1.48 mV at tt, 3.87 mV at ss_hot, 4.57 mV at
       ss_cold and 1.00 mV at ff_cold; slope -23.0, 9.0, 26.3 and -23.4 dB/V at the same
       corners. Those VB tones read part of VB's settling (W7); the 500 ns deck gives
       1.09 mV at tt and 2.52 mV at ss_cold.
   * - W7
     - serious
     - The ripple deck's window starts while VB is still settling from its operating
       point. Its drift puts lines at 90 and 110 MHz and at 10 MHz on VB, so the sideband
       figure, its AM and PM split and VB's tone (W6) read part of the settling.
     - ripple runs 500 ns and reads its last 100 ns.
     - ripple at every CI corner, and a copy of the ss_cold deck with no tone
     - With no tone the old deck read 44.8 dB at tt and 37.7 dB at ss_cold, the new one
       79.1 dB at ss_cold. With the tone the new deck gives 44.2 dB at tt (AM 45.1, PM
       63.6) and 30.2 dB at ss_cold (AM 35.9, PM 31.6), against 44.9 and 35.0 dB before
       (signoff sim, 2026-12-25). The row was already pending and stays so.
   * - W8
     - moderate
     - A model whose IIP3 is not checked against the transistors can pass the IIP3 row
       while the circuit misses it.
     - The transistor two-tone at tt and ss_cold, recorded outside CI, and the model's
       IIP3 side by side in the datasheet; the gap is an open item.
     - `make twotone` and the model bench
     - The first model read +10.7 dBm at ss_cold, the transistors -5.66 dBm. The drain,
       load and buffer terms brought the model to -1.8 dBm; the rest of the gap is open
       (iip3_transistor).

Third reading of the plan, for the slow and skew corners
--------------------------------------------------------

A reader given the specification, the revised plan and the landed netlists reworked the
budgets by arithmetic (V1 to V8). The rows below take the cases that concern the gate
switch, the LO path and VB, and the cases that the review's own runs raised. The
intercept and CI-time rows V4 and V5 were worked with the model's rework. "Split" is `make split`
(Design notes, "Supply split of the kicked pull-up"), "fs_cold run" is `signoff sim` of
every bench at fs_cold on the extracted quad, and "trial table" is the table in the
design notes' entry "Trials for the slow and skew corners", all on the commit after
"Lock: fs_cold joins the CI corners and the LO feedthrough seeds" (2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - V1
     - serious
     - The ripple budget of 50 dB a path could not close, and a split whose all-toned
       case does not match the ripple bench cannot apportion the parts.
     - Per-path budgets summing in phase to at least 41 dB at ss_cold and fs_cold; the
       split counts only when its all-toned case agrees with the ripple bench within
       0.5 dB in total, AM and PM (measure.py split fails otherwise).
     - split at ss_cold and fs_cold, extracted quad
     - The all-toned case agrees to 0.002 dB. LO path 33.2 and 30.3 dB, vb_bias with the
       IF buffer 39.9 and 40.9 dB, loads 49.2 and 48.2 dB, in phase 29.0 and 27.3 dB.
       The bias-and-buffer path is a new shortfall of about 12 dB against its share.
       On the built circuit (`make split` on commit 14cf148) the all-toned case agrees
       to 0.03 dB; LO path 42.1 and 45.2 dB, vb_bias with the IF buffer 46.0 and
       46.3 dB, loads 49.4 and 48.9 dB, in phase 35.8 and 37.1 dB, against 39.4 and
       38.4 dB all toned. No path meets its budget; open.
   * - V2
     - serious
     - No single direction reaches the LO path's 50 dB.
     - Trials side by side on copies, each stating its rail, overdrive, kick depth and
       LO path power before its first run.
     - trial table
     - Trial 1 (the halved switch side with K resting on a replica level that tracks
       abs(VTP) - VB) reached 44.0 dB at ss_cold and 43.2 dB at fs_cold with 5.76 dB at
       sf_hot, and is chosen. Trial 2 (the halved switch side on a regulated LO rail)
       reached 47.1 and 41.2 dB but 0.99 dB of gain at sf_hot. Trial 3 (kick depth and
       pull-down drive from IREF) was not run.
   * - V3
     - serious
     - Gain at the hot and skew crossings had no guard while a smaller gate node trades
       gain.
     - Conversion gain at sf_hot, sf_cold and ff_hot_low in the trial table and in the
       crossings record, listed under crossings when missed.
     - trial table; `make crossings` (ripple and conv at every crossing, fs_cold_wcs
       added) after the build
     - Trial 1 keeps 6.08, 7.78 and 6.67 dB at sf_hot, sf_cold and ff_hot_low (T1a;
       T1c 5.76 dB at sf_hot). Trial 2 lost the gain at every fast-PMOS crossing (0.99,
       2.85 and 3.16 dB). Built (T1d with an 8 um IF capacitor), extracted, `make
       crossings` on commit 14cf148: 7.04, 8.47 and 7.20 dB. Closed.
   * - V4
     - serious
     - The intercept rows were not well posed. The model's two-tone ran at -30 dBm a tone
       and the transistors' at -25 dBm, the error was checked at tt and ss_cold only,
       and a two-sided 1 dB window lets transistors at -4 dBm pass when the model reads
       1 dB high.
     - One stimulus for both (900 and 910 MHz, -25 dBm a tone, a 100 ns window), on the
       3:1 slope shown by runs 6 dB lower. The model bench runs the transistor two-tone
       at ss_cold and fs_cold and prints iip3_transistor_dbm and iip3_err_db; rows
       iip3_transistor (at least -3 dBm) and iip3_model_error (at most +0.5 dB, at least
       -1.5 dB) read them, and the twotone bench is a make target only.
     - `make twotone` at -25 and -31 dBm (doc/twotone.rst); model bench sim at ss_cold,
       fs_cold and tt (2026-12-26)
     - Between the levels the transistors move by 0.06 to 0.11 dB and the model, made
       nonlinear at its gate node, by 0.03 to 0.10 dB the other way. Its error is -0.09
       dB at ss_cold and -0.02 dB at fs_cold at -25 dBm (met), and -0.21 and -0.23 dB at
       -31 dBm. The transistors read -4.13 and -4.25 dBm (open as iip3_transistor), and
       the specification's iip3_model row now misses with them.
   * - V5
     - serious
     - A fifth corner and new two-tones against a CI budget already over: five corners
       need about 4.9 hours of one core against 3.5, and the work orders disagreed (43
       and 30 minutes).
     - The budget is 3 hours of one core and 30 minutes on 8 cores. .ci/run prints each
       bench's single-core time and the sum (benches/bench_times.py); one transistor
       two-tone a corner feeds both intercept rows; shortened decks are compared with
       the long run at ss_cold and fs_cold.
     - .ci/run; the long runs of the clean-clone CI run of commit f520ac6, cut short
     - That run's folders sum to 275.6 minutes of one core (loft 79.5, start-up 49.2,
       the width fault's model benches 27.7, model 26.9, ripple 23.9), and those of the
       clean-clone run of commit 96fcfe5, with the model bench's two-tones, to 296.4
       minutes in 48 minutes of wall time; .ci/run on commit 84eb57a printed 303.6
       minutes and took 54 minutes. No deck could be
       shortened: the loft deck's worst seed reads 1.24 and 1.06 mV high at 120 ns, the
       ripple at 400 ns moves 0.15 dB at ss_cold, conv still falls 0.09 dB between 200
       and 240 ns, and the two-tone 0.08 dB between 500 and 600 ns. Open as ci_time.
   * - V6
     - minor
     - A kick of fixed depth is bounded by the rating where VB is highest.
     - Each trial states its kick depth against 1.32 V; device_oxide_rating runs at
       every CI corner.
     - trial table; fs_cold run
     - Trial 1 kicks K to -0.63 V at ss_cold and -0.84 V at ff_cold, and its largest
       oxide voltage at ff_cold is 1.3095 V, set by the LO swing. Trial 2's is 1.03 V
       at ss_cold. fs_cold on the landed quad reads 1.07 V. Built, extracted: 1.310 V
       at ff_cold and 1.101 V at fs_cold (CI run of commit 14cf148), but 1.361 V at
       ss, 1.32 V and -40 C (`make crossings`), open under crossings.
   * - V7
     - minor
     - Rows already met could be sent to pending at the new corner without cause.
     - A row that misses only at fs_cold is listed with its figure and cause.
     - fs_cold run; signoff/pending
     - follower_gate_window_stopped and _running (0.140 and 0.136 V) and
       lo_delay_supply_corners (2.09 ps) are listed with their causes. Every other
       met row holds at fs_cold, LO feedthrough at 9.95 mV on its worst seed. Built
       circuit (CI run of commit 14cf148): the same three rows miss at fs_cold (0.140,
       0.136 V and 2.06 ps) and stay listed; LO feedthrough 6.63 mV.
   * - V8
     - minor
     - fs_cold uses typical passives while the loads' path is worse with wcs rppd.
     - fs_cold_wcs joins the crossings, and ripple runs at every crossing.
     - crossings/ebemix.toml
     - Added and run on the built circuit (`make crossings` on commit 14cf148):
       sidebands 40.3 dB and conversion gain 11.16 dB at fs_cold_wcs; the follower
       gate window misses there as at fs_cold (0.142 and 0.139 V), listed under
       crossings.
   * - X1
     - serious
     - Sidebands at fs_cold are worse than at any earlier CI corner.
     - fs_cold is a CI corner, and the split and every trial run there.
     - fs_cold run; split
     - 27.9 dB (AM 29.5, PM 33.3). The kick drivers' supply alone gives 27.8 dB, and
       the gain's slope against VB is 77 dB/V there, so VB's 1.43 mV tone alone gives
       about 44 dB. Built circuit, extracted (CI run of commit 14cf148): 38.4 dB (AM
       43.9, PM 43.8) with a slope of 21.8 dB/V and 0.93 mV of VB tone. Open.
   * - X2
     - serious
     - The gate rises in 635 ps at ss_cold, longer than the 625 ps half period, and its
       plateau sits 40 to 55 mV below VB at the slow corners.
     - The switch side is resized in the trials so that the gate finishes its charge.
     - switching at ss_cold and fs_cold in the trial table
     - Landed quad 624 ps at fs_cold with the plateau 55 mV low. Trial 1 gives 305 to
       309 ps at ss_cold and 345 ps at fs_cold with the plateau 9 mV low, trial 2 308 ps
       at ss_cold but 597 ps at fs_cold. Every trial still misses 200 ps. Built,
       extracted: the gate stops 16 and 25 mV short of VB at ss_cold and fs_cold, so
       the rise reads the whole half period (634 and 624 ps). Open.
   * - X3
     - serious
     - The transistor intercept at ss_cold is below -3 dBm while the model passes.
     - The two-tone at ss_cold and fs_cold is a column of the trial table.
     - trial table
     - Trial 1 gives -4.20 dBm at ss_cold and -4.91 to -5.12 dBm at fs_cold, with the
       drains 70 mV above V_dsat at the tone peaks. Trial 2 gives +0.72 and -3.84 dBm.
       No trial meets -3 dBm at both corners. Built, extracted (`make twotone`):
       -4.13 and -4.25 dBm; now the row iip3_transistor, pending.
   * - X4
     - moderate
     - A start-up fix that moves VB's settling after the LO starts can break a met row.
     - A vb_bias attempt is built only when every row met today stays met.
     - startup at every CI corner on a copy
     - Overshoot 2.1 to 5.6 % at the CI corners, but startup_reaches_steady_vb 1.26 %
       at ss_hot, so the attempt is not built (Design notes, "Overshoot and the fs_cold
       window, an attempt not built").

Reading of the chosen gate switch, before its build
---------------------------------------------------

A reader who saw only the specification, the plan, a short description of trial 1's
T1c with the trial table, and the netlists (the proposed quad and the landed other
cells) worked the cases below by arithmetic, with cmim and rppd figures from the PDK's
model files. It ran no simulator. It found no failing case for the VB loop's stability
or start-up, since the switching load falls to about 0.7 mA, between the running and
stopped states already covered, and it found that REST and KRETURN settle in about
40 ns without rectifying. Nothing below is built, so every result is open and each row
names the run that the build must make.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - Y1
     - serious
     - T1c's transistor IIP3 at fs_cold is -4.91 dBm, so a model that may read at most
       0.5 dB above it cannot show -3 dBm. REST stays at VSS at cold, the hold's V_SG
       (about 0.40 V) is some 190 mV under abs(VTP), and the gate floats after the kick,
       which is the floating-gate bend that the plan names.
     - None within this change. A rest level for KRETURN that goes below VSS where VB
       is under abs(VTP), or transconductors in stronger inversion at cold, each as a
       trial of its own.
     - transistor two-tone at ss_cold and fs_cold, extracted
     - A later schematic run of T1c read -3.88 dBm at ss_cold. On the built quad
       (`make twotone`, doc/twotone.rst) -4.13 dBm at ss_cold and -4.25 dBm at fs_cold
       at -25 dBm a tone. Open, iip3_transistor stays pending.
   * - Y2
     - serious
     - LO feedthrough at ss_cold is 9.97 mV on 16 seeds against 10 mV on the
       schematic (T1a 10.06 mV). The extracted quad draws other values for each seed,
       so a worst of 16 above 10 mV is about as likely as not.
     - An IF pole at 250 MHz in place of 300 MHz (about 13 % less at 800 MHz for
       0.2 dB of gain), or back some matched area in the halved kick cmims and
       pull-ups.
     - loft on 16 seeds at every CI corner, extracted
     - Confirmed on the schematic: T1c reads 10.72 mV at fs_cold on seed 10. Built
       with the IF pole capacitor at 8 um in place of 6 um, the extracted quad reads
       5.80 mV at ss_cold and 6.63 mV at fs_cold (clean-clone CI run of commit "Gate
       switch built as the second cut ..."). Closed.
   * - Y3
     - serious
     - The kick follows VDD and the cmim corner. At ss, 1.32 V and -40 C, inside the
       specification's ranges but not a CI corner, VB is near 0.52 V and the kick 0.78
       to 0.86 V, so the pull-up's V_SG reaches 1.30 to 1.38 V. The table's 1.3095 V is
       the same for two kick sizes, so it is the LO swing and not the pull-up.
     - The kick drivers on a rail that does not follow VDD, which also removes the
       kick's AM part, or the kick cmim sized at ff, wcs and 1.32 V (at most 11.9 um
       square).
     - device ratings at ss, 1.32 V, -40 C and at ff, wcs, 1.32 V, with the supply tone
     - Confirmed: the switching bench at ss_cold with VDD at 1.32 V reads 1.385 V for
       T1c (schematic) against 1.312 V for the landed quad (extracted). On the built
       quad, extracted, `make crossings` on commit 14cf148 reads 1.361 V at
       ss_cold_high (ss, 1.32 V, -40 C) and 1.312 V at ff_cold_wcs (doc/crossings.rst).
       Open, listed under crossings, and a locked corner there is asked for.
   * - Y4
     - moderate
     - At sf_hot REST sits near 0.15 V, so the 4 um sink saturates at 26 to 37 uA, not
       the 18 uA of its comment, and the held pull-up carries four times that. x comes
       out 1.2 to 2.0 against 2.5, a hold loss of 1.0 to 2.2 dB, with 0.76 dB of gain
       left at sf_hot before extraction.
     - Two to four times less hold current, from a wider replica diode or a replica fed
       by an IREF mirror of about 9 uA.
     - gate-node AC frozen on at sf_hot, ss_hot and tt printing x and REST; conv at
       sf_hot, sf_cold and ff_hot_low, extracted
     - conv on the built quad, extracted (`make crossings` on commit 14cf148): 7.04 dB
       at sf_hot, 8.47 dB at sf_cold and 7.20 dB at ff_hot_low, against 4.35, 6.78 and
       5.84 dB with the landed switch. The gainterms bench now prints the hold's x with
       the quad frozen (row gate_hold): 3.42 at sf_hot, 3.44 at sf_cold and 3.73 at
       ff_hot_low against 2.5 (`signoff sim crossings/ebemix.toml gainterms`, same
       circuit). REST was not printed. Closed.
   * - Y5
     - moderate
     - RF to gate coupling is -2.64 dB at tt (ratio 0.74). Reaching 0.8 needs an
       18.5 um coupling cmim and a 31 % larger gate node, which takes the rise at
       ss_cold to about 400 ps.
     - The coupling and edge budgets cannot both hold with this switch. Split the gain
       budget again with the coupling term at -2.6 dB and the hold by corner.
     - gainterms at tt and sf_hot
     - Confirmed and worse after extraction: -2.93 dB at tt and -3.33 dB at ff_cold on
       the built quad (same CI run). Open, gate_coupling stays pending.
   * - Y6
     - moderate
     - T1c rises in 309 ps and falls in 217 ps at ss_cold against 200 and 100 ps. Its
       fs_cold edges were not run.
     - A pull-down near 17 um for 100 ps (about 10 fF more on each gate, 80 fF on the
       LO buffer), or a budget moved with its cost stated.
     - switching at ss_cold, fs_cold and sf_hot, extracted
     - Built quad, same CI run: rise 634 and 624 ps at ss_cold and fs_cold (the gate
       stops 16 and 25 mV short of VB, so the whole half period counts), fall 222 and
       150 ps; both met at ff_cold only. Open, both rows stay pending.
   * - Y7
     - moderate
     - vb_bias with the IF buffer reads 39.9 and 40.9 dB in the landed split, and
       neither block changes. The kick cmims put about 2.2 mV of tone on KRETURN, a new
       path. Without a split of T1c its 44.0 and 43.2 dB may rest on cancellation.
     - The split on T1c with KRETURN as a path of its own, and vb_bias's 10 MHz
       rejection improved.
     - `make split` on the built circuit
     - Run on commit 14cf148, extracted, validated against the bench within 0.03 dB
       (design notes, "Supply split of the built gate switch"). vb_bias with the IF
       buffer reads 46.0 and 46.3 dB at ss_cold and fs_cold, 6 and 5 dB better than
       the landed split; vb_bias alone 43.4 and 43.5 dB. KRETURN has no supply of its
       own (it returns the kick drivers' currents to VB), so its tone falls in the kick
       drivers' and vb_bias's cases and was not split apart. The LO path is the
       largest (42.1 and 45.2 dB), and no path meets its budget. Open,
       supply_sidebands stays pending.
   * - Y8
     - moderate
     - At tt T1c's PM part fell from 63.6 to 47.3 dB and its total of 42.3 dB is the
       lowest of the three corners shown, about 41.5 dB after extraction. ss_hot,
       ff_cold and sf_hot were not run.
     - Budget the ripple at every corner.
     - ripple at the five CI corners and sf_hot, extracted
     - Built quad, same CI run: 45.0 dB at tt, so tt is not the weak corner after
       extraction, but ss_hot reads 36.3 dB (PM 39.0 dB), the worst CI corner. Open,
       supply_sidebands stays pending.
   * - Y9
     - moderate
     - Figures a build needs are missing from the table: gain at ss_cold, fs_cold,
       sf_cold and ff_hot_low, the fs_cold edges, V_DS - V_dsat at every corner, the
       ss_cold intercept and coupling, the hold's x, REST and KRETURN, vbloop and
       start-up with the new load, and loft at the other corners.
     - Fill them in before layout.
     - conv, vbloop, startup, switching and loft at every CI corner and the crossings
     - Filled in on the built quad: conv, vbloop, startup, switching and loft at the
       five CI corners (clean-clone CI runs of commits 674b626 and 14cf148, equal
       figures), conv and ripple at eight crossings (`make crossings`), the ss_cold and
       fs_cold intercepts (`make twotone`), and the hold's x, now the row gate_hold
       (4.27 to 9.16 at the CI corners). V_DS - V_dsat, REST and KRETURN are printed by
       no bench and were not filled in. Partly closed.

Reading of the built gate switch
--------------------------------

A second fresh reader saw the specification, the plan, the built netlists of every
block, the project's rows and a table of the figures then measured on the built quad,
and worked the cases below by arithmetic, with cmim, rppd and MOS figures from the
PDK's model files. It ran no simulator. It found no failing case for the power at tt
(about 9.0 mW by hand), the VB loop with REST and KRETURN on it, VB's source against
the switching load and the sink, the conversion gain at the CI corners, KRETURN's
ripple or the LO feedthrough. It estimates that REST settles in 1.4 to 3 ns and KRETURN
in 94 to 140 ns to 1 %, which matters only after a VB or trim step.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - Z1
     - serious
     - The extracted sidebands miss 40 dB at ss_cold and fs_cold (39.4 and 38.4 dB).
       Extraction takes the kick's division from about 0.70 to 0.64, so the PM part at
       ss_cold needs the LO timing shift to fall from about 2.4 to 2.2 ps for 20 mV.
       The 12.5 um kick recovers about a third of the lost depth.
     - The kick drivers on a regulated rail near 1.0 V, about 0.7 mA and 1 mW.
     - ripple at every CI corner, extracted, and the split
     - Confirmed in the clean-clone CI run of commit "Gate switch built as the second
       cut ...": 39.4 and 38.4 dB, and 36.3 dB at ss_hot. Open, supply_sidebands
       stays pending.
   * - Z2
     - serious
     - At ss, 1.32 V and -40 C the schematic's largest oxide voltage is 1.381 V, and no
       CI corner or crossing covered that corner. Extraction lowers it to about 1.29 V
       by hand, and a kick deep enough for Z1 would take it back to 1.38 V.
     - The same regulated kick rail, which caps the stress near VB + 0.71 V.
     - switching at a crossing of ss, 1.32 V and -40 C and at ff_cold_wcs
     - Confirmed and worse than the hand estimate: `make crossings` on commit 14cf148
       reads 1.361 V at ss_cold_high on a kicked pull-up (K4 against VB) and 1.312 V at
       ff_cold_wcs, with the n+ rows met (-0.075 and -0.036 V; doc/crossings.rst). Open,
       listed under crossings; a locked corner at ss, 1.32 V and -40 C is asked for.
   * - Z3
     - serious
     - Where VB is below abs(VTP) the sink holds REST within about 1 mV of VSS and the
       hold is the V_SG = VB hold again, which gives 1 to 6 uA for the last 20 mV. A
       plateau 16 to 25 mV below VB can never reach VB - 10 mV, so the 634 and 624 ps
       are not edges.
     - A REST below VSS at the cold corners, which an NMOS sink cannot give (its n+
       drain is held to -0.3 V); an rppd to a small negative rail pumped from a kick
       node would. None within this change.
     - switching at ss_cold and fs_cold, extracted
     - The bench already counts a gate that never reaches VB - 10 mV as the whole half
       period (benches/measure.py, gate_edges), which the row reads as a miss. Open,
       gate_rise stays pending with that reading in its reason.
   * - Z4
     - serious
     - gate_coupling is -2.49 dB at tt on the schematic and about -2.9 dB extracted.
       A ratio of 0.8 needs a coupling cmim near 20.5 um square, which grows the gate
       node by about 45 % and worsens Z3, Z9 and the switching load.
     - None with this switch. The row stays unmet.
     - gainterms at every CI corner, extracted
     - Confirmed: -2.93 dB at tt, -3.33 dB at ff_cold (same CI run). Open.
   * - Z5
     - moderate
     - The transistor IIP3 was -3.88 dBm at ss_cold on an earlier cut, so a model that
       may read at most 0.5 dB above the transistors cannot show -3 dBm honestly.
     - A narrower transconductor near 28 um, for about 1.3 dB less gain and 25 mV more
       VB (which adds to Z2).
     - transistor two-tone at ss_cold and fs_cold on the built quad
     - Confirmed: `make twotone` on the built quad reads -4.13 dBm at ss_cold and
       -4.25 dBm at fs_cold at -25 dBm a tone (doc/twotone.rst), and the model 2.5 and
       3.2 dB above. The narrower transconductor was not tried. Open, iip3_transistor
       stays pending.
   * - Z6
     - moderate
     - The lo_delay_supply row's 2 ps for 20 mV alone allows a sideband of 46.0 dB, and
       the measured PM parts equal 2.4 to 2.6 ps of timing shift.
     - The LO output stage on a regulated rail, or a tighter project row.
     - lo_buffer_block at ss_cold and fs_cold, then the split
     - Open. lo_delay_supply reads 2.59 ps at ss_cold and 2.06 ps at fs_cold (same CI
       run) and stays pending.
   * - Z7
     - moderate
     - The plan budgets the VB path at 26 dB/V of gain slope, while a transconductor
       at gm/Id 12 to 18 gives 55 to 110 dB/V, so VB's 0.93 mV tone alone could give
       45 to 51 dB.
     - A VB tone near 0.35 mV (a cascode or a longer VB source device).
     - conv at TRIM 100 and 101 at fs_cold, and the split
     - The conv bench's own slope reads 21.8 dB/V at fs_cold and ss_hot and 1.3 to
       4.0 dB/V at the other corners (same CI run), with the gate's plateau below VB
       taking up part of each VB step. With 0.93 mV that is an AM sideband near 59 dB,
       so the case does not arise on the built quad. Closed.
   * - Z8
     - moderate
     - At sf_hot the 4 um sink saturates at about 9 uA/um, not the 4.5 uA/um of its
       comment, and x comes out 2.3 to 3.8 against 2.5 depending on the sink current.
     - A 2 um sink or L = 0.5 um.
     - conv at sf_hot, extracted
     - conv at sf_hot on the built quad, extracted: 7.04 dB (`make crossings` on commit
       14cf148), so the hold costs no gain row there, and the hold's x reads 3.42
       there (gainterms, row gate_hold). The sink's current was not printed. Closed.
   * - Z9
     - moderate
     - gate_fall reads 222 ps at ss_cold against 100 ps, about 150 ohm on 0.52 pF plus
       the LO edge.
     - A pull-down near 18 um, which adds about 12 fF to each gate and 25 fF of load
       to each LO phase, against gate_coupling and lo_delay_slow.
     - switching at every CI corner, extracted
     - Confirmed (same CI run: 222 ps at ss_cold, 216 ps at ss_hot, met at ff_cold).
       The trade is the one in the design notes ("Slow gate fall"). Open.
   * - Z10
     - minor
     - At fs_cold the AM and PM parts (43.94 and 43.78 dB) add in phase to 37.8 dB, not
       the 38.42 dB read, and two figures of the table were from earlier cuts.
     - Report each figure from one run.
     - ripple at fs_cold
     - The parts are the sum and difference of the two sidebands, so they add in phase
       only when the sidebands' phases line up, which they do not at fs_cold. Every
       figure of the built quad now names one CI run. Closed.

Reading of the documents' rating and start-up claims
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 16 16

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - test or run
     - result
   * - D1
     - minor
     - "Core device" read as every thin-oxide device; the LO buffer's drivers exceed 1.32 V.
       "Settle" was undefined.
     - Ratings named for the core block; LO buffer stated unrated; settle defined.
     - none
     - Documents changed; the LO buffer stays unrated.
