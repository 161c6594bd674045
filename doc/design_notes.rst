Design notes
============

Each entry is a design failure met while building the mixer, with its cause and the
fix, or the reason it is still open. Figures name the run that made them. Block
runs are plain ngspice decks with the corner headers that signoff writes, run one at a
time per corner. "tt run" is `signoff sim signoff/ebemix.toml BENCH --corner tt` on
2026-12-24.

Core
----

Kicked PMOS pull-up too weak
  The first gate switch charged each transconductor gate from VB through a PMOS whose
  gate was kicked below ground by a cmim from the LO. With an 8 um and then a 32 um
  device the gate reached only 0.11 V and 0.20 V of the 0.45 V rail in the on half
  (ideal LO and VB, tt). The gate node carries about 0.75 pF (0.6 pF of RF coupling
  capacitor plus the 38 um device), and sg13_lv_pmos gives only about 6 uA/um at
  V_SG = 0.55 V and 40 uA/um at 0.9 V. The pull-up is now an NMOS pass device from VB
  whose gate is kicked about 0.9 V above VB, so it keeps close to 1 V of gate drive until
  the gate node reaches VB.

Kick that decays on its own
  With the kick capacitor driven straight from the opposite LO phase and a 2 kOhm
  restore resistor, the pass gate decayed before the gate node settled (0.34 V of
  0.45 V), and a slower decay would have left the gate tied to VB for most of the on
  half. The kick now comes from an edge pulse (NAND of the opposite phase and the
  delayed own phase, four inverters of delay, a strong driver), and a 20 kOhm rppd only
  sets K's DC level. A NOR-based pulse was tried first; its series PMOS gave an 80 ps
  rising edge and a 450 ps pulse.

Gate plateau below VB
  In the first cut the gate reached about 0.44 V and dropped to about 0.42 V when the
  NMOS pass device turned off, 25 to 30 mV under VB (tt, ideal VB), from the channel
  charge and overlap coupling of the 24 um pass device. That gate switch is replaced
  (next entries).

Supply sidebands from the pulse timing
  With an ideal LO and VB, the first cut's core alone gave 33.9 dB of sideband
  rejection (AM part 34.4 dB). Splitting the core's supply showed the edge pulse
  generator as the cause (48.8 dB with the pulse generator on a clean supply, 35.5 dB
  with the loads on a clean supply). Its four-inverter delay moves the pass device's
  release by about 10 ps for 20 mV, and the gate holds the RF sample taken at release
  for the rest of the on half, so the conversion gain follows the release instant.
  Tried: a slow release edge (35.8 dB), an RC-defined pulse (45.7 dB with a 455 ps
  pulse but 4.9 dB of gain, and no better than 34.9 dB at pulse widths that keep the
  gain).

Pass device above the oxide rating
  The first cut kicked its NMOS pass device's gate to about 1.5 V at tt, above the
  1.32 V that the supply ever reaches. We tried three replacements in scratch decks on
  the landed cells (tt unless named, one plain ngspice run each):

  1. A PMOS pass from VB, its gate kicked below VSS by a VDD inverter and returned to
     VB by an rppd, so that the RC decay sets the release. With 48 to 160 um of PMOS
     and 0.6 pF on the gate, the gate reached only 0.08 to 0.35 V of 0.44 V. The kick
     is divided by the inverted channel's gate capacitance, the PMOS conducts for only
     about tau ln(A/abs(VTP)), and a longer tau moves the release by tau dVDD/VDD
     (7.5 ps at tau = 450 ps for 20 mV).
  2. The published inverter with an NMOS follower from VDD as an edge assist, its gate
     switched to VF = VB + V_GS. With an ideal VF the whole mixer gave 8.1 dB and
     36.6 dB of sideband rejection (AM 46.4, PM 38.9 dB) at tt, but at ss_cold VF
     needs about 1.1 V against the 1.08 V supply. With a real VF (a diode on VB fed
     from a PMOS mirror) the gate stopped at 0.45 V against VB = 0.527 V and the gain
     fell to 0.0 to 0.8 dB at ss_cold.
  3. The published inverter whose pull-up gate K is kicked below VSS at each rising
     edge and rests at VSS through an rppd, so that the pull-up is strong for the
     first 100 to 150 ps and then the weak inverter PMOS on VB. This is the circuit
     now in the quad: 7.12 dB and 7.50 mW at tt, largest V_SG 1.22 V at ff_cold.

Hold too strong at sf_hot
  With K resting at VSS the pull-up's V_SG during the hold is VB. At sf_hot (slow
  NMOS, so VB near 0.5 V, fast PMOS) that turns the pull-up well on, the gate node
  loses its high impedance to the RF, and the conversion gain falls to 2.9 dB (crossing
  run, scratch deck). Two rest levels for K were tried. A PMOS diode from VB with an
  rppd sink (K resting at VB - V_SG) gave 8.8 dB at sf_hot and 9.7 dB at tt, but the
  kick currents rectify in the diode and move K's rest level with the kick amplitude,
  so the AM part at ss_cold fell from 34.2 to 20.3 dB. An rppd divider of VB (K
  resting at a quarter to a third of VB) is linear and gave 7.3 to 9.8 dB at sf_hot
  and an AM part of 52.5 dB at tt, but at ss_cold the hold then leaves the gate where
  the kick put it and the sidebands fell to 6.5 dB. Open, listed with the crossings.

Gate coupling after the change
  The 64 um pull-up's drain and overlap add about 45 fF to each gate node, so the RF
  to gate coupling with 0.6 pF capacitors fell to -2.35 dB against -1.94 dB (tt,
  gainterms). The coupling capacitors are now 0.72 pF (22 um), -1.92 dB on the
  schematic. A 24 um capacitor gave -1.59 dB and 9.9 dB of gain at tt, but only 2.6 dB
  at ss_cold, where the weak pull-up no longer finishes the larger charge within the
  on half; 22 um gave 10.3 dB there.

Supply sidebands with the kicked pull-up
  The kicked pull-up gives 42.1 dB at tt (AM 45.6, PM 49.8 dB) and 29.0 dB at ss_cold
  (AM 34.2, PM 31.4 dB), against 25.2 dB for the first cut at ss_cold. At ss_cold the
  switching bench shows why: for 20 mV more VDD the gate edges move 11.3 ps earlier on
  average, the release 7.9 ps and the gate plateau 7.1 mV. The kick's amplitude
  follows VDD, and at ss_cold the weak pull-up (V_SG = VB = 0.51 V against
  abs(VTP) near 0.6 V) cannot bring the gate back to VB, so the plateau is whatever
  the strong phase left. The LO buffer's delay moves another 6.5 ps. Open: the row
  stays pending with its best figure; a kick whose amplitude does not follow VDD needs
  a regulated rail for the kick drivers.

  To see what such a rail would buy, we fed the kick drivers, and then the LO buffer
  as well, from an ideal source at VDD's DC level (schematic quad, ripple bench at
  ss_cold, scratch runs 2026-12-25):

  ==============================  ==========  =======  =======
  clean supply on                 sidebands   AM       PM
  ==============================  ==========  =======  =======
  nothing                         32.7 dB     41.3 dB  33.6 dB
  kick drivers                    32.5 dB     61.3 dB  32.6 dB
  kick drivers and LO buffer      43.4 dB     47.9 dB  51.2 dB
  ==============================  ==========  =======  =======

  The kick drivers carry the AM part, and the PM part comes with the LO buffer's
  supply. The buffer's own delay moves only 2.5 ps, so most of that PM is the swing of
  LOA and LOB, which follows VDD and sets how hard the pull-downs and kick drivers are
  driven. A regulated rail for the whole LO path (buffer and kick drivers) from the
  1.08 V minimum supply is the next architecture step. It is not built.

Supply split of the kicked pull-up
  `make split` runs the ripple bench and benches/split.sp, the same mixer with one
  supply a block, at ss_cold and fs_cold on the extracted quad, and tones one path's
  supplies at a time. It counts only when the all-toned case agrees with the ripple
  bench within 0.5 dB in total, AM and PM, which it does here to 0.002 dB. The table is
  from `make split` on commit "Lock: fs_cold joins the CI corners and the LO feedthrough
  seeds" with the changes after it to the benches only (2026-12-25); the bias-and-buffer
  case was added afterwards and run by the same command with `--at toned=20`.

  ==========================  =====================  =====================
  tone on                     ss_cold: total (AM,    fs_cold: total (AM,
                              PM), dB                PM), dB
  ==========================  =====================  =====================
  every supply (the bench)    30.2 (35.9, 31.6)      27.9 (29.5, 33.3)
  LO path                     33.2 (44.7, 34.0)      30.3 (33.0, 34.7)
  LO buffer alone             32.6 (48.8, 32.8)      38.2 (61.1, 38.2)
  kick drivers alone          27.1 (40.4, 27.4)      27.8 (32.7, 30.3)
  vb_bias with the IF buffer  39.9 (43.4, 42.7)      40.9 (41.9, 48.1)
  vb_bias alone               41.7 (43.7, 52.6)      40.0 (42.2, 52.0)
  IF buffer alone             44.5 (71.9, 44.8)      44.7 (70.6, 44.9)
  quad loads                  49.2 (49.4, 69.3)      48.2 (48.3, 74.1)
  paths summed in phase       29.0                   27.3
  ==========================  =====================  =====================

  The kick drivers alone are worse than the whole LO path, so the LO buffer's supply
  partly cancels theirs: a steeper LOA edge and a deeper kick shift the gate's edges in
  opposite directions. The kick drivers also carry VB's largest tone (3.5 mV at ss_cold
  with only their supply toned), because the kick's depth sets the switching load on
  VB. vb_bias makes PBIAS for the IF buffer, so toning either block alone moves the
  buffer's current sources against their reference, which the mixer's one supply never
  does; we count the two as one path, and its 39.9 to 40.9 dB is well short of the
  plan's VB and IF buffer budgets together (54 and 56 dB, about 52 dB in phase). Note
  that the real paths are not in phase, since their in-phase sum reads 1.2 to 0.6 dB
  below the all-toned case. At fs_cold the gain's slope against VB is 77 dB/V (conv at
  fs_cold in the run of every bench there), against 26 dB/V at ss_cold, because the gate
  stops short of VB there. VB's 1.43 mV tone alone then gives an AM sideband near 44 dB,
  and VB's 54 dB budget would need about 0.45 mV.

Slow gate fall
  The gate takes about 170 ps (first cut) and 181 ps (kicked pull-up, tt) to fall to
  50 mV against a 100 ps budget, 306 ps at ss_cold. The opposite phase's gate, rising
  on the same RF pin, kicks that pin through its coupling capacitor and the 50 ohm
  source half. Doubling the pull-down gave 128 ps for 0.35 dB less gain in the first
  cut. With the kicked pull-up the fall is the pull-down's on-resistance against the
  gate node's 0.95 pF (a time constant near 130 ps at ss_hot, 2.2 of them to reach
  50 mV). We widened the pull-down on the schematic quad (scratch runs of the
  switching and conv benches at ss_hot, gainterms at tt and lo_buffer_block at ss_cold,
  2026-12-25):

  ==============================  ======  ======  ======
  pull-down width (um)            8       24      40
  ==============================  ======  ======  ======
  gate_fall at ss_hot (ps)        373     154     113
  conversion gain, ss_hot (dB)    9.90    9.72    9.54
  gate_coupling at tt (dB)        -1.92   -2.00   -2.08
  lo_delay_slow (ps)              58.8    63.8    68.2
  lo_delay_supply (ps)            2.52    2.65    2.75
  ==============================  ======  ======  ======

  Each step trades the fall against two other rows, because the pull-down's drain adds
  to the gate node that it discharges and its gate loads the LO buffer. Reaching
  100 ps at ss_hot would take about 50 um by extrapolation, with gate_coupling and
  lo_delay_slow further from their limits than today's fall is from its own. The quad
  keeps 8 um and the row stays pending with its best figure.

Trials for the slow and skew corners
  Three directions were set against the ripple budget, each on copies of the cells with
  the schematic quad, the real LO buffer and VB generator (one signoff sim run a figure,
  2026-12-25). Each started from a probe that halved the switch side: RF coupling cmims
  22 to 15.5 um square, pull-ups 64 to 32 um, kick cmims to half their area and kick
  rppds twice as long, with the transconductors unchanged.

  Trial 1 kept the LO path on VDD and gave K a rest level that tracks abs(VTP) - VB.
  An 8 um PMOS diode from VB (the pull-up's replica) feeds an NMOS sink (4 um / 0.26 um)
  whose gate is VB, about 18 uA, with 1.35 pF from REST to VB, so between kicks the held pull-ups carry a fixed current
  density where VB is above abs(VTP) and REST stays within 3 to 10 mV of VSS at ss_cold
  and fs_cold. The kick rppds return to a node with 2.6 pF to VB, joined to REST through
  9 kOhm, because a replica that sees the kick ripple rectifies it into a rest level
  that follows VDD (36.9 dB at ss_cold without that filter, 42.9 dB with it). T1a has
  the probe's kick (11.3 um cmim, 2 x 4 um rppd) and T1c a deeper one at the same decay
  (12.5 um, 2 x 3.5 um). A 2 uA sink left REST settling for 200 ns, and a weaker sink
  density (T1b) left 25 mV on REST at ss_cold and 38.9 dB there.

  Trial 2 put the halved quad's LO path (LO buffer and kick drivers) on a 0.85 V rail
  from a regulator fed by IREF: a 4.2 mA PMOS source from VDD, an NMOS shunt driven by a
  PMOS follower on the rail, and a slow loop whose reference hangs from the rail itself,
  with 120 pF on the rail. A first reference fed from VDD moved the rail 8 to 12 mV for
  20 mV. The rail's dropout is 0.17 V at ss_cold and 0.24 V at fs_cold and its 10 MHz
  tone is 22 to 24 dB below VDD's. The lower rail needed 40/40 um kick drivers, a 16 um
  pull-down and an 18 um kick cmim. The supply then no longer moves the gate (edge shift
  -0.09 ps against -8.0 ps), but the deeper, longer kick keeps the pull-up strong through
  most of the on half where the PMOS is fast, so the gain falls to 0.99 dB at sf_hot.
  K resting on VB less a small PMOS diode gave 7.85 dB at sf_hot but cost ss_cold its
  kick depth (39.95 dB). Trial 3, the kick depth and pull-down drive set from IREF, was
  not run in this round.

  ====================================  ==================  =================  ==================  =================
  figure (schematic quad unless named)  landed, extracted   T1c                T1a                 trial 2
  ====================================  ==================  =================  ==================  =================
  sidebands tt, dB (AM, PM)             44.2 (45.1, 63.6)   42.3 (46.2, 47.3)  43.0 (47.2, 47.8)   49.5 (51.5, 57.0)
  sidebands ss_cold                     30.2 (35.9, 31.6)   44.0 (46.5, 52.1)  42.9 (47.2, 49.5)   47.1 (51.9, 53.0)
  sidebands fs_cold                     27.9 (29.5, 33.3)   43.2 (47.2, 51.2)  43.8 (47.8, 52.0)   41.2 (49.6, 43.7)
  gain tt, ss_cold, fs_cold, dB         8.57, 12.05, 12.01  8.02, -, -         8.38, 10.42, 11.49  5.38, 6.13, 9.49
  gain sf_hot, sf_cold, ff_hot_low      4.35, 6.78, 5.84    5.76, -, -         6.08, 7.78, 6.67    0.99, 2.85, 3.16
  gate rise, fall at ss_cold, ps        635, 374            309, 217           305, 217            308, 203
  gate rise, fall at fs_cold, ps        624, 235            -                  345, 147            597, 166
  V_DS - V_dsat, ss_cold, -25 dBm       -                   -                  70 mV               177 mV
  IIP3 ss_cold, fs_cold, dBm            -5.66, -            -, -4.91           -4.20, -5.12        +0.72, -3.84
  power at tt, mW                       9.65                9.16               9.00                10.26
  largest oxide voltage ff_cold, V      1.308               1.3095             1.3095              0.886
  NF estimate tt (stretch), dB          25.7                -                  26.9                28.3
  LO feedthrough ss_cold, mV            8.73                9.97               10.06               -
  RF to gate coupling tt, dB            -2.21               -                  -2.64               -
  ====================================  ==================  =================  ==================  =================

  A dash is a figure not run for that candidate, and LO feedthrough is the worst of 16
  seeds. The landed column is the CI run named in
  the README and the run of every bench at fs_cold. V_DS - V_dsat is the least drain
  margin of an on transconductor over the two-tone's window, with V_dsat the PSP model's
  vdss of a copy of the transconductor at each gate voltage. The trial 1 and trial 2
  columns name their runs in their own worktrees, which are not part of the project.

  T1c is the only candidate that reaches 41 dB at ss_cold and fs_cold with 5 dB at
  sf_hot, so it is the one chosen for the build. Its LO feedthrough at ss_cold is 9.97 mV
  on the schematic (T1a missed at 10.06 mV on seed 10, whose G1 rose 25 ps after G2 in
  the slow charge tail), so it has no margin left for extraction, and the LO feedthrough
  at fs_cold, the conversion gain at the other corners and the crossings were not run on
  T1c. It does not fix the intercept (-4.2 and -4.9 dBm at ss_cold and fs_cold against
  -3 dBm), because at cold the transconductors sit near weak inversion and their drains
  come within 70 mV of V_dsat at the tone peaks, nor the gate edges (309 ps rise, 217 ps
  fall at ss_cold) or the coupling ratio. The sidebands at tt fell from 49.6 dB in the
  probe to 42 to 43 dB with the rest level, which was not traced. Trial 2 shows that the
  regulated rail removes the PM part, but not with this kick. Its gain needs a kick that
  is long where the PMOS is slow and short where it is fast.

  The reading of T1c before its build (Design review, Y1 to Y9) adds three serious
  cases: the intercept at fs_cold cannot reach -3 dBm with this hold, the LO
  feedthrough margin will not survive extraction, and a kick that follows VDD can take
  the pull-up's V_SG to 1.30 to 1.38 V at ss, 1.32 V and -40 C, a corner inside the
  specification's ranges that CI does not run. It also finds the sf_hot sink running at
  26 to 37 uA rather than 18 uA. So T1c is not built yet, the quad keeps the landed
  switch, and the build must take up those cases first.

  Runs of T1c made afterwards for the figures the table lacked (schematic quad, signoff
  sim, 2026-12-25) bear out two of those cases. Its LO feedthrough at fs_cold is
  10.72 mV on seed 10 of 16, a met row lost. At ss, 1.32 V and -40 C its largest oxide
  voltage is 1.385 V, against 1.312 V for the landed quad (extracted) at the same point.
  The rest is within its limits: conversion gain 10.14, 11.18, 8.62 and 8.58 dB at
  ss_cold, fs_cold, ss_hot and ff_cold and 7.40 and 6.33 dB at sf_cold and ff_hot_low,
  sidebands 40.7 dB at ss_hot and 41.2 dB at sf_hot, VB phase margin 79.4 and
  74.4 degrees at ss_cold and fs_cold, and a two-tone IIP3 of -3.88 dBm at ss_cold.
  The gate still rises in 622 ps at ss_hot (313 ps at fs_cold, 168 ps at tt).

  T1d took up two of the reading's fixes on a copy of T1c: a 16 um replica diode, so
  that the held pull-ups carry half the current density at sf_hot, and an 11.9 um kick
  cmim for the rating (schematic quad, signoff sim, 2026-12-25). The gain at sf_hot rose
  from 5.76 to 7.38 dB and the sidebands read 44.5 dB at ss_cold and 41.8 dB at fs_cold,
  but the largest oxide voltage at ss, 1.32 V and -40 C only fell from 1.385 to 1.381 V
  (the pull-up of one gate), the LO feedthrough at fs_cold rose to 10.97 mV on seed 10,
  and the gate now rises in 350 ps at ss_cold. The rating needs the kick's depth to stop
  following VDD, not a smaller cmim.

The gate switch as built
  The quad is built from T1d with one more change, the IF pole capacitor from 6 to 8 um
  square (a pole near 340 MHz, -0.36 dB at tt on the schematic), because T1d's LO
  feedthrough at fs_cold was 10.97 mV. With it the schematic reads 9.13 mV there. The
  replica, sink, filter and both REST capacitors are drawn left of the array and KRETURN
  runs as a track beside the kick cmims (layout/quad.py). The quad is DRC and LVS clean
  with 9324 um2 (`signoff run signoff/quad.toml`, SIGNOFF PASS).

  On the extracted quad (clean-clone `.ci/run` of commit "Gate switch built as the
  second cut ...", 2026-12-26) the sidebands read 45.0 dB at tt, 36.3 dB at ss_hot,
  39.4 dB at ss_cold, 41.7 dB at ff_cold and 38.4 dB at fs_cold, against 44.2, 31.7,
  30.2, 46.6 and 27.9 dB for the landed switch. Extraction costs about 3 dB at the cold
  corners (41.5 dB at fs_cold and 44.5 dB at ss_cold on the schematic), three times the
  1 dB that the budget left for it. The drawn gate node carries about 22 fF of wiring
  and each K about 25 fF, of which 6.9 fF goes to the neighbouring K and 5.4 fF from K1
  to LOB. That divides the kick, so the gate stops short of VB: 16 mV at ss_cold, 25 mV
  at fs_cold and 48 mV at ss_hot (plateau_mv). A gate that never reaches VB - 10 mV
  counts the whole half period, so gate_rise reads 622 to 634 ps at those three corners
  and is met only at ff_cold (103 ps). ss_hot had not been run on any trial, and it is
  now the worst corner, with a PM part of 39.0 dB and an edge shift of -6.5 ps for
  20 mV. There VB is above abs(VTP), REST sits above VSS and the held pull-up closes the
  last 48 mV in triode at the replica's current density.

  A copy with a 12.5 um kick cmim (redrawn and extracted, signoff sim, 2026-12-25) read
  40.3 dB at ss_cold and 39.5 dB at fs_cold, with a 10 mV shortfall at ss_cold. The
  kick's depth still follows VDD and ff_cold's largest oxide voltage is already 1.310 V
  against 1.32 V, so the quad keeps 11.9 um; the copy's oxide figure at ff_cold was not
  run. Getting the schematic's kick depth back would take a cmim near 14 um, which the
  rating does not allow while the kick drivers run from VDD. The build lost no met row
  and met one more (gate_rise and gate_fall at ff_cold), but gate_coupling fell from
  -2.21 to -2.93 dB at tt with the smaller coupling cmim (design review, Y5).

  ====================================  ===================================
  figure (extracted, CI run above)      as built
  ====================================  ===================================
  sidebands tt, dB (AM, PM)             45.0 (47.3, 50.8)
  sidebands ss_hot                      36.3 (43.3, 39.0)
  sidebands ss_cold                     39.4 (46.8, 44.3)
  sidebands fs_cold                     38.4 (43.9, 43.8)
  sidebands ff_cold                     41.7 (45.5, 46.7)
  gain tt, ss_cold, fs_cold, dB         8.57, 10.52, 11.06
  gate rise, fall at ss_cold, ps        634 (never within 10 mV), 222
  gate rise, fall at fs_cold, ps        624 (never within 10 mV), 150
  power at tt, mW                       9.06
  largest oxide voltage ff_cold, V      1.310
  NF estimate tt (stretch), dB          25.9
  LO feedthrough ss_cold, fs_cold, mV   5.80, 6.63
  RF to gate coupling tt, dB            -2.93
  ====================================  ===================================

  The worse sideband is read directly, while the AM and PM parts come from the sum and
  difference of the two sidebands, so the parts add in phase only when the two
  sidebands' phases line up. At fs_cold they do not (43.9 and 43.8 dB would give
  37.8 dB in phase, against 38.4 dB read).

  The crossings (`make crossings JOBS=4` on commit 14cf148, the same circuit,
  doc/crossings.rst) give the conversion gain at every crossing, 7.04 dB at sf_hot,
  8.47 dB at sf_cold and 7.20 dB at ff_hot_low, against 4.35, 6.78 and 5.84 dB with the
  landed switch, so the rest level that follows VB did what it was built for at the
  skew corners. They also show two misses that no CI corner sees. At ss, 1.32 V and
  -40 C the largest oxide voltage is 1.361 V on a kicked pull-up, as the second reading
  warned (design review, Z2): the kick's depth follows VDD, and VB is highest there.
  The trial with a regulated LO path (T2, section "Trials for the slow and skew
  corners"), which was not built, would have capped that depth. At ss_cold_bcs the
  sidebands read 34.3 dB with the AM part (38.2 dB) setting them; that crossing was not
  split by path, so its cause is not traced.

Supply split of the built gate switch
  `make split SPLIT_JOBS=2` on commit 14cf148 (the built circuit, 2026-12-26), on the
  extracted quad. The all-toned case agrees with the ripple bench within 0.03 dB at
  ss_cold and 0.003 dB at fs_cold, in total, AM and PM, so the split counts. The plan's
  budget is in the last column.

  ==========================  =====================  =====================  ===========
  tone on                     ss_cold: total (AM,    fs_cold: total (AM,    budget, dB
                              PM), dB                PM), dB
  ==========================  =====================  =====================  ===========
  every supply (the bench)    39.4 (46.8, 44.3)      38.4 (43.9, 43.8)      41
  LO path                     42.1 (45.9, 45.9)      45.2 (59.0, 45.4)      50
  LO buffer alone             37.5 (49.1, 38.2)      41.1 (54.4, 41.7)
  kick drivers alone          34.4 (51.2, 35.5)      36.9 (58.4, 37.5)
  vb_bias alone               43.4 (49.0, 47.6)      43.5 (49.3, 47.3)      54
  vb_bias with the IF buffer  46.0 (48.2, 55.7)      46.3 (48.5, 56.7)
  IF buffer alone             44.5 (68.7, 44.7)      44.7 (68.7, 44.8)      56
  quad loads                  49.4 (49.5, 69.1)      48.9 (48.9, 71.9)      54
  paths summed in phase       35.8                   37.1
  ==========================  =====================  =====================  ===========

  Against the landed switch (section "Supply split of the kicked pull-up") the LO path
  gained 9 dB at ss_cold and 15 dB at fs_cold (the LO buffer alone 5 and 3 dB, the kick
  drivers alone 7 and 9 dB), vb_bias alone 1.7 and 3.5 dB and vb_bias with the IF
  buffer 6 and 5 dB, while the IF buffer alone and the quad's loads are within 0.7 dB of
  where they were. The LO buffer and the kick
  drivers still cancel in part: each alone is 4 to 8 dB worse than the two together,
  with the PM part setting each, so their edge shifts have opposite signs. No path
  meets its budget. The LO path misses by 8 dB at ss_cold and is the largest; vb_bias
  misses by 10 dB, the quad's loads by 5 dB. The IF buffer toned alone and vb_bias
  toned alone move the buffer's current sources against their PBIAS reference, which
  the mixer's one supply never does, so as before we count the two as one path, at
  46.0 dB against the 52 dB in phase of their two budgets. As the paths are not in
  phase (their in-phase sum is 1.3 to 3.6 dB below the all-toned case), the budget's
  in-phase sum is a bound, and the circuit misses 41 dB at both corners by 1.6 and
  2.6 dB. The two largest paths point to the next steps: the regulated LO path of
  trial T2, and vb_bias's own supply rejection, which reaches the gain through more
  than VB's tone (VB's 1.13 mV at ss_cold times the gain's 4.0 dB/V slope would give
  an AM sideband near 72 dB, against the 49.0 dB that toning vb_bias alone gives).

LO buffer
---------

Input stage in weak inversion
  A small input stage driving a large driver gave 185 ps of delay at tt and 290 ps at
  ss_cold. At ss_cold a self-biased inverter at its trip point has V_GS + V_SG = VDD =
  1.08 V, below VTN + abs(VTP) (about 1.2 V cold), so both devices sit below threshold.
  The first cut's wide, self-loaded input stage reached 174 ps (165 ps with the real
  core as load) and moved 6.1 to 6.5 ps for 20 mV of VDD.

Split gate bias
  Each stage's NMOS and PMOS gates now have their own cmim and their own bias, so both
  conduct when the input crosses. The input NMOS is self-biased from the stage output
  through an rppd and the input PMOS from a reference one V_SG below VDD; the driver is
  AC-coupled and its gates are fed back from LOA, with rppds to VDD and VSS that lift
  the NMOS gate and lower the PMOS gate. At ss_cold, on the block bench with the core
  as its load: 58.8 ps and 2.51 ps for 20 mV (budget 2 ps), 1.83 ps of it from the
  input stage, whose reference current follows VDD through its resistor. Tried on the
  way (ss_cold): split bias in the input stage alone, 93 ps and 3.1 ps with 43.7 % duty,
  because the stage's output rested 0.6 V away from the driver's trip point; an
  AC-coupled self-biased driver, 76 to 89 ps and 2.9 to 3.3 ps, the driver below
  threshold at its own trip point; three stages with crossed outputs, 116 to 134 ps;
  latches between the phases, 93 to 110 ps. A 32/32 um input stage reached 50.7 ps and
  2.37 ps but 3.25 mW at tt, over the 3 mW budget.
  With the new buffer the whole mixer's sideband rejection at ss_cold read 27.4 dB
  against 29.0 dB with the old one (schematic quad, before the new VB follower), with
  the PM part lower (28.6 against 31.4 dB) although the buffer's own shift fell. The
  cause was not found. With the new VB follower and the extracted quad, ss_cold reads
  35.1 dB (sim, ripple at ss_cold).

Outputs above VDD
  The first driver's outputs peaked 15 mV above VDD from Miller coupling, 1.335 V at
  ff_cold, above the core's 1.32 V rating. The AC-coupled driver stays inside the rails
  at every CI corner (1.308 V peak at ff_cold, row lo_output_stress).

Bias settling and skew
  With 2.4 pF and 21 to 31 kOhm of input bias network, skew at sf_cold was still drifting
  after 20 ns; the first cut used 0.86 pF with 6.3 kOhm. With the split bias LOA and LOB
  cross at 75 % of VDD at ff_cold, so both are high for about 30 ps, which the core
  tolerates (conversion gain and LO feedthrough rows).

VB bias
-------

Amplifier phase margin
  The first amplifier gave 33 to 43 degrees, because its second stage went into triode
  with the follower gate at 0.07 V. A wide second stage in weak inversion, 25 uA and a
  zero resistor near 1/gm5 give 87 to 99 degrees over corners.

Follower gate window
  The first cut's follower gate sat 0.02 to 0.14 V above VSS against the 0.15 V window:
  at VB = 0.44 V a PMOS follower at 1.5 mA needs V_SG close to VB, and each doubling of
  its width gains only 25 to 30 mV. The follower is now a flipped-voltage follower: the
  6000 um PMOS runs at a fixed 12.5 uA, set by a sink at its drain, and a 1000 um /
  0.26 um NMOS shunt on VB, driven from that drain, sinks the rest. The window is 0.18
  to 0.29 V stopped and running at the CI corners (vb_bias_block). A long-L shunt
  (800 um / 1 um) loaded the drain with 4.4 pF against 0.6 pF; a 6 pF cmim from the drain
  to VB compensates the inner loop (86 to 107 degrees, double injection; a single
  voltage injection read 43 degrees because both sides of that break are high
  impedance).

Start-up overshoot
  The first cut's VB overshot its windowed final value by 16.5 % (tt) to 23.8 % (ff_cold)
  after a 100 ns VDD ramp, while the amplifier slewed the follower gate down. Tried
  then: an RC soft start of the reference, a slow start of the second-stage load, a
  released NMOS hold on the follower gate, and a faster first stage with a clamp. Now a
  power-on RC of about 300 ns, squared by two inverters, holds the follower gate at VSS.
  An unsquared slow release wound up the amplifier (18 % at tt); the squared one gives
  14.5 to 14.8 % at tt, because after the release the amplifier slews the follower gate
  at about 2 mV/ns while VB can rise only about 1 mV/ns (the shunt's gate node must first
  discharge 6.6 pF with 12.5 uA), so the gate runs about 0.1 V past its final value.
  Open, listed. The hold is a pulse from the supply ramp, so with a 1 us ramp it hardly
  holds (crossings).

Overshoot and the fs_cold window, an attempt not built
  With fs_cold a CI corner the start-up overshoot reads 26.1 % there and the follower
  gate window 0.140 V stopped and 0.136 V running (signoff sim of every bench at
  fs_cold on the extracted quad, commit "Lock: fs_cold joins the CI corners and the LO
  feedthrough seeds"). A copy of vb_bias (schematic quad, signoff sim of each bench at
  each corner, 2026-12-25) tried the following together. During the power-on hold the
  amplifier output O1 falls to VSS, and after the release XM5 stays off until O1 climbs
  0.2 to 0.3 V, so we parked O1 on a diode fed at XM6's current and held the follower
  gate near 0.1 V instead of VSS. The hold pulse was shortened to about 200 ns. The
  follower was doubled to 12000 um for 18 mV more window, and XM6 doubled to 50 uA with
  a 15 pF Miller capacitor to win back the phase margin that the follower's gate cost.
  PD now runs at 50 uA with 3 pF to VDD for VB's supply path.

  The overshoot fell to 2.2 % at tt, 2.1 % at ss_hot, 2.6 % at ff_cold, 5.6 % at
  ss_cold and 2.8 % at fs_cold, and to 2.2, 3.5 and 5.8 % with the 10 ns and 1 us ramps
  and the late LO. Settling stayed within 880 ns and the window at fs_cold rose to
  0.158 and 0.155 V. Two rows failed, so it is not built. startup_reaches_steady_vb read
  1.26 % at ss_hot against 1 %, because VB started from its operating point overshoots
  about 16 mV when the LO starts and decays with a time constant near 106 ns, and the
  300 ns reference run ends before it settles. The wider follower causes this (0.7 % with
  6000 um), so at ss_hot the window and the settling after the LO starts pull the
  follower's width in opposite directions. VB's tone at ss_cold moved only from 2.52 to
  2.34 mV against the 1.3 mV that its budget allows. The vb_bias block alone fell from
  1.94 to 1.1 mV, so in the mixer the switching current's supply part, flowing into
  VB's impedance (about 70 ohm at 10 MHz), dominates. A lower VB impedance is the next
  step and was not tried.

Reservoir short at the wcs corner
  Four 95 um cmim plates gave 48.8 pF at cap_wcs. They are now 100 um.

IF buffer
---------

Output pole
  A 40 um follower gave a 386 MHz output pole at tt. The follower is now 120 um at
  0.13 um length, 478 MHz at ss_hot.

Model
-----

Drain terms too narrow and a linear buffer
  The first model fitted the drain terms over +-40 mV and took the buffer as linear. It
  matched the transistors' conversion gain within 0.17 dB at every corner, but its IIP3
  was +10.7 to +11.7 dBm against -0.36 dBm from the transistor two-tone at tt
  (doc/twotone.rst). A copy of that run which also wrote the IF core nodes gave +1.2 dBm
  there, so most of the gap sits on the output side: at -25 dBm a tone each IF node
  swings about 60 mV a tone. The model now fits each gate coefficient as a cubic in
  drain voltage over +-120 mV, with every cross term to third order, bends the loads by
  their swept I-V, and takes the buffer's cubic from a two-tone block run. Its IIP3 is
  +2.2 dBm at tt and -1.8 dBm at ss_cold (model bench, 4-corner sim of 2026-12-25),
  against -0.36 and -5.66 dBm on the transistors at -25 dBm a tone.

  The model was still 2.5 dB (tt) and 3.9 dB (ss_cold) optimistic. With VB from an ideal
  source the transistor core's IIP3 moved by 0.4 dB only (plain ngspice copy of the tt
  two-tone), so the VB path is not the rest. The next entry has the rest.

Gate node linear in the model
  On the built quad the model read +2.03 dBm at tt, -1.67 dBm at ss_cold and -1.03 dBm
  at fs_cold at -30 dBm a tone, 3.5, 2.5 and 3.2 dB above the transistor two-tone at
  -25 dBm. The level was not the cause: at -25 dBm the same fitted models read -1.62 dBm
  at ss_cold and -0.98 dBm at fs_cold, and both the model and the transistors move by
  less than 0.11 dB between -25 and -31 dBm (doc/twotone.rst). A copy of the ss_cold
  two-tone that also wrote the IF core nodes and the gates (plain ngspice on a copy of
  the `make twotone` run, 2026-12-26) put the gap ahead of the IF buffer. At the core
  nodes the transistors read -2.80 dBm and the model +0.85 dBm. The buffer's own product
  was about the same in both (-53.3 and -54.0 dBc against its fundamental, taking the
  two parts in phase).

  Two changes were tried on the model bench's block runs at ss_cold. Drain terms fitted
  over +-210 mV in place of +-120 mV (each core node swings up to 170 mV with two tones
  in phase) moved the intercept by 0.03 dB. Making the gate node nonlinear closed the
  gap. The node's capacitance now bends with the gate voltage, with its slopes read
  from an AC sweep of the extracted quad over VB at the running kick and drain levels
  (model/gate_node.sp), and the switches' current carries its second- and third-order
  terms in the gate's deviation, from the switch copies along each running gate. With
  both, the model reads -4.22 dBm at ss_cold, -4.27 dBm at fs_cold and -1.51 dBm at tt
  against -4.13, -4.25 and -1.51 dBm on the transistors, and its conversion gain moved
  by 0.002 dB at most (model bench sim at ss_cold, fs_cold and tt, 2026-12-26). Taken
  apart on copies of the ss_cold fit, the switches' terms alone give -4.28 dBm and the
  capacitance's alone -1.74 dBm, against -1.65 dBm with neither. The products come from
  the pull-up and pull-down conducting differently as the RF moves the gate, most of all
  while the gate is released and the held RF sample is set. The capacitance's slope
  adds little. The model now shows the iip3_model row missing where the transistors do
  (listed in signoff/pending).

A planted slip with nothing left to catch
  The transconductor-width slip (the quad drawn 1.5 times too wide) was planted against
  the specification's IIP3 row, which the optimistic model passed. With the model held
  to the transistors the row misses on the clean design at ss_hot, ss_cold and fs_cold,
  and under the slip it still passes at tt (-2.42 dBm) and ff_cold (-2.31 dBm), so
  signoff finds nothing for the slip to catch (clean-clone CI run of commit 96fcfe5,
  which failed on it). The slip stays planted against that row and is listed in
  signoff/pending until the circuit meets the row. It also moves the model's intercept
  error to +0.54 dB at ss_cold, just past the +0.5 dB limit, which is too close to
  count as a catch.

A phase test that ngspice did not make
  The first gate node sweep looped over the phases as `foreach phase a b` and chose the
  LO levels with `if $phase eq b`. ngspice's control language compares numbers there,
  so both passes took the same branch, and every gate in the sweep sat off with its
  pull-down on (ratio 0.06 + 0.20j, the off state of the frozen AC run). The phases
  are now 0 and 1, and the fit rejects a file whose phases are not exactly those.

A known answer that held only at a lower level
  The model's known-answer test of a bending gate node (a node cubic that should equal
  a transconductor cubic) first ran at -25 dBm a tone and missed by 0.27 dB. The node's
  charge relation has a fifth-order term (a2 u^2 about 0.015 there) that the
  transconductor cubic does not, and 6 dB lower the two agree within 0.07 dB. The test
  runs 6 dB below the rows' level.

IIP3 below the specification at ss_cold
  The transistor two-tone gives -5.66 dBm at ss_cold at -25 dBm a tone (doc/twotone.rst)
  against the specification's -3 dBm, which the model (-1.8 dBm) does not show. Three
  changes were tried on copies of that run (plain ngspice on its run.sp and netlist,
  2026-12-25): the IF buffer's current sources twice as wide gave -5.95 dBm with 0.1 dB
  less IF; trim code 000 (12.5 % less replica current) gave -5.17 dBm with 0.9 dB less
  IF; loads of 1.5 kOhm in place of 2 kOhm gave -5.12 dBm with 1.4 dB less IF. The
  intercept hardly follows the gain, so at ss_cold most of the third order comes before
  the IF nodes, on the gate side, where the model is linear in the RF charge. Not
  traced further; open as iip3_transistor.

Supply term from the LO delay alone
  With the supply reaching the model only through VB and the LO buffer's delay, the
  model's sidebands were 45.2 dB at tt and 40.3 dB at ss_cold, against 44.2 and 30.2 dB
  on the transistors (ripple of 500 ns). Adding each gate's waveform at 20 mV more VDD,
  less the LO's shift and VB's step, made the kick drivers move the gates' edges and
  plateaus, but gave 40.0 dB (PM 40.4) at tt, where the transistors show almost no PM
  (63.6 dB). The kick drivers also move the pull-up's release, which sets the instant of
  the held RF sample and turns most of the edges' phase shift back. The model now takes
  the switch's rate at the stepped supply too. It reads 55.3 dB at tt (AM 55.8, PM 80.5)
  and 27.1 dB at ss_cold (AM 38.6, PM 27.7), against the transistors' AM 45.1 and PM
  63.6 dB at tt and AM 35.9 and PM 31.6 dB at ss_cold (model fitted again from the block
  runs of the model bench at tt and ss_cold, 2026-12-25). The split now follows the
  transistors', but the tt AM part is 11 dB low, which points at VB's path: the frozen
  AC run gives 0.7 mV of VB for the 20 mV tone, the running ripple deck 1.09 mV. No row
  reads the model's sidebands.

  The step of 20 mV lasts the last 10 ns of the running block, too short for the LO
  buffer's and the bias generator's slow networks to follow; a run at a steady 20 mV
  more VDD gave the same sidebands within 0.4 dB.

A planted slip that raised the intercept
  The first planted transconductor slip drew the quad's devices at 0.13 um. At the
  same VB they carried less than half the current (IF nodes at 0.93 V at tt), the gain
  fell to 5.5 dB, and the model's IIP3 rose to +4.8 dBm at tt and +1.2 dBm at ss_cold,
  because the IF swing that sets the intercept shrank. The planted slip is now a quad
  drawn 1.5 times too wide: the IF nodes sit at 0.36 V at tt, and the model reads
  -2.7 dBm at tt and -3.9 dBm at ss_cold (patched copies, model bench at tt and
  ss_cold, 2026-12-25).

Switch sweeps in the quad's deck
  The copies of the pull-up and pull-down were first swept in the deck that holds the
  extracted quad, so every point solved the quad as well. In the fault copy the quad
  needed gmin stepping at each point and the block run did not end. The switches now
  have a deck of their own.

Layout script tied to one length
  layout/quad.py wrote the transconductor's finger pitch as 0.64 um and started its
  gate strap at a fixed 2.5 um, both right for 0.26 um only. A copy drawn at 0.13 um
  left every transconductor gate unconnected. The pitch is now the length plus the
  PCell's 0.38 um poly space, and the strap starts at the gate bar's end. The quad's
  shapes are unchanged on every layer (XOR of the GDS before and after).

Benches
-------

Vectors lost between analyses
  In ngspice's control language every analysis starts a new plot, and a vector made in
  an earlier one is not found later. The noise, vbloop and gain-term decks carry values
  between analyses in shell variables (`set name = "$&vector"`).

Switched load counted twice
  The first vbloop deck loaded VB with both a DC sink of the average switching current
  and a resistor VB/I, so VB lost its follower current in the frozen states. A switched
  capacitor is that resistor alone.

VB not settled in the conversion window
  Started from its operating point, where no gate switches, VB droops by about 30 mV
  when the LO load appears and the loop restores it over about 200 ns. The first conv
  deck read 7.15 dB in a window ending at 120 ns against 7.38 dB at 240 ns (tt run of a
  400 ns conv deck). The conv, ripple and switching decks now run 240, 260 and 200 ns.

Ripple window holds VB's settling
  The ripple deck's 100 ns window (160 to 260 ns) still held the end of VB's settling
  from the operating point, and its drift put lines at every multiple of 10 MHz around
  the IF. With the tone set to zero, copies of the tt and ss_cold decks read 44.8 dB and
  37.7 dB of "sideband rejection" and 2.80 mV of VB tone (plain ngspice, 2026-12-25).
  Subtracting such a run from the one with the tone was tried first, but at ss_cold the
  two runs drift apart by up to 0.1 rad of IF phase, so the difference still held
  settling. The deck now runs 500 ns and reads the last 100 ns: a copy at ss_cold with
  no tone reads 79.1 dB, and with the tone tt gives 44.2 dB (AM 45.1, PM 63.6) and
  ss_cold 30.2 dB (AM 35.9, PM 31.6) against 44.9 and 35.0 dB before (ripple at tt and
  ss_cold, signoff sim of 2026-12-25).

Two-tone window
  The transistor two-tone read IIP3 0.7 dB (tt) and 1.3 dB (ss_cold) low in a window
  ending at 300 ns, because VB's settling leaks into the 90 and 120 MHz bins as well.
  Windows from 400 ns on agree within 0.1 dB, so the deck runs 600 ns.

Noise contributors of an extracted device
  ngspice keeps each device's noise vectors only when the noise analysis is given its
  points-per-summary argument, and then in the plot that the analysis makes, which is
  noise2 after the deck's 4kT run, so the bench prints the current plot at once. The
  first ranking named three 4 um fingers of one pull-up at 2.9 % each, because the
  extraction gives every finger its own instance and 32 fingers tie. The post step now
  adds the fingers of each device, found by their model and nets in the run's netlist,
  before it ranks them.

CI over its time aim
  With the extracted quad, `.ci/run` took 59 minutes on 8 cores against a 30 minute aim,
  half of it in the 64 loft runs. Their 2 ps step cap, and conv's and switching's, was
  tighter than the figures need: 10 ps moves them by at most 0.03 mV, 0.02 dB and
  0.2 ps (single runs against 2 ps, review row W4) and cuts the loft and conv runs to
  about a third. CI now takes 44 minutes. What is left is about 16800 s of single-core
  runs, and the start-up runs, whose steps the cap does not set, start last because
  signoff follows the order of the locked rows. The model bench then added a command
  of about 10 minutes a corner, which its planted fault runs again at every corner, and
  the ripple deck now runs 500 ns in place of 260 ns: `.ci/run` took 46 minutes (2750 s
  on a clean clone of the commit named in the README, with three niced scratch runs
  beside it for part of the time) and 43 minutes (2602 s) alone on a clean clone of the
  clean-up commit after it. With fs_cold as a fifth corner, 16 more loft seeds and a
  fifth run of every bench and of the width fault's model bench, `.ci/run` took 54
  minutes (3240 s on a clean clone of the split commit named in the README, with
  schematic trial runs and an arithmetic review sharing the machine for about its first
  half hour). The spec check took 2406 s and the two faults 717 s. On the built gate
  switch `.ci/run` took 2298 s (38 minutes, 222 minutes of user time) on a clean clone of
  commit 674b626; the clean-clone run of commit 14cf148 shared the machine with `make
  crossings`, `make split` and `make twotone` and gives no time figure. With the two
  transistor two-tone runs of the iip3_transistor row added, a clean clone of commit
  4244a1b took 2662 s (44 minutes, 284 minutes of user time) alone on the machine: the
  spec check 1950 s, the two faults 599 s. By its run folders' file times the spec
  check ran about 250 minutes of single-core runs (loft 86, start-up 56, model 26,
  ripple 22, conv 16, switching 13, vb_bias_block 10, vbloop 9, twotone 7,
  lo_buffer_block 6), packed within 1.1 minutes of the ideal on 8 cores, with the
  start-up runs and the two-tone last. Two cuts were tried against their long runs at
  ss_cold and fs_cold (signoff sim on a copy of that commit with the one deck changed,
  2026-12-26; the long runs are that CI run's). The loft
  deck at 120 ns in place of 160 ns read 7.04 and 7.69 mV on its worst seed against
  5.80 and 6.63 mV, so the feedthrough has not settled by 120 ns and the deck stays at
  160 ns. The start-up deck's ramped run at 1300 ns in place of 1500 ns gave the same
  settle times, moved the overshoot by 0.004 points and the end-state figures by at
  most 0.004 % and 0.004 dB, so it runs 1300 ns now, and the two-tone row comes first
  among the project's rows so that it starts before the short block benches. With both,
  a clean clone of commit 59b8cc2 took 2480 s (41 minutes, 264 minutes of user time)
  alone on the machine: the spec check 1736 s, the two faults 624 s. That is within the
  43 minutes that CI took on four corners, but not the 30 minute aim or 3 hours of one
  core. Open, listed as ci_time.

  .ci/run now ends with each bench's single-core time and their sum, read from the
  file times of signoff's run folders (benches/bench_times.py, also `make times`). On
  the clean-clone run of commit 96fcfe5, which took 2870 s (48 minutes, 293 minutes of
  user time) with a niced `make plots` beside it, the spec check took 1907 s and the
  two faults 958 s. The run stopped there, before signoff/quad.toml and the unit
  tests, because the width fault's row now misses on the clean design (signoff/pending
  lists it), so its .ci/run printed no table. From its run folders the table reads, in
  minutes of one core:

  ===========================  =====  =======
  bench (check)                runs   minutes
  ===========================  =====  =======
  loft                         80     84.0
  startup                      5      51.6
  model (width fault)          5      39.0
  model                        5      36.3
  ripple                       5      22.9
  conv                         5      15.5
  switching                    5      14.0
  vb_bias_block                5      9.5
  vbloop (Miller fault)        5      8.3
  vbloop                       5      8.2
  lo_buffer_block              5      6.0
  three short benches          15     1.0
  sum                                 296.4
  ===========================  =====  =======

  The clean-clone run of commit 84eb57a (documents and signoff/pending changed) ran
  .ci/run to its end in 3270 s (54 minutes, 307 minutes of user time) alone on the
  machine, with the spec check 1918 s and the two faults 1058 s, and printed the table
  summing to 303.6 minutes: loft 78.9, start-up 54.8, the width fault's model benches
  43.1, model 37.4, ripple 22.6, switching 15.1, conv 14.8, vb_bias_block 10.4, the
  Miller fault's vbloop 9.6, vbloop 8.5, lo_buffer_block 7.3 and the four short benches
  1.1. Between the two runs the same benches differ by up to 4 minutes.

  The model bench grew by about 9 minutes in each of its two appearances, because it
  now runs the transistor two-tone at ss_cold and fs_cold (9 to 10 minutes a run there
  against 5 to 6 elsewhere), while the twotone bench's 7.2 minutes left CI. The same
  table for the clean-clone run of commit f520ac6, before these changes, summed to
  275.6 minutes (loft 79.5, start-up 49.2, the model benches 27.7 and 26.9).

  Each deck was cut short on the f520ac6 run's own waveforms at ss_cold and fs_cold, which
  gives the figures of a shorter run to within its time steps. No cut holds its
  figures:

  - loft, 160 ns: ending at 120 ns the worst seed reads 7.04 and 7.69 mV against 5.80
    and 6.63 mV, and at 100 ns 8.30 and 8.78 mV. Taking out a straight line or folding
    the window onto the LO period leaves 0.4 to 0.8 mV of the gap at 120 ns, so the
    feedthrough itself is still settling, not only the IF level.
  - ripple, 500 ns: the window ending at 400 ns reads 39.29 and 38.37 dB against 39.44
    and 38.42 dB, at 450 ns 39.62 and 38.47 dB. The figure still wanders by 0.2 dB at
    ss_cold.
  - conv, 240 ns: ending at 200 ns it reads 10.61 and 11.10 dB against 10.52 and
    11.06 dB. The gain is still falling, by 0.09 dB at ss_cold in the last 40 ns, so
    240 ns reads it slightly high and is kept.
  - the transistor two-tone, 600 ns: 500 ns reads -4.05 and -4.22 dBm against -4.13
    and -4.25 dBm (doc/twotone.rst).

  The start-up deck was shortened from 1500 to 1300 ns before (above), and its 1000 ns
  settle limit needs the rest. ci_time stays open with the table.

Open rows
---------

Every row that still misses is in signoff/pending with its best figure, here from the
sign-off run named in the README, section Results, at its worst corners. The entries
above hold the attempts behind each one.

=====================  ===========================================  ==========================
row                    best figure (extracted quad, CI corners)     attempts above
=====================  ===========================================  ==========================
supply_sidebands       36.3 dB at ss_hot, 38.4 dB at fs_cold,       Supply sidebands from the
                       39.4 dB at ss_cold                           pulse timing, Pass device
                                                                    above the oxide rating,
                                                                    Supply sidebands with the
                                                                    kicked pull-up, Split
                                                                    gate bias, Supply split
                                                                    of the kicked pull-up,
                                                                    Trials for the slow and
                                                                    skew corners, The gate
                                                                    switch as built
vb_startup_overshoot   26.9 % at fs_cold, 25.6 % at ss_cold,        Start-up overshoot,
                       21.5 % at ff_cold                            Overshoot and the fs_cold
                                                                    window
gate_rise              never within 10 mV of VB at ss_hot,          Kicked PMOS pull-up too
                       ss_cold and fs_cold (622 to 634 ps);         weak, Pass device above
                       238 ps at tt                                 the oxide rating, Gate
                                                                    coupling after the
                                                                    change, Trials for the
                                                                    slow and skew corners,
                                                                    The gate switch as built
gate_fall              222 ps at ss_cold, 216 ps at ss_hot          Slow gate fall
gate_coupling          -2.93 dB at tt, -3.33 dB at ff_cold          Gate coupling after the
                                                                    change, The gate switch
                                                                    as built
lo_delay_slow          61.1 ps at ss_cold                           Input stage in weak
                                                                    inversion, Split gate bias
lo_delay_supply        2.59 ps for 20 mV at ss_cold                 Split gate bias
iip3_transistor        -4.13 dBm at ss_cold, -4.25 dBm at fs_cold,  IIP3 below the
                       transistor two-tone at -25 dBm a tone        specification at ss_cold,
                                                                    Trials for the slow and
                                                                    skew corners
iip3_model             -4.27 dBm at fs_cold, -4.22 dBm at ss_cold,  Gate node linear in the
                       -3.22 dBm at ss_hot, the model now within    model, and the entries of
                       0.1 dB of the transistors                    iip3_transistor
width fault            nothing to catch while iip3_model misses     A planted slip with
                                                                    nothing left to catch
follower_gate_window   0.140 V stopped, 0.136 V running at fs_cold  Follower gate window,
                                                                    Overshoot and the fs_cold
                                                                    window
lo_delay_supply        2.06 ps for 20 mV at fs_cold                 Split gate bias
_corners
=====================  ===========================================  ==========================
