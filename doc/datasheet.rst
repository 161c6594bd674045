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
comes out at IFP and IFN, 0.57 V above VSS at tt and 0.56 to 0.64 V over the five
corners (the mean of each pin over conv's 40 ns window, read from conv.dat of the CI run
named in section Performance), and is specified into 1 pF between the two pins. After a
100 ns supply ramp, VB and the IF settle within 1 us of VDD reaching 90 % of its final
value (VB's 10 ns mean within 1 % and the 100 MHz IF amplitude within 1 dB of their
final values; the IF pins' DC level can take longer at the slow corners). The mixer has
no logic and no enable.

Pins
----

The top cell is ``ebemix VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM2 TRIM1 TRIM0``.

========  =========  ===========================================================
pin       direction  use
========  =========  ===========================================================
VDD       supply     positive supply, which the chip's logic may share
VSS       supply     ground
RFP, RFN  input      differential RF. Each pin is two 0.36 pF cmim capacitors to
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

Performance
-----------

Every figure in this section comes from ``.ci/run`` (``make test``, which runs
``signoff run`` on each configuration) on a clean clone of commit 96fcfe5 ("Model held
to the transistors' intercept ...", 2026-12-26), with an empty HOME, run on 2026-12-26.
That run stopped after its spec check, at the faults check, because the width fault's
row now misses on the clean design and was not yet listed as pending. The clean-clone
run of commit 84eb57a, which changed only documents and signoff/pending, wrote the same
values.csv and the same printed figures, and ended with SIGNOFF OPEN for the mixer,
SIGNOFF PASS for the quad and 157 unit tests passed. The circuit is that of commit
674b626 ("Gate switch built as the second cut ..."), which later commits do not change. The whole-mixer testbenches simulate the quad from
its extracted layout and the other blocks as schematics with estimated wire
capacitance. signoff's table marks every figure of this configuration "on the
schematic", because three of its four cells are simulated as schematics. The block
testbenches simulate their block's schematic, and the source column says what each one
loads it with.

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
at each corner (sample 13 is the worst at four corners, sample 15 at ss_hot). Rows that
are not met stand in the project's list of open items with their reasons.

===============================  ============  =====  ======  =======  =======  =======  ======  ====================
row                              limit         tt     ss_hot  ss_cold  ff_cold  fs_cold  source  status
===============================  ============  =====  ======  =======  =======  =======  ======  ====================
conversion gain, dB              at least 5    8.57   8.88    10.52    9.10     11.06    mixer   met
conversion gain at tt alone, dB  at least 5    8.57                                      mixer   met
LO feedthrough, mV peak diff.    at most 10    3.69   5.36    5.80     3.90     6.63     mixer   met
supply sideband rejection, dB    at least 40   45.0   36.3    39.4     41.7     38.4     mixer   **not met**, pending
VB loop phase margin, deg        at least 50   66.0   68.2    79.3     65.0     74.4     mixer   met
VB start-up settle, ns           at most 1000  620    730     850      530      700      mixer   met
VB start-up overshoot, %         at most 10    14.0   6.9     25.6     21.5     26.9     mixer   **not met**, pending
IF start-up settle, ns           at most 1000  490    590     750      430      580      mixer   met
supply power, mW                 at most 12    9.06                                      mixer   met
DSB noise figure, dB (stretch)   at most 13    25.9   25.1    23.3     26.7     20.4     frozen  not met, stretch
===============================  ============  =====  ======  =======  =======  =======  ======  ====================

The noise figure is an estimate from .noise with the quad frozen in each switch state
and averaged, because ngspice has no periodic noise analysis. It counts the thermal and
flicker noise of every device at the 100 MHz IF in both frozen states, and the source's
noise at both sidebands, with the square-wave switch's pi^2/8 between them. It cannot
count noise that the LO's harmonics fold down from 700 MHz, 1.5 GHz and above, the
switches' noise while a gate is moving, or the LO buffer's jitter, and it holds each
on-gate's pull-up in its held state for the whole half period (its gate at REST), a
channel from VB onto the gate node. In the running circuit that pull-up is kicked hard
on at each edge and then rests, so its share of the noise changes over the period in a
way that the frozen estimate cannot follow. The noise bench names its three largest
contributors, with the fingers of each extracted device added up, and all three are
pull-ups of on-gates (table, from the CI run). The fourth pull-up follows at the same
share, so the four carry 92 % of the output noise at tt and ss_cold, and the four
transconductors about 1.5 % each (noise bench sims at tt and ss_cold on the same
commit, 2026-12-26).

=======  ==========  ===========================================================
corner   NF, dB      largest three (share of the output noise)
=======  ==========  ===========================================================
tt       25.9        pull-up of g4 (23.0 %), pull-up of g1 (23.0 %), pull-up of g2 (23.0 %)
ss_hot   25.1        pull-up of g4 (22.6 %), pull-up of g1 (22.5 %), pull-up of g2 (22.5 %)
ss_cold  23.3        pull-up of g4 (23.1 %), pull-up of g1 (23.1 %), pull-up of g2 (23.1 %)
ff_cold  26.7        pull-up of g4 (23.4 %), pull-up of g1 (23.4 %), pull-up of g2 (23.4 %)
fs_cold  20.4        pull-up of g4 (22.4 %), pull-up of g1 (22.4 %), pull-up of g2 (22.3 %)
=======  ==========  ===========================================================

The row is a stretch aim and gates nothing.

Three rows are judged on the real-number model (section Linearity and the model), whose
parameters the model bench fits from block simulations at the same corner, quad
extracted. Its conversion gain is compared with a fresh transistor run of the whole
mixer in the same bench.

===============================  ============  =====  ======  =======  =======  =======  ======  ====================
row                              limit         tt     ss_hot  ss_cold  ff_cold  fs_cold  source  status
===============================  ============  =====  ======  =======  =======  =======  ======  ====================
input IIP3, dBm                  at least -3   -1.51  -3.22   -4.22    -2.04    -4.27    model   **not met**, pending
input IIP3, dBm (stretch)        at least 3    -1.51  -3.22   -4.22    -2.04    -4.27    model   not met, stretch
model against transistors, dB    at most 0.5   0.13   0.03    0.03     0.15     0.04     model   met
===============================  ============  =====  ======  =======  =======  =======  ======  ====================

The model is held to the transistors' intercept at ss_cold and fs_cold by the project's
rows below, and it reads them within 0.1 dB. The specification's IIP3 row therefore
misses where the circuit does, by 0.2 dB at ss_hot and 1.2 and 1.3 dB at ss_cold and
fs_cold (section Linearity and the model).

The project adds its design rows, each guarding a case that the specification's
rows alone would pass. The LO chain delay is judged at ss_cold only and the LO buffer's
power at tt only; the delay at the other corners is printed for the record.

===========================================  ==============  ======  ======  =======  =======  =======  ========  ===============================
row                                          limit           tt      ss_hot  ss_cold  ff_cold  fs_cold  source    status
===========================================  ==============  ======  ======  =======  =======  =======  ========  ===============================
VB at start-up end against steady state, %   at most 1       0.026   0.116   0.035    0.004    0.013    mixer     met
IF at start-up end against steady state, dB  at most 1       0.001   0.024   0.020    0.000    0.006    mixer     met
VB follower gate, LO stopped, V              at least 0.15   0.236   0.294   0.193    0.184    0.140    VB block  **not met** at fs_cold, pending
VB follower gate, LO running, V              at least 0.15   0.233   0.292   0.189    0.180    0.136    VB block  **not met** at fs_cold, pending
VB inner loop phase margin, deg              at least 50     101.7   102.2   100.5    101.0    100.4    mixer     met
IF buffer source V_SD, V                     at least 0.15   0.603   0.450   0.386    0.749    0.418    IF block  met
VB source V_SD, V                            at least 0.15   0.761   0.608   0.553    0.905    0.632    VB block  met
amplifier tail V_SD, V                       at least 0.15   0.231   0.261   0.179    0.204    0.169    VB block  met
gate rise to VB - 10 mV, ps                  at most 200     238     622     634      103      624      mixer     **not met**, pending
gate fall to 50 mV, ps                       at most 100     135     216     222      93       150      mixer     **not met**, pending
RF to gate coupling, dB                      at least -1.94  -2.93   -2.65   -2.67    -3.33    -2.89    frozen    **not met**, pending
gate hold x at 900 MHz                       at least 2.5    4.92    5.63    6.72     4.27     9.16     frozen    met
LOA and LOB rise 20-80 %, ps                 at most 50      47.7    49.1    42.5     48.0     43.9     LO block  met
LOA and LOB fall 20-80 %, ps                 at most 50      35.5    40.5    37.1     34.0     34.9     LO block  met
LOA duty cycle, %                            47 to 53        51.3    50.3    49.2     52.5     50.1     LO block  met
LO chain delay, ps                           at most 60      30.2    57.7    61.1     5.6      41.9     LO block  **not met** at ss_cold, pending
LO delay change for 20 mV more VDD, ps       at most 2       1.30    1.97    2.59     1.05     2.06     LO block  **not met** at ss_cold and fs_cold, pending
LO buffer power at tt, mW                    at most 3       2.96                                       LO block  met
transistor IIP3 at -25 dBm a tone, dBm       at least -3                     -4.13             -4.25    model     **not met**, pending
model intercept error, dB                    -1.5 to 0.5                     -0.09             -0.02    model     met
LOA and LOB swing (LO output stress), V      at most 1.32    1.187   1.070   1.075    1.308    1.070    LO block  met
largest oxide voltage in the core block, V   at most 1.32    1.188   1.071   1.152    1.310    1.101    mixer     met
lowest n+ diffusion, V                       at least -0.3   -0.056  -0.057  -0.063   -0.035   -0.073   mixer     met
highest p+ over its n-well, V                at most 0.3     0.009   0.000   0.000    0.022    0.008    mixer     met
spread of the four gates' RF coupling, dB    at most 0.1     0.025   0.028   0.028    0.023    0.026    quad      met
===========================================  ==============  ======  ======  =======  =======  =======  ========  ===============================

These rating rows cover the core block (the quad and its kick drivers), and no row rates
the LO buffer. Its drivers' gates are each coupled through a cmim from the full-swing
input stage and biased apart, so they swing past both rails, and its output devices see
more than 1.32 V at every sign-off corner, and more than the 1.6 V VGS_MAX of the kit's
thin-oxide model cards at ss, 1.32 V and -40 C and during a 10 ns supply ramp at
ff_cold. These levels come from whole-mixer transients outside the project's benches
(quad extracted, the benches' stimulus); no bench prints them, and the specification
sets no device rating.

The transistor IIP3 and the model's intercept error come from the model bench's own
transistor two-tone, with the model's tones, level and window. The gainterms bench
reads the RF pins to the on gate at 900 MHz as H with the quad frozen and the pull-up
held, and prints x = Re(H) / Im(H), the gate node's susceptance over its conductance to
AC ground (x = w R C_node), so that the hold costs at most 0.65 dB of gain.

At ss_hot, ss_cold and fs_cold the gate stops short of VB (by 48, 16 and 25 mV), so it
never reaches VB - 10 mV and the switching bench counts the whole half period as its
rise. The kick's depth follows VDD and the drawn quad's wiring on each K divides it
(README, The gate node). The fall is set by the 8 um pull-down against the gate node,
and the RF coupling by the 0.36 pF coupling cmim against the same node. The conversion
gain, which these budgets protect, is met at every corner. The largest oxide voltage
leaves 10 mV at ff_cold; at ss, 1.32 V and -40 C, which is no CI corner, it reaches
1.361 V (section Crossings and mismatch).

.. figure:: conversion_gain_corners.png

   Conversion gain at each corner, with the quad extracted, from the values.csv of the
   CI run of commit 96fcfe5 named above. Drawn by
   ``python3 doc/plots/conversion_gain_corners.py VALUES`` with that file as VALUES
   (``make plots CORNER_VALUES=VALUES``).

Conversion gain against frequency
---------------------------------

The mixer can be used a little away from its 900 MHz design point. With the LO kept at
800 MHz, the conversion gain at tt peaks at 8.72 dB for a 50 MHz IF, stays within
0.64 dB of that from 25 to 150 MHz and falls to 7.34 dB at 200 MHz, with the core's IF
pole near 340 MHz.

.. figure:: conversion_gain_frequency.png

   Conversion gain against RF frequency at tt, IF over RF at the pins over the last
   40 ns of each 240 ns run, each at its own IF. From ``signoff sim
   signoff/ebemix.toml conv --corner tt --at
   rf_hz=825meg,850meg,875meg,900meg,925meg,950meg,975meg,1000meg -j 3 --out
   build/plots/conv_sweep`` (``make plots`` on a tree of commit 96fcfe5, 2026-12-26),
   quad extracted, drawn by
   ``python3 doc/plots/conversion_gain_frequency.py build/plots/conv_sweep``.
   The conv bench's own figure reads the 100 MHz bin and means nothing away from
   900 MHz; the script takes each run's own IF. Its 900 MHz point equals the CI figure
   (8.57 dB). Other corners were not swept.

Supply rejection
----------------

A 20 mV, 10 MHz tone on VDD reaches the IF through the gain (VB, the kick's depth, the
gates' held level and the drains follow the supply) and through the phase (the LO
buffer's delay, the kick drivers' edges and the instant at which each pull-up lets go of
its gate). The specification asks for sidebands at 90 and 110 MHz at least 40 dB below
the IF at every corner. The row is met at tt and ff_cold and missed by 0.6 to 3.7 dB at
the slow corners; the PM part sets it at ss_hot, and the two parts are about even at
fs_cold. The ripple testbench reads the last 100 ns of a 500 ns run, after VB has
settled from its operating point.

=======  =========  =======  =======  ============  ==========================
corner   sidebands  AM part  PM part  VB at 10 MHz  model: sidebands (AM, PM)
=======  =========  =======  =======  ============  ==========================
tt       45.0 dB    47.3 dB  50.8 dB  0.89 mV       47.3 dB (48.8, 54.2)
ss_hot   36.3 dB    43.3 dB  39.0 dB  0.49 mV       36.1 dB (46.0, 36.6)
ss_cold  39.4 dB    46.8 dB  44.3 dB  1.13 mV       39.5 dB (54.4, 40.8)
ff_cold  41.7 dB    45.5 dB  46.7 dB  0.55 mV       42.0 dB (45.5, 46.8)
fs_cold  38.4 dB    43.9 dB  43.8 dB  0.93 mV       38.9 dB (44.3, 41.5)
=======  =========  =======  =======  ============  ==========================

The AM and PM parts come from the sum and difference of the two sidebands, so they add
in phase only where the sidebands' phases line up. The model's column is its supply
term for the same tone (section Linearity and the model). Its totals follow the
transistors within 0.6 dB at four corners and read 2.3 dB high at tt; its parts differ
more (at ss_cold it puts nearly all of the sideband in the PM part, where the
transistors split it more evenly), so the ripple testbench's figures stand for the
supply.

.. figure:: if_spectrum.png

   Spectrum of v(IFP) - v(IFN) over the last 100 ns of the 500 ns ripple testbench
   (window 400 to 500 ns), 20 mV at 10 MHz on VDD, against the IF at 100 MHz, with the
   lines at 90, 100 and 110 MHz in red, at tt and ss_cold. From the ripple runs of
   ``make plots`` on a tree of commit 96fcfe5 (build/plots/ripple_tt and
   build/plots/ripple_ss_cold), quad extracted, whose figures equal the CI run's.
   Drawn by ``python3 doc/plots/if_spectrum.py tt=TT ss_cold=SS_COLD`` with each run's
   ripple.dat.

Start-up
--------

The bias generator holds its follower gate at VSS until about 250 ns after the supply
comes up, so VB first rests near 0.33 V. After the release the amplifier slews the
follower gate faster than VB can follow, and VB overshoots its final value by 14.0 % at
tt and by up to 26.9 % (fs_cold) before it settles. The overshoot row is not met and is
pending.

.. figure:: vb_startup.png

   VB and VDD after a 100 ns ramp of VDD and IREF with the LO and RF running, at tt.
   The lower plot shows VB with its 10 ns mean, the ±1 % band of the settle row and the
   +10 % limit of the overshoot row. From the startup run at tt of ``make plots`` on a
   tree of commit 96fcfe5 (build/plots/startup_tt; 620 ns, 14.0 %, 490 ns as in the CI
   run), quad extracted. Drawn by ``python3 doc/plots/vb_startup.py`` with that run's
   startup.dat and startup_reference.dat.

Crossings and mismatch
----------------------

Outside CI the mixer and each block's shortest testbench ran once at eight crossings of
process, supply, temperature and passives that the specification's ranges allow but the
five corners do not cover, and the switching testbench at two crossings of the highest
supply (Crossings, sections "Whole mixer" to "IF buffer"). That run is ``make
crossings``, whose commands Crossings names, on commit 14cf148 with the quad extracted.
The mixer converts at every crossing, from 7.04 dB (sf_hot) to 11.16 dB (fs_cold_wcs).
The supply sidebands miss at four crossings, worst at ss_cold_bcs (34.3 dB). At ss,
1.32 V and -40 C the largest oxide voltage of a device of the core block (the quad and
its kick drivers) is 1.361 V, above the 1.32 V rating: the kick's depth follows VDD, and
VB is highest at ss and cold. Supply power reaches 11.58 mW at ff_cold_wcs, where the
specification does not bound it. The other misses at the crossings are design budgets of
the LO buffer and the bias generator, which Crossings lists with their figures.

The replica's mismatch moves the current of every transconductor of the quad, so the
conversion gain also ran on 16 fixed mismatch seeds at ss_hot, the lowest-gain corner
(Crossings, section "Mismatch and start-up cases"). It spans 8.77 to 8.94 dB with a
sigma of 0.050 dB, against 8.88 dB without mismatch. The start-up cases of that section
(a 10 ns and a 1 us supply ramp, and the LO starting 500 ns late) settle within 660 ns,
and VB overshoots by 6.9 % (1 us ramp) to 14.1 % (10 ns ramp). The transistor two-tone
at tt, ss_cold and fs_cold is in section Linearity and the model.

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

At every corner the model's conversion gain lies within 0.15 dB of the transistors'.
Its gate node is nonlinear where the transistors are: the node's capacitance bends with
the gate voltage as an AC sweep of the extracted quad gives it, and the pull-up's and
pull-down's current bends with the gate's departure as their copies' DC sweeps give
it. The model bench runs the transistor two-tone at ss_cold and fs_cold with the model's
own tones (900 and 910 MHz), level (-25 dBm a tone) and 100 ns window, and the project's
rows hold the transistors to -3 dBm and the model's error to between -1.5 and +0.5 dB.

=======  ================  ===================  ===================  ==============
corner   model, -25 dBm    transistors, -25     transistors, -31     model error
=======  ================  ===================  ===================  ==============
tt       -1.51 dBm         -1.51 dBm            -1.43 dBm            0.01 dB
ss_cold  -4.22 dBm         -4.13 dBm            -4.07 dBm            -0.09 dB
fs_cold  -4.27 dBm         -4.25 dBm            -4.13 dBm            -0.02 dB
=======  ================  ===================  ===================  ==============

The ss_cold and fs_cold rows are the model bench's own two-tones. The tt row and the
-31 dBm column are ``make twotone`` (doc/twotone.rst), whose -25 dBm runs equal the model
bench's. Between -31 and -25 dBm the transistors move by 0.06 to 0.11 dB, so the level
sits on the 3:1 slope. The model, being held to the circuit, now reads the circuit's
miss: at ss_hot, ss_cold and fs_cold the specification's IIP3 row is missed by 0.2 to
1.3 dB, an open item of the design (iip3_model and iip3_transistor in signoff/pending).
The 600 ns transistor run still drifts by 0.03 to 0.08 dB in its last 100 ns, so the
transistors' figures may read that much high.

The model's supply term gives the total sidebands within 0.6 dB of the transistors at
ss_hot, ss_cold, ff_cold and fs_cold and 2.3 dB high at tt, but splits them into AM and
PM differently (section Supply rejection), so the ripple testbench's figures stand for
the supply.

.. figure:: two_tone.png

   The model's fundamental (100 MHz) and third-order product (90 MHz) at IFP - IFN
   against the available power of each of two tones at 900 and 910 MHz at ss_cold, with
   the transistor runs at ss_cold at -25 and -31 dBm of doc/twotone.rst as points. The
   model's parameters are those that the model bench fitted at ss_cold in ``make
   plots`` on a tree of commit 96fcfe5 (build/plots/model_ss_cold, whose figures equal
   the CI run's). Drawn by ``python3 doc/plots/two_tone.py MODEL_RUN
   build/twotone/ss_cold_m25 build/twotone/ss_cold_m31 --corner ss_cold`` with that
   run's folder spec/model/ss_cold as MODEL_RUN, which runs the model at each level.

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
  charge the gate node within a half period. The pull-up's gate is therefore a node K
  of its own. A kick driver from the opposite LO phase pulls K below VSS through a
  0.21 pF cmim at the start of each on half, so the 32 um pull-up charges the gate with
  VB plus most of VDD of V_SG. K then decays through a 0.5 kOhm rppd (about 180 ps) to a
  rest level REST one replica V_SG below VB, made by a 16 um PMOS diode from VB into an
  NMOS sink. Where VB is above abs(VTP) (the hot corners) the held pull-ups then carry a
  fixed current density and do not shunt the RF, and at the cold corners REST stays
  within a few mV of VSS. The kick currents return through a node with 2.6 pF to VB and
  9 kOhm to REST, so that the replica does not rectify the kick ripple into a rest level
  that follows VDD. The RF couples onto each gate through a 0.36 pF cmim. K touches only
  a poly gate, a cmim plate and an rppd body, so it may go below VSS, and no device of
  the core block (the quad and its kick drivers) sees more than 1.32 V at the sign-off
  corners. At ss, 1.32 V and -40 C, which is no sign-off corner, a pull-up sees 1.361 V
  (section Crossings and mismatch), an open item. Two earlier versions were dropped: an
  NMOS pass device kicked above VDD, for its oxide stress, and a pull-up whose K rested
  at VSS, whose gate stopped short of VB at the slow corners (Design notes, "Trials for
  the slow and skew corners"). The kick's depth still follows VDD, which is one path of
  the supply sidebands.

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
  in the LO feedthrough, and the loads are interleaved. The rest-level replica, its
  sink, the filter and the two rest capacitors sit left of the array. The quad is DRC
  clean, matches its schematic in LVS and takes 9324 um2. Every mixer testbench
  simulates its extraction.

.. figure:: quad_layout.png

   The drawn quad, rendered by ``make picture`` (KLayout with the PDK's layer
   properties) from the GDS that ``make layout`` writes, at commit "Gate switch built as
   the second cut ..." (674b626), whose layout script later commits do not change.
