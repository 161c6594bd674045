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

The runs below are of the built gate switch (commit "Gate switch built as the second
cut ...", 2026-12-26), with `make twotone TWOTONE_CORNERS="ss_cold fs_cold tt"`; the
working tree differed from that commit only in documents and the crossings'
configuration. The tt pair ran again with `make twotone TWOTONE_CORNERS=tt` on a tree
of commit 14cf148 ("Split deck: ...", the same circuit, 2026-12-26) for the datasheet's
plot and gave the same figures to the digits shown.

=======  ================  ==========  ========  =========  ========  =========  ==========
corner   tone, dBm         IIP3, dBm   IIP3      IIP3       IM3       IM3        run time
         (EMF per half)    lower side  low, dBm  high, dBm  low, dBc  high, dBc
=======  ================  ==========  ========  =========  ========  =========  ==========
tt       -25.0 (25.15 mV)  -1.51       -1.51     -1.42      -46.97    -47.17     2 min 43 s
tt       -20.0 (44.72 mV)  -1.65       -1.65     -1.55      -36.70    -36.89     2 min 47 s
ss_cold  -25.0 (25.15 mV)  **-4.13**   -4.13     -3.93      -41.74    -42.14     2 min 51 s
ss_cold  -20.0 (44.72 mV)  **-4.27**   -4.27     -4.08      -31.46    -31.85     2 min 54 s
fs_cold  -25.0 (25.15 mV)  **-4.25**   -4.25     -4.06      -41.50    -41.88     2 min 41 s
fs_cold  -20.0 (44.72 mV)  **-4.42**   -4.42     -4.24      -31.15    -31.52     2 min 41 s
=======  ================  ==========  ========  =========  ========  =========  ==========

Printed tone powers are -24.9995 and -20.0003 dBm. Run times are wall clock on one core
each, the two levels of a corner side by side. The commands, each from the project's root
with its log beside its folder (build/twotone/NAME.log), are of this form, for each
corner and level:

- `signoff sim signoff/ebemix.toml twotone --corner ss_cold --at rf_emf=25.15m -j 1 --out build/twotone/ss_cold_m25`
- `signoff sim signoff/ebemix.toml twotone --corner ss_cold --at rf_emf=44.72m -j 1 --out build/twotone/ss_cold_m20`

All six runs passed, and each run's twotone_emf.txt holds the EMF given. The IM3 grows
10.3 dB for 5 dB of tone at every corner, so the intercept moves by at most 0.17 dB
between the levels. At ss_cold and fs_cold it stays 1.1 to 1.4 dB below the -3 dBm
that the specification asks of the model (row iip3_model). The rebuilt gate switch
raised it by 1.5 dB at ss_cold (from -5.66 dBm on the landed switch, 2026-12-25) and
lowered it by 1.2 dB at tt (from -0.36 dBm).

Against the model
-----------------

The model bench fits the real-number model at each corner and runs its own two-tone at
-30 dBm a tone. In the CI run named in the README, section Results, it reads +2.03 dBm
at tt, -1.67 dBm at ss_cold and -1.03 dBm at fs_cold, 3.5, 2.5 and 3.2 dB above the
figures above. At ss_cold and fs_cold the transistors miss the specification's -3 dBm
while the model meets it. The design notes (section Model) hold what was tried on the
model and on the circuit.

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
