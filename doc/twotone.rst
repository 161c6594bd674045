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
(no row reads it); `make twotone` runs the six cases, two at a time.

The runs below are of the built gate switch, with `make twotone` on a tree of commit
f520ac6 ("gainterms deck: ...", 2026-12-26) whose only change was the Makefile's second
level, -31 dBm in place of -20 dBm, run one corner a make side by side (six jobs on
eight cores). The -20 dBm rows are the earlier record of the same circuit (commit "Gate
switch built as the second cut ...", 2026-12-26).

=======  ================  ==========  ========  =========  ========  =========  ==========
corner   tone, dBm         IIP3, dBm   IIP3      IIP3       IM3       IM3        run time
         (EMF per half)    lower side  low, dBm  high, dBm  low, dBc  high, dBc
=======  ================  ==========  ========  =========  ========  =========  ==========
tt       -25.0 (25.15 mV)  -1.51       -1.51     -1.42      -46.97    -47.17     3 min 42 s
tt       -31.0 (12.60 mV)  -1.43       -1.43     -1.37      -59.15    -59.27     3 min 43 s
tt       -20.0 (44.72 mV)  -1.65       -1.65     -1.55      -36.70    -36.89     2 min 47 s
ss_cold  -25.0 (25.15 mV)  **-4.13**   -4.13     -3.93      -41.74    -42.14     3 min 43 s
ss_cold  -31.0 (12.60 mV)  **-4.07**   -4.07     -3.87      -53.87    -54.27     3 min 42 s
ss_cold  -20.0 (44.72 mV)  **-4.27**   -4.27     -4.08      -31.46    -31.85     2 min 54 s
fs_cold  -25.0 (25.15 mV)  **-4.25**   -4.25     -4.06      -41.50    -41.88     3 min 46 s
fs_cold  -31.0 (12.60 mV)  **-4.13**   -4.13     -3.98      -53.74    -54.05     3 min 40 s
fs_cold  -20.0 (44.72 mV)  **-4.42**   -4.42     -4.24      -31.15    -31.52     2 min 41 s
=======  ================  ==========  ========  =========  ========  =========  ==========

Printed tone powers are -24.9995, -31.003 and -20.0003 dBm. Run times are wall clock on
one core each, with six runs (today's) or two (the -20 dBm record) sharing the machine.
The commands, each from the project's root with its log beside its folder
(build/twotone/NAME.log), are of this form, for each corner and level:

- `signoff sim signoff/ebemix.toml twotone --corner ss_cold --at rf_emf=25.15m -j 1 --out build/twotone/ss_cold_m25`
- `signoff sim signoff/ebemix.toml twotone --corner ss_cold --at rf_emf=12.60m -j 1 --out build/twotone/ss_cold_m31`

Every run passed, and each run's twotone_emf.txt holds the EMF given. Between -31 and
-25 dBm the IM3 grows 12.1 to 12.2 dB for 6 dB of tone, so -25 dBm sits on the 3:1
slope: the intercept moves by 0.06 dB at ss_cold, 0.11 dB at fs_cold and 0.08 dB at tt.
At ss_cold and fs_cold it stays 1.1 to 1.3 dB below the specification's -3 dBm. The
rebuilt gate switch raised it by 1.5 dB at ss_cold (from -5.66 dBm on the landed switch,
2026-12-25) and lowered it by 1.2 dB at tt (from -0.36 dBm).

The rows iip3_transistor and iip3_model_error read the model bench's own transistor
two-tone at ss_cold and fs_cold. It runs the same deck lines as benches/twotone.sp at
-25 dBm a tone (model/model.py), so its figures are the -25 dBm rows above.

Against the model
-----------------

The model bench fits the real-number model at each corner and runs its two-tone with
the same tones, the same level a tone and a 100 ns window of whole periods, the window
of the transistor runs. With the gate node made nonlinear (Design notes, "Gate node
linear in the model") the model reads -4.22 dBm at ss_cold, -4.27 dBm at fs_cold and
-1.51 dBm at tt, within 0.1 dB of the transistors (model bench sim on the working tree
of 2026-12-26). The same fitted models at -31 dBm read -4.28, -4.37 and -1.54 dBm, so
between the levels the model moves by 0.03 to 0.10 dB, the other way from the
transistors, and stays within 0.23 dB of them. Before that change it read 2.5 to 3.5 dB above them, and the
specification's IIP3 row passed where the circuit missed.

Checks on the method
--------------------

These checks were made on the landed gate switch of 2026-12-25 and were not rerun on
the built one.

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

On the built circuit the windows of the -25 dBm runs above that end at 400, 500 and
600 ns read -3.77, -4.05 and -4.13 dBm at ss_cold and -4.11, -4.22 and -4.25 dBm at
fs_cold (the runs' own waveforms cut short, 2026-12-26). The figure still falls by 0.03
to 0.08 dB in the last 100 ns, so the 600 ns run reads the intercept slightly high and
no shorter run is used.
