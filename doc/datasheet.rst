Ebemix datasheet
================

Ebemix is a double-balanced down-conversion mixer for IHP SG13G2. It converts a
900 MHz RF signal to a 100 MHz IF with an 800 MHz LO, from a 1.2 V supply that it may
share with logic. It is a switched-transconductor mixer. Four NMOS transconductors sit
on ground with rppd loads above them, LO inverters switch each transconductor's gate
between VSS and a bias rail VB, and the RF is AC-coupled onto the same gates. The
conversion gain follows VB, so VB comes from a replica loop referenced to the IREF
current, and a source-follower buffer drives the IF pins.

To use it, we apply the LO as a differential sine at LOP and LON and the RF at RFP and
RFN, feed 50 uA into IREF, and tie TRIM2 to VDD and TRIM1 and TRIM0 to VSS. The LO and
RF pins are AC-coupled inside, so no bias network is needed in front of them. The IF
comes out at IFP and IFN, 0.58 V above VSS at tt (the mean over conv's window in the CI
run named in section Performance), and is specified into 1 pF between the two pins. After a 100 ns supply ramp, VB and the IF settle within 1 us of
VDD reaching 90 % of its final value. The mixer has no logic and no enable.

Pins
----

The top cell is ``ebemix VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM2 TRIM1 TRIM0``.

========  =========  ===========================================================
pin       direction  use
========  =========  ===========================================================
VDD       supply     positive supply, which the chip's logic may share
VSS       supply     ground
RFP, RFN  input      differential RF. Each pin is two 0.72 pF cmim capacitors to
                     the transconductor gates and has no DC path. The testbenches
                     drive each pin from 50 ohm at 0 V DC.
LOP, LON  input      differential LO, AC-coupled into a self-biased buffer. Each
                     pin is two 0.38 pF cmim capacitors to the buffer's gates.
IFP, IFN  output     differential IF from PMOS source followers of 0.5 mA each
IREF      input      reference current, 50 uA into the pin, which is an NMOS diode
                     to VSS. The testbenches feed it from a current source at VDD.
TRIM2,    input      replica current trim, static CMOS levels. Every figure below
TRIM1,               is taken at code 100 (TRIM2 high). One step of TRIM0 moves the
TRIM0                replica current by 3.1 %, and code 000 is 12.5 % below 100.
========  =========  ===========================================================

The trim pins drive NMOS switch gates with no pull-up or pull-down inside, so they must
not be left open.

Operating conditions
--------------------

======================  ==================================================
condition               value
======================  ==================================================
supply VDD              1.08 to 1.32 V, 1.2 V nominal
temperature             -40 to 85 C
IREF                    50 uA
trim code               100
LO                      800 MHz sine, 0 dBm available from 100 ohm
                        differential
RF                      900 MHz, -40 dBm available from 100 ohm differential
IF load                 1 pF between IFP and IFN
======================  ==================================================

The five sign-off corners combine process, supply, temperature and passives as follows.

=======  =======  ======  ===========  =================
corner   process  VDD     temperature  rppd, cmim
=======  =======  ======  ===========  =================
tt       tt       1.20 V  27 C         typical
ss_hot   ss       1.08 V  85 C         wcs
ss_cold  ss       1.08 V  -40 C        wcs
ff_cold  ff       1.32 V  -40 C        bcs
fs_cold  fs       1.08 V  -40 C        typical
=======  =======  ======  ===========  =================

fs_cold joined the sign-off corners after the tables below were written, and they show
the other four. Its figures, from a later clean-clone run of the same circuit, are in
the README's Results. There the sidebands read 27.9 dB, the start-up overshoot 26.1 %
and the follower gate window 0.140 V, each worse than at any other corner, and the LO
feedthrough 9.95 mV on its worst seed.

Performance
-----------

Every figure in this section comes from ``.ci/run`` (``make test``, which runs
``signoff run`` on each configuration) on a clean clone of commit "Real-number model of
the mixer with its command bench, fit and tests; transistor two-tone record; a
transconductor-width fault that fails the model's IIP3; ripple reads a settled window;
datasheet with its plots" (bd2e8a3, 2026-12-25). The whole-mixer testbenches simulate the quad from its extracted layout and
the other blocks as schematics with estimated wire capacitance. signoff's table marks
every figure of this configuration "on the schematic", because three of its four cells
are simulated as schematics. The block testbenches simulate their block's schematic, and
the source column says what each one loads it with.

=============  =============================================================================
source         testbench and what it simulates
=============  =============================================================================
mixer          conv, loft, ripple, startup, switching or vbloop: the whole mixer, quad
               extracted
frozen         gainterms or noise: the whole mixer with the LO inputs of the quad held
               static in each phase, quad extracted
LO block       lo_buffer_block: the LO buffer's schematic, with the core (quad extracted) as
               its load on a separate supply and VB from an ideal 0.45 V source
VB block       vb_bias_block: the bias generator's schematic, with the quad's switched gate
               load modelled as a behavioural current source
IF block       if_buffer_block: the IF buffer's schematic, with the core's IF nodes modelled
               as 2 kOhm resistors, 0.25 pF capacitors and current sources
quad           quad: the extracted quad alone, with VB from an ideal 0.44 V source
=============  =============================================================================

The specification's rows follow. LO feedthrough is the worst of 16 fixed mismatch seeds
at each corner (sample 8 at ss_cold is the worst of all). Rows that are not met stand in
the project's list of open items with their reasons.

===============================  ============  =====  ======  =======  =======  ======  ====================
row                              limit         tt     ss_hot  ss_cold  ff_cold  source  status
===============================  ============  =====  ======  =======  =======  ======  ====================
conversion gain, dB              at least 5    8.57   9.45    12.05    8.47     mixer   met
conversion gain at tt alone, dB  at least 5    8.57                             mixer   met
LO feedthrough, mV peak diff.    at most 10    4.06   5.75    8.73     4.01     mixer   met
supply sideband rejection, dB    at least 40   44.21  31.74   30.23    46.65    mixer   **not met**, pending
VB loop phase margin, deg        at least 50   58.5   59.6    69.4     59.4     mixer   met
VB start-up settle, ns           at most 1000  640    790     900      540      mixer   met
VB start-up overshoot, %         at most 10    14.8   7.8     19.3     21.7     mixer   **not met**, pending
IF start-up settle, ns           at most 1000  550    520     800      470      mixer   met
supply power, mW                 at most 12    9.65                             mixer   met
DSB noise figure, dB (stretch)   at most 13    25.7   25.0    22.3     26.3     frozen  not met, stretch
===============================  ============  =====  ======  =======  =======  ======  ====================

The noise figure is an estimate from .noise with the quad frozen in each switch state
and averaged, because ngspice has no periodic noise analysis. With the LO frozen, the
pull-up of each on gate sits in its weak state (V_SG = VB), a channel on the gate node
that the first cut's NMOS pass device did not have. The row is a stretch aim and gates
nothing.

Three rows are judged on the real-number model (section Linearity and the model), whose
parameters the model bench fits from block simulations at the same corner, quad
extracted. Its conversion gain is compared with a fresh transistor run of the whole
mixer in the same bench.

===============================  ============  =====  ======  =======  =======  ======  ====================
row                              limit         tt     ss_hot  ss_cold  ff_cold  source  status
===============================  ============  =====  ======  =======  =======  ======  ====================
input IIP3, dBm                  at least -3   2.17   1.19    -1.78    3.23     model   met on the model
input IIP3, dBm (stretch)        at least 3    2.17   1.19    -1.78    3.23     model   not met, stretch
model against transistors, dB    at most 0.5   0.03   0.07    0.05     0.17     model   met
===============================  ============  =====  ======  =======  =======  ======  ====================

The model's IIP3 is optimistic. The transistor two-tone, outside CI, gives -0.36 dBm at
tt and -5.66 dBm at ss_cold (next section), so at ss_cold the circuit itself misses the
specification's -3 dBm although the row passes on the model.

The project adds its design rows, each guarding a case that the specification's
rows alone would pass. The LO chain delay is judged at ss_cold only and the LO buffer's
power at tt only.

===========================================  ==============  ======  ======  =======  =======  ========  ===============================
row                                          limit           tt      ss_hot  ss_cold  ff_cold  source    status
===========================================  ==============  ======  ======  =======  =======  ========  ===============================
VB at start-up end against steady state, %   at most 1       0.034   0.562   0.138    0.009    mixer     met
IF at start-up end against steady state, dB  at most 1       0.002   0.098   0.030    0.001    mixer     met
VB follower gate, LO stopped, V              at least 0.15   0.236   0.294   0.193    0.184    VB block  met
VB follower gate, LO running, V              at least 0.15   0.233   0.292   0.189    0.180    VB block  met
VB inner loop phase margin, deg              at least 50     90.0    88.8    71.8     93.5     mixer     met
IF buffer source V_SD, V                     at least 0.15   0.603   0.450   0.386    0.749    IF block  met
VB source V_SD, V                            at least 0.15   0.761   0.608   0.553    0.905    VB block  met
amplifier tail V_SD, V                       at least 0.15   0.231   0.261   0.179    0.204    VB block  met
gate rise to VB - 10 mV, ps                  at most 200     263     622     635      124      mixer     **not met**, pending
gate fall to 50 mV, ps                       at most 100     224     378     374      144      mixer     **not met**, pending
RF to gate coupling, dB                      at least -1.94  -2.21   -1.98   -1.83    -2.53    frozen    **not met**, pending
LOA and LOB rise 20-80 %, ps                 at most 50      45.9    47.8    41.7     46.9     LO block  met
LOA and LOB fall 20-80 %, ps                 at most 50      35.8    41.3    37.9     33.9     LO block  met
LOA duty cycle, %                            47 to 53        51.3    50.3    49.2     52.6     LO block  met
LO chain delay at ss_cold, ps                at most 60                      62.0              LO block  **not met**, pending
LO delay change for 20 mV more VDD, ps       at most 2       1.33    1.995   2.62     1.07     LO block  **not met** at ss_cold, pending
LO buffer power at tt, mW                    at most 3       2.96                              LO block  met
LO output stress, V                          at most 1.32    1.187   1.070   1.075    1.308    LO block  met
largest oxide voltage of a core device, V    at most 1.32    1.186   1.070   1.075    1.308    mixer     met
lowest n+ diffusion, V                       at least -0.3   -0.042  -0.045  -0.047   -0.029   mixer     met
highest p+ over its n-well, V                at most 0.3     0.043   0.000   0.030    0.038    mixer     met
spread of the four gates' RF coupling, dB    at most 0.1     0.024   0.031   0.030    0.020    quad      met
===========================================  ==============  ======  ======  =======  =======  ========  ===============================

The gate edges are slower than their design budgets, because the 0.9 pF gate node is
charged by the weak pull-up once the kick has decayed and discharged by an 8 um
pull-down. The conversion gain, which these budgets protect, is met at all four corners.

.. figure:: conversion_gain_corners.png

   Conversion gain at each corner, with the quad extracted, from the values.csv of the
   CI run of commit bd2e8a3 named above. Drawn by
   ``python3 doc/plots/conversion_gain_corners.py VALUES`` with that file as VALUES.

Conversion gain against frequency
---------------------------------

The mixer can be used a little away from its 900 MHz design point. With the LO kept at
800 MHz, the conversion gain at tt stays within 0.75 dB of its 8.60 dB peak for IFs
from 25 to 200 MHz, and above 100 MHz it falls with the core's IF pole near 300 MHz.

.. figure:: conversion_gain_frequency.png

   Conversion gain against RF frequency at tt, IF over RF at the pins over the last
   40 ns of each 240 ns run. From ``signoff sim signoff/ebemix.toml conv --corner tt
   --at rf_hz=825meg,850meg,875meg,900meg,925meg,950meg,975meg,1000meg -j 1 --out
   build/plots/conv_sweep`` on 2026-12-25, quad extracted, drawn by
   ``python3 doc/plots/conversion_gain_frequency.py build/plots/conv_sweep``. The run
   used commit 6dd2e95 with the RF frequency made a stimulus parameter (rf_hz), which
   was not yet committed. Its 900 MHz point equals the CI figure (8.57 dB). Other
   corners were not swept.

Supply rejection
----------------

A 20 mV, 10 MHz tone on VDD reaches the IF through the gain (VB, the kick amplitude and
the drains follow the supply) and through the phase (the LO buffer's delay, the kick
drivers' edges and the instant at which each pull-up lets go of its gate). The
specification asks for sidebands at 90 and 110 MHz at least 40 dB below the IF at every
corner. The row is met at tt and ff_cold and missed by 8 to 10 dB at the slow corners,
where the PM part sets it. The ripple testbench reads the last 100 ns of a 500 ns run,
after VB has settled from its operating point.

=======  =========  =======  =======  ============  ======================
corner   sidebands  AM part  PM part  VB at 10 MHz  model, sidebands
=======  =========  =======  =======  ============  ======================
tt       44.2 dB    45.1 dB  63.6 dB  1.09 mV       55.3 dB
ss_hot   31.7 dB    35.4 dB  34.3 dB  1.65 mV       31.1 dB
ss_cold  30.2 dB    35.9 dB  31.6 dB  2.52 mV       27.1 dB
ff_cold  46.6 dB    64.4 dB  47.8 dB  0.56 mV       47.5 dB
=======  =========  =======  =======  ============  ======================

The model's column is its supply term for the same tone (section Linearity and the
model). It follows the transistors within 3 dB at three corners and reads 11 dB high at
tt, where it misses part of the AM.

.. figure:: if_spectrum.png

   Spectrum of v(IFP) - v(IFN) over the last 100 ns of the ripple testbench as it stood
   at commit 6dd2e95 (window 160 to 260 ns), 20 mV at 10 MHz on VDD, against the IF at
   100 MHz, with the lines at 90, 100 and 110 MHz in red. The other lines near the IF
   come from VB's settling in that window, which the testbench now avoids. From
   ``signoff sim signoff/ebemix.toml ripple --corner tt -j 1 --out build/plots/ripple_tt``
   and the same command at ss_cold on 2026-12-25, quad extracted. Drawn by
   ``python3 doc/plots/if_spectrum.py tt=TT ss_cold=SS_COLD`` with each run's
   ripple.dat. It was not redrawn from the 500 ns testbench.

Start-up
--------

The bias generator holds its follower gate at VSS until about 250 ns after the supply
comes up, so VB first rests near 0.31 V. After the release the amplifier slews the
follower gate faster than VB can follow, and VB overshoots its final value by 14.8 % at
tt before it settles. The overshoot row is not met and is pending.

.. figure:: vb_startup.png

   VB and VDD after a 100 ns ramp of VDD and IREF with the LO and RF running, at tt.
   The lower plot shows VB with its 10 ns mean, the ±1 % band of the settle row and the
   +10 % limit of the overshoot row. From ``signoff sim signoff/ebemix.toml startup
   --corner tt --out build/plots/startup_tt`` on 2026-12-25, quad extracted, on the same
   tree as the sweep above, which reproduces the CI figures (640 ns, 14.8 %, 550 ns).
   Drawn by ``python3 doc/plots/vb_startup.py`` with the run's startup.dat and
   startup_reference.dat. Other corners were not run for this plot.

Crossings and mismatch
----------------------

Outside CI the mixer and each block's shortest testbench ran once at seven crossings of
process, supply, temperature and passives that the specification's ranges allow but the
four corners do not cover (Crossings, section "Whole mixer" and the block sections after
it). That run is ``make crossings``, whose commands Crossings names, on commit "Layout
script: coupling capacitor and kick resistor sizes in one place; CI prints the open
items and installs klayout's module", with the quad extracted. The mixer converts at
all crossings, from 5.84 dB (ff_hot_low) to 11.97 dB (fs_cold), except at sf_hot, where
it gives 4.35 dB against the specification's 5 dB. There the slow NMOS raises VB while
the fast PMOS makes the pull-up's weak state too strong, so the gate node loses its high
impedance to the RF. Supply power reaches 12.46 mW at ff_cold_wcs, where the
specification does not bound it. The other misses at the crossings are design budgets
of the LO buffer and the bias generator, which Crossings lists with their figures.

The replica's mismatch moves the current of all core devices, so the conversion gain
also ran on 16 fixed mismatch seeds at ss_hot (Crossings, section "Mismatch and start-up
cases"). It spans 9.34 to 9.54 dB with a sigma of 0.043 dB, against 9.45 dB without
mismatch. The start-up cases of that section (a 10 ns and a 1 us supply ramp, and the
LO starting 500 ns late) settle within 700 ns, and VB overshoots by 9.95 % (1 us ramp)
to 14.8 % (10 ns ramp). The transistor two-tone at tt and ss_cold is in section
Linearity and the model.

Linearity and the model
-----------------------

model/ebemix.sv is a real-number SystemVerilog model of the mixer for system
simulation, in Icarus with a 1 ps step (README, The model). Its ports are a clock at the
step, the RF pin voltages RFP and RFN, VDD, and the IF outputs IFP and IFN. It reads
two parameter files that the model bench writes at each corner into its run folder
(model_scalars.txt and model_tables.txt, from ``signoff sim signoff/ebemix.toml model
--corner CORNER``), and model/ebemix_bench.sv shows how to drive it from the 100 ohm
source. It carries the conversion gain, the third-order nonlinearity of the gates, the
drains, the loads and the buffer, the LO feedthrough and the supply's paths to the gain.

At every corner the model's conversion gain lies within 0.17 dB of the transistors'.
Its third-order intercept is optimistic: the transistor two-tone (doc/twotone.rst, ``make
twotone``) was run at tt and ss_cold at -25 and -20 dBm a tone, and the model reads 2.5
dB higher at tt and 3.4 to 3.9 dB higher at ss_cold.

=======  =================  ===================  ===================
corner   model, -30 dBm     transistors, -25     transistors, -20
=======  =================  ===================  ===================
tt       2.17 dBm           -0.36 dBm            -0.73 dBm
ss_cold  -1.78 dBm          -5.66 dBm            -5.12 dBm
=======  =================  ===================  ===================

At tt most of the nonlinearity is on the output side: at -25 dBm a tone each IF node
swings about 60 mV a tone, the IF core nodes alone give +1.2 dBm, and the buffer costs
about 1.6 dB (a plain ngspice copy of the tt run at -25 dBm that also wrote the IF core
nodes, 2026-12-25). At ss_cold the intercept hardly follows the gain (Design notes, IIP3 below
the specification at ss_cold), so most of its third order comes before the IF nodes,
where the model is linear in the RF charge on the gate. The miss at ss_cold is an open
item of the design.

The model's supply term gives the sidebands within 3 dB of the transistors at ss_hot,
ss_cold and ff_cold, but 11 dB too high a rejection at tt (section Supply rejection), so
the ripple testbench's figures stand for the supply.

.. figure:: two_tone.png

   The model's fundamental (100 MHz) and third-order product (90 MHz) at IFP - IFN
   against the available power of each of two tones at 900 and 910 MHz at tt, with the
   transistor runs of doc/twotone.rst as points. The model's parameters are those that
   the model bench fitted at tt in the CI run named in section Performance. Drawn by
   ``python3 doc/plots/two_tone.py MODEL_RUN build/twotone/tt_m25 build/twotone/tt_m20``
   with that run's folder spec/model/tt as MODEL_RUN, which runs the model at each level.

Changes from the published circuit
----------------------------------

The circuit follows the switched-transconductor mixer of Design and Simulation of CMOS
Active Mixers, chapter 5, in its double-balanced form. Its conversion gain before
losses is (2/pi) gm0 R, where gm0 is a transconductor's gm with its gate at VB and R is
the load on each side. The chapter describes the mixer core with VB and the LO drive
taken as given. Ebemix has to build the supporting blocks for 1.08 V at -40 C as well,
and five parts differ.

Gate switch
  In the published circuit each LO inverter drives its PMOS pull-up from the LO. Here
  that PMOS has only VB - abs(VTP) of overdrive, none at all at ss_cold, and cannot
  charge the 0.9 pF gate node within a half period. The pull-up's gate is therefore a
  node K of its own. A kick driver from the opposite LO phase pulls K to -0.5 to
  -0.8 V through a 0.38 pF cmim at the start of each on half, so the pull-up charges
  the gate with 0.9 to 1.2 V of V_SG. K returns to VSS through a 0.3 kOhm rppd within
  100 to 150 ps, after which the PMOS holds the gate near VB while the RF couples onto
  it. K touches only a poly gate, a cmim plate and an rppd body, so it may go below
  VSS, and no core device sees more than 1.32 V. An earlier version kicked an NMOS pass
  device above VDD and was dropped for its oxide stress. The kick's amplitude follows
  VDD, which is one path of the supply sidebands.

VB generator
  The published circuit takes VB as a given bias. Because the gain follows VB, Ebemix
  makes it with a replica loop. A copy of one transconductor with one load has its
  gate on VB, and a two-stage Miller amplifier sets VB so that the replica's drain
  matches a reference made from IREF through the 3-bit trim and a chain of 14 loads.
  At code 100 the replica then carries fourteen times the trimmed 25 uA, the 0.35 mA
  that an on transconductor is designed for. The amplifier drives a flipped-voltage
  follower on VB (a PMOS follower at a fixed 12.5 uA and an NMOS shunt), because the
  LO inverters draw about 1.1 to 1.6 mA of switched charge from VB and a plain
  follower ran out of gate range. A 54 pF cmim reservoir holds VB between edges, and a
  power-on pulse holds the follower gate at VSS while the supply comes up. VB's supply
  rejection sets part of the sidebands.

LO buffer
  The chapter drives the inverters from the LO directly. Ebemix buffers a 0 dBm sine
  from a 100 ohm source. At ss_cold VTN + abs(VTP) is above VDD, so a plain self-biased
  inverter would sit below threshold at its trip point and its delay would move with
  VDD. In each of the buffer's two stages the NMOS and PMOS gates are coupled through
  separate cmims and biased apart, so both devices conduct at the crossing. The
  buffer's supply still reaches the gates through its delay and through the swing of
  LOA and LOB, and this carries the PM part of the supply sidebands.

IF buffer
  The published mixer takes its output across the loads. Ebemix adds cmim-coupled PMOS
  source followers biased from VGB, so that the 1 pF load does not pull the IF pole
  down and the followers' current sources keep their headroom at all corners, which a
  DC-coupled follower did not.

Drawn quad
  The transconductors, their LO inverters, the kick and RF coupling capacitors and the
  rppd loads are drawn as one cell from the PDK's PCells, so each gate node is
  extracted whole. Each transconductor and each LO inverter is split in two halves
  placed 1 2 4 3 3 4 2 1 with dummies at the row ends, which cancels a linear gradient
  in the LO feedthrough, and the loads are interleaved. The quad is DRC clean, matches
  its schematic in LVS and takes 9414 um2. Every mixer testbench simulates its
  extraction.

.. figure:: quad_layout.png

   The drawn quad, rendered by ``make picture`` (KLayout with the PDK's layer
   properties) from the GDS that ``make layout`` writes. The picture was drawn with the
   layout of commit 322cdf6 and not redrawn, because the layout scripts of commits
   6dd2e95 and bd2e8a3 write the same shapes (the XOR of all layers of the GDS files is
   empty).
