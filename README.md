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

Schematic simulation, every block as transistors. "Run" names the sign-off run of
2026-12-24 (`signoff run signoff/ebemix.toml`, commit "README, design review
rows, pending list and the tt target over every bench", on a clean clone, 1828 s of
spec checks on 8 cores); LO feedthrough is
the worst of 16 fixed mismatch seeds at each corner.

| row (specification) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| conversion gain, dB | at least 5 | 9.48 | 6.11 | 7.50 | 10.84 | met |
| supply power, mW | at most 12 | 5.85 | – | – | – | met (tt only) |
| LO feedthrough, mV, worst of 16 seeds | at most 10 | 4.92 | 3.50 | 4.75 | 6.11 | met |
| supply sideband rejection, dB | at least 40 | 31.9 | 26.9 | 25.2 | 37.3 | **not met**, pending |
| — its AM part, dB | | 36.0 | 29.5 | 27.2 | 43.1 | printed |
| — its PM part, dB | | 34.8 | 30.9 | 29.8 | 39.1 | printed |
| VB loop phase margin, deg, worst LO state | at least 50 | 86.2 | 86.0 | 88.3 | 89.1 | met |
| VB start-up settle, ns | at most 1000 | 240 | 320 | 460 | 180 | met |
| VB start-up overshoot, % | at most 10 | 16.5 | 8.1 | 8.5 | 23.8 | **not met**, pending |
| IF start-up settle, ns | at most 1000 | 130 | 130 | 350 | 120 | met |
| DSB noise figure, dB (stretch) | at most 13 | 11.5 | 11.0 | 9.9 | 12.9 | met |
| IIP3 and model agreement | see specification | – | – | – | – | model not built, pending |

Design rows of the project's own configuration, worst corner of the same run: start-up
ends within 0.52 % of the steady VB and 0.07 dB of the steady IF (both met); follower
gate window 0.052 V stopped and 0.065 V running against 0.15 V (not met); source
headroom 0.39 V in the IF buffer and 0.55 V on the VB source (met), amplifier tail
0.139 V at ss_cold against 0.15 V (not met); gate rise 621 to 627 ps against 200 ps and
gate fall 114 to 278 ps against 100 ps (not met, see "The gate node"); gate coupling
-1.84 dB against -1.94 dB (met); LO edges at most 42 ps and duty 49.7 to 50.2 % (met);
LO chain delay 174 ps and 6.5 ps per 20 mV of VDD at ss_cold against 60 ps and 2 ps
(not met).

Figures that miss a limit or a design budget are listed with their reasons in
signoff/pending. The LPTV model, the core's layout and the planted faults are not
built yet.

## The gate node

A plain inverter with its pull-up on VB cannot charge the 0.9 pF gate node in time,
because its PMOS has only VB - abs(VTP) of overdrive, and at ss_cold none at all. Each LO
inverter in the quad is still the published one, an NMOS pull-down and a PMOS pull-up
from VB with its n-well on VB, but the pull-up's gate is a node K of its own instead of
the LO. A kick driver, an inverter from the opposite LO phase, falls at the start of each
on half and kicks K to between -0.5 and -0.8 V through a 0.38 pF cmim, so the pull-up
charges the gate with 0.9 to 1.2 V of V_SG. K decays back to VSS through a 0.3 kOhm rppd
within 100 to 150 ps, and from then on the pull-up is the weak inverter PMOS (V_SG = VB)
that holds the gate near VB while the RF couples onto it through its 0.72 pF capacitor.
K may go below VSS because it touches only a poly gate, a cmim plate and an rppd body.
The largest gate voltage of any core device stays within the 1.32 V that the supply can
reach (rows device_oxide_rating, nplus_junction_rating and pplus_junction_rating).

This is a change from the published circuit (Design and Simulation of CMOS Active
Mixers, chapter 5), whose LO inverters drive their pull-ups from the LO. Two more
changes follow from it. The kick's amplitude follows VDD, so the instant at which the
pull-up turns weak and the level it leaves on the gate move with the supply; at ss_cold,
where the weak pull-up cannot finish the charge, that is the main sideband path after
the LO buffer (doc/design_notes.rst, "Supply sidebands with the kicked pull-up"). And
the replica in vb_bias sees VB on its gate, while the core's gates settle a few mV away
from it (switching bench, plateau_mv).

## Set-up

The project needs ngspice 45 and KLayout with the IHP SG13G2 PDK under `PDK_ROOT`,
Python 3 with NumPy, pytest and the klayout module, and signoff, the sign-off command installed on the design machines.
signoff runs the benches at every corner and holds each figure to the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in signoff/pending.

| command | what it does |
|---|---|
| `make` | runs every bench of the mixer at tt and prints its figures |
| `make test` | CI: the quad's GDS and its two-rule check, `signoff run` on every configuration in signoff/, then the unit tests |
| `make crossings` | the crossings, once outside CI (doc/crossings.rst) |
| `make picture` | doc/quad_layout.png from the GDS |

`.ci/run` installs what CI needs and calls `make test`.

## Benches

Every bench drives the RF and the LO from 100 ohm differential sources (two 50 ohm
halves): RF 900 MHz at -40 dBm available, LO 800 MHz at 0 dBm available, as sines. IREF
is 50 uA from the bench, TRIM2..0 are held at 100, and 1 pF sits between IFP and IFN. All
tones are harmonics of 100 MHz, so a window of whole 10 ns periods gives exact DFT bins.

| bench | deck | figures |
|---|---|---|
| conv | benches/conv.sp | conversion gain over the last 40 ns of 240 ns, supply power |
| loft | benches/loft.sp | LO feedthrough, RF source at zero, last 20 ns of 160 ns |
| ripple | benches/ripple.sp | sideband rejection for 20 mV at 10 MHz on VDD, with its AM and PM parts |
| vbloop | benches/vbloop.sp | VB loop phase margin, LO frozen in each state and stopped, and the follower's inner loop |
| startup | benches/startup.sp | VB and IF settling after a 100 ns VDD ramp, against a run started in steady state |
| noise | benches/noise.sp | DSB noise figure, an estimate from .noise with the quad frozen in each state |
| gainterms | benches/gainterms.sp | gain budget terms with the quad frozen |
| switching | benches/switching.sp | switching term from the running gates, gate rise and fall, their shifts for 20 mV more VDD, and the core's device ratings |
| quad | benches/quad.sp | RF to gate coupling of the drawn quad, its four gates' spread (signoff/quad.toml) |
| *_block | benches/blocks/*.sp | each block alone with its neighbours' loads |

benches/measure.py turns the waveforms that the decks write into figures, and
benches/ratings.py rates every transistor of the core from the switching bench's node
voltages and the netlists of the run, schematic or extracted. tests/ checks both on
signals with known answers. layout/check_rules.py is the specification's own check of
LU.b and the wide-metal spacing on the quad's GDS, tested on small drawn cases that
tests/cases/make_cases.py builds; the PDK's DRC deck runs the same rules in signoff.

The planted faults are patches that signoff applies to a copy of the project:
tests/faults/miller_compensation.patch (fails vb_phase_margin) and
tests/faults/quad_wiring.patch (fails the quad's LVS).

## Documents

doc/design_review.rst holds the design review's findings and what covers each.
doc/design_notes.rst records each design failure met so far, with its cause and fix.
doc/crossings.rst records the crossings run. doc/quad_layout.png shows the drawn quad
(drawn by doc/quad_layout.py).
