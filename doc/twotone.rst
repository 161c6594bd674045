Transistor two-tone
===================

The whole mixer, on the extracted quad with the other blocks as schematics, ran with
two equal RF tones at 900 and 910 MHz, each at the level below (available power of each
tone from the 100 ohm differential source), and the LO at 800 MHz, 0 dBm. The IF tones
fall at 100 and 110 MHz and the third-order products at 90 MHz (2*f1 - f2) and 120 MHz
(2*f2 - f1). model/twotone.py takes IFP - IFN over the last 100 ns of a 600 ns run
(500 to 600 ns, resampled at 1 ps), a rectangular DFT over whole periods of every tone,
and gives each side's intercept as the tone power plus half the fundamental's lead over
its adjacent product; IIP3 is the lower side. The bench is benches/twotone.sp, outside CI
(no row reads it); `make twotone` runs the four cases, two at a time.

Run on 2026-12-25 on commit 6dd2e95, with uncommitted changes in the working tree: the
two-tone work itself (benches/twotone.sp, model/twotone.py, the second tone in
benches/stimulus.sp, the bench entry in benches/ebemix.benches.toml, the make target),
other work in progress (benches/measure.py, benches/ripple.sp, README.md, tests, .ci/run)
and a refactor of layout/quad.py that computes the same finger pitches and gate-bar end
as the committed one; `make twotone` drew build/layout/quad.gds from the working tree.

=======  ================  ==========  ========  =========  ========  =========  ==========
corner   tone, dBm         IIP3, dBm   IIP3      IIP3       IM3       IM3        run time
         (EMF per half)    lower side  low, dBm  high, dBm  low, dBc  high, dBc
=======  ================  ==========  ========  =========  ========  =========  ==========
tt       -25.0 (25.15 mV)  -0.36       -0.36     -0.36      -49.29    -49.27     4 min 36 s
tt       -20.0 (44.72 mV)  -0.73       -0.73     -0.71      -38.55    -38.57     4 min 34 s
ss_cold  -25.0 (25.15 mV)  **-5.66**   -5.66     -5.63      -38.67    -38.74     4 min 20 s
ss_cold  -20.0 (44.72 mV)  **-5.12**   -5.12     -5.11      -29.77    -29.79     4 min 27 s
=======  ================  ==========  ========  =========  ========  =========  ==========

Printed tone powers are -24.9995 and -20.0003 dBm. Run times are wall clock on one core
each, the two levels of a corner side by side. The commands, each from the project's root
with its log beside its folder (build/twotone/NAME.log):

- `signoff sim signoff/ebemix.toml twotone --corner tt --at rf_emf=25.15m -j 1 --out build/twotone/tt_m25`
- `signoff sim signoff/ebemix.toml twotone --corner tt --at rf_emf=44.72m -j 1 --out build/twotone/tt_m20`
- `signoff sim signoff/ebemix.toml twotone --corner ss_cold --at rf_emf=25.15m -j 1 --out build/twotone/ss_cold_m25`
- `signoff sim signoff/ebemix.toml twotone --corner ss_cold --at rf_emf=44.72m -j 1 --out build/twotone/ss_cold_m20`

All four runs passed; each run log shows both EMF nodes of the deck at the level given,
and the two IF fundamentals agree within 0.2 dB (0.05 dB at tt, 0.16 dB at ss_cold).
At ss_cold the intercept is 2.1 to 2.7 dB below the -3 dBm that the specification asks
of the model (row iip3_model); tt is 2.3 to 2.6 dB above it. The intercept moves with the level by 0.4 to 0.6 dB (the IM3
grows 10.7 dB for 5 dB at tt, 8.9 dB at ss_cold), so these are figures at these levels,
not a small-signal extrapolation.

Against the model
-----------------

The model bench fits the real-number model at each corner and runs its own two-tone at
-30 dBm a tone. In the CI run named in the README, section Results, it reads +2.17 dBm
at tt and -1.78 dBm at ss_cold, 2.5 dB and 3.4 to 3.9 dB above the figures above. At
ss_cold the transistors miss the specification's -3 dBm while the model meets it. The
design notes (section Model) hold what was tried on the model and on the circuit.

Checks on the method
--------------------

- Settling. VB settles from its operating point within about 200 ns for the gain, but not
  for products near -40 to -50 dBc. Runs to 1000 ns at -25 dBm (ngspice on copies of the
  bench's generated run.sp with a longer transient and VB saved, build/twotone/probe_*)
  read, for the window from 200 to 300 ns, -1.05 dBm at tt
  and -6.95 dBm at ss_cold, 0.7 and 1.3 dB below the settled figures; every 100 ns window
  from 400 ns on agrees within 0.1 dB (VB at ss_cold still moves 1.5 mV between 200 and
  400 ns). Hence the 600 ns run. In the recorded runs the windows from 400, 450 and 500 ns
  agree within 0.05 dB.
- Time step. The -25 dBm cases rerun with steps of at most 5 ps in place of 10 ps give
  -0.35 dBm at tt and -5.64 dBm at ss_cold, within 0.03 dB.
- Floor. The fifth-order products (80 and 130 MHz) lie 23 to 42 dB below the third-order
  ones and the bin at 50 MHz 49 dB or more, in every case.
