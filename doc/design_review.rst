Design review
=============

The plan was reviewed before any design work by readers who saw only the requirements
and the plan, and each finding was worked as a concrete failing case (R1 to R15). A
second reading of the plan and the specification added five cases (C1 to C5); nothing
was simulated for them beforehand. Each row names the test or run that covers it and
its result. "Run" is the sign-off run of 2026-12-24 named in the README, section Results, whose figures
are in build/signoff/ebemix/spec/values.csv after `make test`.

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
     - The pull-up is an NMOS pass device from VB whose gate an edge pulse kicks about
       0.9 V above VB (README, "The gate node").
     - switching bench at every corner: gate_rise_ps, gate_fall_ps, rows gate_rise
       and gate_fall
     - The gates switch and the conversion gain meets its limit, but the gate stops
       short of VB - 10 mV (rise counted as the whole 625 ps) and falls in about
       170 ps at tt. Both rows are pending.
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
     - Met at every corner: at least 0.39 V in the IF buffer and 0.55 V on the VB source
       (ss_cold).
   * - R4
     - serious
     - At ss_cold the amplifier's inputs sit near 0.33 V, below an NMOS pair's range,
       and a PMOS pair's tail gets 0 to 0.1 V.
     - PMOS pair in weak inversion in its own n-well on the tail.
     - vb_bias_block prints amp_in_cm_v and amp_tail_vsd_v at every corner; row
       amplifier_tail_headroom
     - Tail V_SD is 0.14 V at ss_cold against the 0.15 V that every current source is
       held to; pending.
   * - R5
     - serious
     - The switched load leaves a sawtooth on VB, so a raw ±1 % settle never ends.
     - VB is its 10 ns windowed mean in the settle figure; C_res is 54 pF.
     - startup prints vb_ripple_mv beside vb_settle_ns; vbloop runs with the final
       reservoir
     - Raw ripple 5.5 to 6.3 mV peak to peak; the windowed settle meets its limit,
       460 ns at worst (ss_cold).
   * - R6
     - serious
     - The PMOS follower only sinks; with the LO stopped it carries all of I_S and its
       gate must reach about 0 V.
     - I_S = 1.5 mA; follower 6000 um wide in weak inversion.
     - vbloop includes the LO-stopped state; vb_bias_block runs the LO stopped and
       then started; rows follower_gate_window_stopped and _running
     - The loop is stable in every state, but the follower gate sits 0.02 to 0.14 V
       above VSS (C2), 0.05 to 0.13 V in the run; pending.
   * - R7
     - serious
     - At start-up VB overshoots towards its free level while the amplifier slews.
     - Faster first stage, a clamp into the first stage; design PM near 90 degrees.
     - startup at every corner
     - Overshoot 8.1 to 23.8 % against 10 % (16.5 % at tt); five changes tried
       (design notes); pending.
   * - R8
     - minor
     - The replica stage adds loop gain, which can push crossover past the VB pole.
     - Crossover kept below 10 MHz and the VB pole above 3 × crossover.
     - vbloop at every corner and LO state
     - Phase margin 86.0 to 89.1 degrees over the corners and LO states.
   * - R9
     - minor
     - During each edge both devices of a side are partly off, a 1.6 GHz common-mode
       current that a differential capacitor does not filter.
     - Common-mode cmim on IFPC and IFNC.
     - conv and loft
     - Covered by the conv and loft rows, both met.
   * - R10
     - serious
     - The supply reaches the gain through VB, the quad's drains and the LO timing;
       together -35 to -38 dBc against 40 dB.
     - Three-path budget, L of 0.26 um, LO chain delay budget, AM and PM parts printed.
     - ripple at every corner; lo_buffer_block rows lo_delay_slow and lo_delay_supply
     - Not met: 25.2 dB at ss_cold, 31.9 dB at tt, with AM and PM of similar size.
       A fourth path was found in the core: the edge pulse's timing moves with VDD,
       and the held RF sample makes the gain follow it. Three attempts recorded in the
       design notes; pending.
   * - R11
     - minor
     - With L = 0.13 um the LO feedthrough reaches 6 to 12 mV over 16 seeds.
     - L of 0.26 um at the same W/L.
     - loft, 16 seeds at every corner
     - Met (README table).
   * - R12
     - minor
     - The replica's mismatch moves all four devices' current.
     - Replica equal to one core device.
     - conv on 16 seeds at ss_hot, outside CI
     - Not run yet; part of the crossings, listed in signoff/pending.
   * - R13
     - serious
     - A model with constant g1 and g3 misses the gate sweeping through weak
       inversion at each edge.
     - LPTV model along the running gate waveform.
     - model bench
     - Not run yet: the model is not built. The switching bench already shows that
       the gm(t) form alone is about 3.6 dB low (R2, C3).
   * - R14
     - minor
     - A -20 dBm two-tone puts about 180 mV on each IF side near the knees.
     - Output nonlinearity fitted per corner in the model.
     - transistor two-tone at ss_cold, outside CI
     - Not run yet; listed with the model.
   * - R15
     - minor
     - CI time estimated at 13 to 25 minutes with schematics.
     - Steady-state benches start from the operating point; wall times recorded.
     - the run's log
     - Wall times at tt in the run, one ngspice thread each with the benches sharing
       8 cores, from the times of each deck and its log: conv 2.5 min, loft 1.7 min a
       seed, ripple 3.0 min, startup 12.2 min, switching 2.4 min, vb_bias_block
       1.3 min, vbloop 1.1 min, the other benches under 10 s. The specification
       checks took 1828 s.
   * - C1
     - serious
     - A start-up that ends in a wrong steady state (VB held 100 mV low) passes all
       three start-up rows, which are relative to the run's own end.
     - startup also runs from the operating point and compares the ramped run's end
       with it.
     - rows startup_reaches_steady_vb (1 %) and startup_reaches_steady_if (1 dB)
     - Met in the run (0.52 % and 0.07 dB at worst); the measurement is tested with a start-up that ends 100 mV low.
   * - C2
     - serious
     - The PMOS follower on VB has no gate headroom, least at fs and cold.
     - None found inside the specification's structure: a resistor lift of the
       follower's source carries the switching load current and needs a bleed
       several times that current.
     - vb_bias_block at every CI corner (fs and sf belong to the crossings, not run
       yet); rows
       follower_gate_window_stopped and _running
     - Still open: 0.05 to 0.13 V against 0.15 V; pending.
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
     - The core's layout will split each inverter in two halves placed 1 2 3 4 4 3 2 1
       with dummies at the ends, and the rppd loads ABBA.
     - the core's layout and its extracted loft run
     - Not built yet; listed in signoff/pending with the rule.
   * - C5
     - serious
     - The kit's DRC can report LU.b as run while checking only part of each N+ area.
     - The specification's own LU.b and wide-metal spacing measurement will be a
       script run on the core's layout, tested with one planted violation of each
       rule.
     - the script, once the layout exists
     - Not built yet; listed in signoff/pending.
