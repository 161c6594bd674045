# Ebemix

Ebemix is a double-balanced switched-transconductor down-conversion mixer for IHP
SG13G2. It converts a 900 MHz RF signal to a 100 MHz IF with an 800 MHz LO from a
1.2 V supply, for the receive path of a sensor-node chip whose logic shares that
supply. A Gilbert cell stacks its LO switches on the transconductors and runs out of
headroom at 1.2 V. Here four NMOS transconductors sit directly on ground with rppd loads
above them, and the LO does not steer current: LO inverters switch each
transconductor's gate between ground and a bias rail VB, and the RF is AC-coupled onto
the same gates. The gain follows VB, so VB comes from a replica loop referenced to a
bench current, and its supply rejection sets the sidebands around the IF.

Every block is hand-written SPICE on sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. The
quad (the transconductors, their LO inverters, the RF coupling capacitors and the loads)
is drawn with the PDK's PCells by layout/quad.py, and every mixer bench simulates its
extraction. The other blocks are schematics with estimated wire capacitance.

## Block diagram

```
 LOP,LON ──► lo_buffer ──LOA,LOB (0..VDD)──► ┌───────────── core ─────────────┐
 (100 Ω diff,   self-biased inverters         │ 2 kick drivers (KA, KB)        │
  0 dBm)                                      │ ┌──────── quad (drawn) ──────┐ │
                                              │ │ 4 LO inverters on VB, each │ │
 RFP,RFN ──(pins)──────────────────────────►  │ │  pull-up kicked below VSS  │ │─IFPC,IFNC─► if_buffer ─► IFP,IFN
 (100 Ω diff, -40 dBm)                        │ │ cmim RF coupling → G1..G4  │ │ cmim-coupled   (1 pF diff load)
                                              │ │ M1..M4 NMOS, rppd loads    │ │ PMOS followers
                                              │ └────────────────────────────┘ │
                                              │ IF pole capacitors             │
                                              └──────────────▲─────────────────┘   ▲ VGB, PBIAS
 IREF (50 µA) ─► vb_bias: mirrors + trim, replica, two-stage Miller ──VB────────────┘
 TRIM2..0 (100)          amp, flipped-voltage follower, cmim reservoir on VB
```

| block | file | what it does |
|---|---|---|
| lo_buffer | cells/lo_buffer.sp | per phase an input stage and a driver, each with its NMOS and PMOS gates coupled and biased apart, the input NMOS self-biased from its output by an rppd |
| core | cells/core.sp | the two kick drivers and the IF pole capacitors around the quad (schematic parent, included by every deck) |
| quad | cells/quad.sp, layout/quad.py | four LO inverters on VB with kicked pull-ups, RF coupling, transconductors M1..M4 and rppd loads; the drawn leaf cell |
| vb_bias | cells/vb_bias.sp | IREF mirrors with the trim, replica transconductor, two-stage Miller amplifier, flipped-voltage follower on VB (a 12.5 uA PMOS follower and an NMOS shunt), power-on hold of the follower gate, 54 pF reservoir, PBIAS and VGB |
| if_buffer | cells/if_buffer.sp | cmim-coupled PMOS source followers biased from VGB |
| ebemix | cells/ebemix.sp | top level, instances only |

Top ports, in this order: `ebemix VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM2 TRIM1 TRIM0`.

## Results

Every locked row runs on the extracted quad, with the other blocks as schematics, so each
corner column below is an extracted figure. The figures come from `.ci/run` on a clean
clone of commit 96fcfe5 ("Model held to the transistors' intercept ...", 2026-12-26)
with an empty HOME, which writes them to build/signoff/ebemix/spec/values.csv and to
each bench's run folder there. That run stopped at the faults check, after its spec
check, because the width fault's row now misses on the clean design and was not yet
listed as pending; the clean-clone run of commit 84eb57a (documents and pending list
changed) wrote the same values.csv and printed figures and ended green. The circuit is
that of commit "Gate switch built as the second cut: 0.36 pF coupling, ..." (674b626),
which later commits do not change. The first cut's
column is its own sign-off run of 2026-12-24 (schematic, NMOS pass kicked above VDD), at
its worst corner. LO feedthrough is the worst of 16 fixed mismatch seeds at each corner.

| row (specification) | limit | tt, extracted | ss_hot, extracted | ss_cold, extracted | ff_cold, extracted | fs_cold, extracted | first cut, worst | status |
|---|---|---|---|---|---|---|---|---|
| conversion gain, dB | at least 5 | 8.57 | 8.88 | 10.52 | 9.10 | 11.06 | 6.11 | met |
| supply power, mW | at most 12 | 9.06 | – | – | – | – | 5.85 | met (tt only) |
| LO feedthrough, mV, worst of 16 seeds | at most 10 | 3.69 | 5.36 | 5.80 | 3.90 | 6.63 | 6.11 | met |
| supply sideband rejection, dB | at least 40 | 45.0 | 36.3 | 39.4 | 41.7 | 38.4 | 25.2 | **not met**, pending |
| its AM part, dB | | 47.3 | 43.3 | 46.8 | 45.5 | 43.9 | 27.2 | printed |
| its PM part, dB | | 50.8 | 39.0 | 44.3 | 46.7 | 43.8 | 29.8 | printed |
| VB's 10 MHz tone, mV | | 0.89 | 0.49 | 1.13 | 0.55 | 0.93 | – | printed |
| gain slope against VB, dB/V | | 1.6 | 21.6 | 4.0 | 1.3 | 21.8 | – | printed |
| VB loop phase margin, deg, worst LO state | at least 50 | 66.0 | 68.2 | 79.3 | 65.0 | 74.4 | 86.0 | met |
| VB start-up settle, ns | at most 1000 | 620 | 730 | 850 | 530 | 700 | 460 | met |
| VB start-up overshoot, % | at most 10 | 14.0 | 6.9 | 25.6 | 21.5 | 26.9 | 23.8 | **not met**, pending |
| IF start-up settle, ns | at most 1000 | 490 | 590 | 750 | 430 | 580 | 350 | met |
| DSB noise figure, dB (stretch) | at most 13 | 25.9 | 25.1 | 23.3 | 26.7 | 20.4 | 12.9 | not met, stretch |
| input IIP3, dBm, model | at least -3 | -1.51 | -3.22 | -4.22 | -2.04 | -4.27 | – | **not met**, pending |
| IIP3, dBm, model (stretch) | at least 3 | -1.51 | -3.22 | -4.22 | -2.04 | -4.27 | – | not met, stretch |
| model's gain against the transistors, dB | at most 0.5 | 0.13 | 0.03 | 0.03 | 0.15 | 0.04 | – | met |
| IIP3, dBm, transistor two-tone at -25 dBm a tone (model bench) | at least -3 (ss_cold, fs_cold; project row) | – | – | -4.13 | – | -4.25 | – | **not met**, pending |
| model's intercept less the transistors', dB | -1.5 to +0.5 (ss_cold, fs_cold; project row) | – | – | -0.09 | – | -0.02 | – | met |

The noise figure is an estimate from .noise with the quad frozen, and with the LO
frozen the kicked pull-up sits in its held state, a channel that the first cut's pass
device did not have on the gate node; it is a stretch row and gates nothing. The
pull-ups of the on-gates are its three largest contributors at every corner (the
datasheet, section Performance). The model bench runs the transistor two-tone at
ss_cold and fs_cold with the model's tones, level and window; `make twotone` gives the
same figures and -1.51 dBm at tt (doc/twotone.rst). With its gate node nonlinear the
model reads the transistors within 0.1 dB, so the specification's IIP3 row now misses
at ss_hot, ss_cold and fs_cold with the circuit.

Design rows of the project's own configuration, same run:

| row | limit | tt, extracted | ss_hot, extracted | ss_cold, extracted | ff_cold, extracted | fs_cold, extracted | status |
|---|---|---|---|---|---|---|---|
| largest oxide voltage in the core block (the quad and its kick drivers), V | at most 1.32 | 1.188 | 1.071 | 1.152 | 1.310 | 1.101 | met |
| lowest n+ diffusion, V | at least -0.3 | -0.056 | -0.057 | -0.063 | -0.035 | -0.073 | met |
| highest p+ over its n-well, V | at most 0.3 | 0.009 | 0.000 | 0.000 | 0.022 | 0.008 | met |
| follower gate window, LO stopped / running, V | at least 0.15 | 0.236 / 0.233 | 0.294 / 0.292 | 0.193 / 0.189 | 0.184 / 0.180 | 0.140 / 0.136 | **not met** at fs_cold |
| VB inner loop phase margin, deg | at least 50 | 101.7 | 102.2 | 100.5 | 101.0 | 100.4 | met |
| amplifier tail V_SD, V | at least 0.15 | 0.231 | 0.261 | 0.179 | 0.204 | 0.169 | met |
| gate rise to VB - 10 mV, ps | at most 200 | 238 | 622 | 634 | 103 | 624 | **not met** |
| gate fall to 50 mV, ps | at most 100 | 135 | 216 | 222 | 93 | 150 | **not met** |
| RF to gate coupling, dB | at least -1.94 | -2.93 | -2.65 | -2.67 | -3.33 | -2.89 | **not met** |
| gate hold x at 900 MHz (row gate_hold, see below) | at least 2.5 | 4.92 | 5.63 | 6.72 | 4.27 | 9.16 | met |
| LO chain delay, ps | at most 60 (ss_cold) | 30.2 | 57.7 | 61.1 | 5.6 | 41.9 | **not met** at ss_cold |
| LO delay for +20 mV, ps | at most 2 | 1.30 | 1.97 | 2.59 | 1.05 | 2.06 | **not met** at ss_cold and fs_cold |
| LOA and LOB swing (LO output stress), V | at most 1.32 | 1.187 | 1.070 | 1.075 | 1.308 | 1.070 | met |
| LO buffer power, mW | at most 3 (tt) | 2.96 | – | – | – | – | met |

With the quad frozen and the pull-up held, the gainterms bench
reads the RF pins to the on gate at 900 MHz as H and prints x = Re(H) / Im(H), the gate
node's susceptance over its conductance to AC ground, x = w R C_node; at least 2.5 keeps
the hold's loss of gain, 20 log(x / sqrt(1 + x^2)), under 0.65 dB. At the skew
crossings it reads 3.42 (sf_hot), 3.44 (sf_cold) and 3.73 (ff_hot_low), from `signoff
sim crossings/ebemix.toml gainterms`.

At ss_hot, ss_cold and fs_cold the gate stops 48, 16 and 25 mV short of VB, so it never
reaches VB - 10 mV and the bench counts the whole half period as its rise. The
switching bench also prints, for 20 mV more VDD, the mean gate-edge shift (-4.0 ps at
tt, -6.5 ps at ss_hot, -7.5 ps at ss_cold, -2.5 ps at ff_cold, -5.6 ps at fs_cold), the
release shift (-3.1, -3.9, -4.9, -2.3, -4.1 ps) and the plateau shift (0.9, 7.9, 4.2,
0.1, 4.8 mV). The PM part sets the sidebands at ss_hot, and the two parts are even at
fs_cold. VB's own path is small at every corner: at fs_cold its 0.93 mV tone times the
gain's slope against VB (21.8 dB/V) is 0.020 dB of gain swing, an AM sideband near
-59 dB against the measured AM part of 43.9 dB. The model's supply term, built from
block runs, gives 47.3, 36.1, 39.5, 42.0 and 38.9 dB at tt, ss_hot, ss_cold, ff_cold
and fs_cold, within 0.6 dB of these figures except at tt (2.3 dB high).

Before the gate switch was rebuilt the sidebands read 27.9 to 31.7 dB at the slow
corners. The rebuild, its trials and its supply split are in the design notes
("Supply split of the kicked pull-up", "Trials for the slow and skew corners" and "The
gate switch as built"), and the design review holds two readings of it, one before the
build and one of the built netlists.

The quad alone (`signoff run signoff/quad.toml`) is DRC clean and matches its schematic
in LVS, with 9324 um2 of area; its own row, the spread of the four gates' RF coupling,
is within 0.1 dB. The crossings are in doc/crossings.rst. Figures that miss a limit or a
design budget are listed with their reasons in signoff/pending. The datasheet,
doc/datasheet.rst, gathers these figures with the model's, the transistor two-tone and
the plots.

## The gate node

A plain inverter with its pull-up on VB cannot charge the gate node in time, because its
PMOS has only VB - abs(VTP) of overdrive, and at ss_cold none at all. Each LO inverter
in the quad is still the published one, an 8 um NMOS pull-down and a 32 um PMOS pull-up
from VB with its n-well on VB, but the pull-up's gate is a node K of its own instead of
the LO. A kick driver, an inverter from the opposite LO phase, falls at the start of each
on half and kicks K below VSS through a 0.21 pF cmim, so the pull-up charges the gate
with VB plus most of VDD of V_SG. K then decays through a 0.5 kOhm rppd (about 180 ps)
to a rest level REST, and from then on the pull-up holds the gate near VB while the RF
couples onto it through its 0.36 pF cmim. K may go below VSS because it touches only a
poly gate, a cmim plate and an rppd body.

REST sits one replica V_SG below VB. A 16 um PMOS diode from VB feeds an NMOS sink whose
gate is VB, so where VB is above abs(VTP) (sf_hot, ss_hot) the held pull-ups carry a
fixed current density and their hold does not shunt the RF, and where VB is near or
below abs(VTP) (the cold corners) REST stays within a few mV of VSS. The kick currents
return through a node KRETURN with 2.6 pF to VB, joined to REST through 9 kOhm, so that
the replica does not see the kick ripple and rectify it into a rest level that follows
VDD. The largest gate voltage of any device of the core block (the quad and its kick
drivers) stays within the 1.32 V that the supply can reach (rows device_oxide_rating,
nplus_junction_rating and pplus_junction_rating), with 10 mV of margin at ff_cold.

This is a change from the published circuit (Design and Simulation of CMOS Active
Mixers, chapter 5), whose LO inverters drive their pull-ups from the LO. The kick's depth
still follows VDD, and the drawn quad's wiring on K (about 25 fF a node) divides it, so
at the slow corners the gate stops short of VB and the edge and the held level move with
the supply. That is the PM and AM part of the sidebands that remain.

## The model

model/ebemix.sv is a real-number SystemVerilog model of the mixer that Icarus runs with
a 1 ps step, and model/ebemix_bench.sv drives it with one or two RF tones and an
optional supply tone. It is periodically time-varying around the running circuit, and
nonlinear where the transistors are. Each gate node holds a charge q for a departure v
from its running gate V0(t), with

    q = C(t) (v + a1(t) v^2 / 2 + a2(t) v^3 / 3)
    dq/dt = C_c dv_rf/dt - g_sw(t) v - s2(t) v^2 - s3(t) v^3

where C_c is the RF coupling capacitor, C(t) the gate node's capacitance and a1, a2 its
relative slopes against the gate voltage, and g_sw(t), s2(t) and s3(t) the pull-up's and
pull-down's current in the gate's departure, all along the running LO period. The gate's
departure u from its running waveform, that RF charge plus the shares of VB's and VDD's
ripple that reach it, drives the transconductor as

    i = g1(t) u + g2(t) u^2 + g3(t) u^3 + gds(t) dv_d + gds2(t) dv_d^2 + g1d(t) u dv_d

with coefficients taken along the running gate waveform, so they sweep through weak
inversion at each edge. The IF nodes are the loads and the IF capacitance as a common
and a differential RC, the LO feedthrough rides on them as the running circuit's own
IF waveform, and the buffer is a gain with one pole. The supply moves VB (a gain and a
lead), the LO edges (the LO phases' delay), and the gates' edges, plateaus and
releases beyond that (the kick drivers), and it reaches the drains through the loads.

model/model.py is the command bench `model`. At each corner it simulates the blocks
through signoff's header and netlist, the drawn quad extracted: the running mixer with
the RF at zero, whose VDD steps 20 mV up for its last 10 ns, the quad's DC transfer at
nine drain levels and its loads' I-V, copies of the pull-up and pull-down over gate and
drain, an AC sweep of the extracted quad over VB with one phase held on (the gate
node's capacitance against the gate voltage, model/gate_node.sp), small-signal runs
with the LO held in each state (RF pins to gates, the IF nodes, the buffer and VB
against VDD), and the buffer under a two-tone. model/fit.py turns these into the
model's parameters. The model then runs for its conversion gain (-40 dBm), a two-tone
at -25 dBm a tone (900 and 910 MHz, products at 90 and 120 MHz IF, a 100 ns window) and
the 20 mV supply tone. A fresh transistor run of the whole mixer gives the conversion
gain that the model is compared with, and at ss_cold and fs_cold a transistor two-tone
with the same tones, level and window gives the intercept (iip3_transistor_dbm) and
the model's error against it (iip3_err_db). No figure of the whole circuit is fitted
into the model. model/twotone.py computes the intercept, referred to the 100 ohm
source's available power per tone, for both and for `make twotone`'s record.

Beside its two rows the bench prints the model's sidebands for the ripple bench's tone
and held_sample_db, the gain that the RF sample held at each pull-up release adds: the
model run again with the switches' conductance set to zero, so that each gate carries
its coupled RF throughout, loses that much gain. The model's gain agrees with the
transistors at every corner, and its intercept lies within 0.1 dB of the transistor
two-tone at ss_cold and fs_cold (and at tt, `make twotone`). Before its gate node was
made nonlinear it read 2.5 to 3.5 dB high (Design notes, "Gate node linear in the
model"). Its sideband rejection lies within 0.6 dB of the ripple bench's at four
corners (2.3 dB high at tt) but splits into AM and PM parts unlike the transistors'.

## Set-up

The project needs ngspice 45, KLayout and Icarus Verilog with the IHP SG13G2 PDK under
`PDK_ROOT`, Python 3 with NumPy, pytest and the klayout module (matplotlib too for `make
plots`), and signoff, the sign-off command installed on the design machines.
signoff runs the benches at every corner and holds each figure to the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in signoff/pending.

| command | what it does |
|---|---|
| `make` | runs every bench of the mixer at tt and prints its figures |
| `make test` | CI: the quad's GDS and its two-rule check, `signoff run` on every configuration in signoff/, then the unit tests |
| `make crossings` | the crossings, once outside CI (doc/crossings.rst) |
| `make picture` | doc/quad_layout.png from the GDS |
| `make split` | the supply split at ss_cold and fs_cold, once outside CI (design notes) |
| `make twotone` | the transistor two-tone at tt, ss_cold and fs_cold, once outside CI (doc/twotone.rst) |
| `make plots` | the datasheet's plots and the runs they draw from (after `make twotone`) |
| `make times` | each bench's single-core run time in the last sign-off run, and their sum (.ci/run prints it) |

`.ci/run` installs what CI needs and calls `make test`.

## Benches

Every bench drives the RF and the LO from 100 ohm differential sources (two 50 ohm
halves): RF 900 MHz at -40 dBm available, LO 800 MHz at 0 dBm available, as sines. IREF
is 50 uA from the bench, TRIM2..0 are held at 100 (conv's second run sets 111), and 1 pF sits between IFP and IFN. All
tones are harmonics of 100 MHz, so a window of whole 10 ns periods gives exact DFT bins.

| bench | deck | figures |
|---|---|---|
| conv | benches/conv.sp | conversion gain over the last 40 ns of 240 ns, supply power, and the gain's slope against VB from a second run at trim code 111 |
| loft | benches/loft.sp | LO feedthrough, RF source at zero, last 20 ns of 160 ns |
| ripple | benches/ripple.sp | sideband rejection for 20 mV at 10 MHz on VDD, with its AM and PM parts and VB's 10 MHz tone, last 100 ns of 500 ns |
| vbloop | benches/vbloop.sp | VB loop phase margin, LO frozen in each state and stopped, and the follower's inner loop |
| startup | benches/startup.sp | VB and IF settling after a 100 ns VDD ramp, against a run started in steady state |
| noise | benches/noise.sp | DSB noise figure, an estimate from .noise with the quad frozen in each state |
| gainterms | benches/gainterms.sp | gain budget terms with the quad frozen, and the on gate node's hold x at 900 MHz |
| switching | benches/switching.sp | switching term from the running gates, gate rise and fall, their shifts for 20 mV more VDD, and the device ratings of the core block (the quad and its kick drivers) |
| quad | benches/quad.sp | RF to gate coupling of the drawn quad, its four gates' spread (signoff/quad.toml) |
| model | model/model.py | the model's IIP3 and its conversion gain against a fresh transistor run, at ss_cold and fs_cold the transistor two-tone and the model's intercept error, with the model's sidebands and the share of the gain that the held RF sample gives (see The model) |
| split | benches/split.sp | the ripple bench with one supply a block and the tone on the chosen ones; recorded by `make split`, no row |
| twotone | benches/twotone.sp | transistor two-tone at 900 and 910 MHz, IIP3 over the last 100 ns of 600 ns; no row, `make twotone` records two levels |
| *_block | benches/blocks/*.sp | each block alone with its neighbours' loads |

benches/ebemix.benches.toml lists the cells and benches, and both signoff/ebemix.toml
and crossings/ebemix.toml include it. benches/measure.py turns the waveforms that the
decks write into figures. Its command `ratings` (benches/ratings.py) rates every
transistor of the core block (the quad and its kick drivers) from the switching bench's
node voltages and the netlists of the run, schematic or extracted. tests/ checks both on
signals with known answers. layout/check_rules.py is the specification's own check of
LU.b and the wide-metal spacing on the quad's GDS, tested on small drawn cases that
tests/cases/make_cases.py builds; the PDK's DRC deck runs the same rules in signoff.

The planted faults are patches that signoff applies to a copy of the project:
tests/faults/miller_compensation.patch (fails vb_phase_margin),
tests/faults/transconductor_width.patch (the quad's transconductors drawn 1.5 times too wide,
planted against iip3_model) and tests/faults/quad_wiring.patch (fails the quad's LVS).
Since the model reads the transistors' intercept, iip3_model misses on the clean design
at ss_hot, ss_cold and fs_cold, so the width slip has nothing to catch and stands in
signoff/pending until the circuit meets that row.

## Documents

doc/design_review.rst holds the design review's findings and what covers each.
doc/design_notes.rst records each design failure met so far, with its cause and fix.
doc/datasheet.rst is the datasheet: pins, operating conditions, every row at every
corner with its source and run, the crossings and the two-tone record, and the changes
from the published circuit. Its plots are PNGs in doc/, each drawn by a script in
doc/plots/ (doc/quad_layout.py for the layout). doc/crossings.rst records the crossings
run and doc/twotone.rst the transistor two-tone.
