Crossings
=========

The CI corners hold process, supply and temperature together. The crossings below are
the combinations that the specification's ranges also allow, where devices of one kind
move against the other or the passives move against the transistors. Each block's
shortest bench, the conversion gain and the supply sidebands ran once at each crossing,
on the extracted quad, from crossings/ebemix.toml: `make crossings JOBS=4`, whose
commands are quoted in each section, on commit 14cf148 ("Split deck: the 8 um IF pole
capacitor of the built core", 2026-12-26), whose circuit is the built gate switch of
commit "Gate switch built as the second cut ..." (674b626). Misses are in bold; none of
these corners is a CI corner, so the misses are listed under `crossings` in
signoff/pending.

The crossings are: fs and sf at 1.08 V, cold (-40 C) and hot (85 C), with typical
passives; ff at 1.08 V and 85 C with bcs passives (ff_hot_low); ss at 1.08 V and -40 C
with bcs passives (ss_cold_bcs); fs at 1.08 V and -40 C with wcs passives
(fs_cold_wcs); ff at 1.32 V and -40 C with wcs passives (ff_cold_wcs). fs_cold with
typical passives is also a CI corner now; it is run here as well, and its figures equal
the CI run's. For the device ratings only, ss at 1.32 V and -40 C with typical passives
(ss_cold_high), where VB is highest and the kick is deepest.

Whole mixer
-----------

`signoff sim crossings/ebemix.toml conv ripple lo_buffer_block vb_bias_block
if_buffer_block --corner fs_cold,fs_hot,sf_cold,sf_hot,ff_hot_low,ss_cold_bcs,
ff_cold_wcs,fs_cold_wcs --samples 0 -j 4 --out build/crossings/blocks`

========================  =========  =========  =========  ======  ==========  ===========  ===========  ===========
figure (limit)            fs_cold    fs_hot     sf_cold    sf_hot  ff_hot_low  ss_cold_bcs  ff_cold_wcs  fs_cold_wcs
========================  =========  =========  =========  ======  ==========  ===========  ===========  ===========
conversion gain, dB (5)   11.06      9.00       8.47       7.04    7.20        10.14        8.45         11.16
supply sidebands, dB      **38.4**   **38.5**   **39.3**   47.0    46.1        **34.3**     42.7         40.3
(40)
its AM part, dB           43.9       43.6       45.1       48.8    47.6        38.2         47.8         48.5
its PM part, dB           43.8       42.5       43.6       53.4    53.4        41.4         47.6         44.5
VB's 10 MHz tone, mV      0.93       0.48       1.34       0.81    0.68        0.86         0.57         1.02
gain slope against VB,    21.8       24.6       -8.7       -4.1    0.2         38.6         -9.2         6.5
dB/V
VB, V                     0.449      0.391      0.500      0.443   0.361       0.523        0.419        0.451
supply power, mW          6.93       7.18       7.23       7.56    8.19        6.63         11.58        6.89
========================  =========  =========  =========  ======  ==========  ===========  ===========  ===========

The conversion gain is met at every crossing. sf_hot, which gave 4.35 dB with the
landed gate switch because the pull-up's held state shunted the RF, now gives 7.04 dB:
REST sits one replica V_SG below VB, so the held pull-ups carry the replica's current
density whatever the skew. The sidebands miss at four crossings, worst at ss_cold_bcs
(34.3 dB), where the AM part sets them. VB's own path does not explain it: its 0.86 mV
tone times the gain's slope against VB (38.6 dB/V) is an AM sideband near 54 dB. This
crossing was not split by path, so the rest of its AM part is not traced. fs_cold,
fs_hot and sf_cold read as the slow CI corners do (36.3 to 39.4 dB), while sf_hot and
ff_hot_low meet the row by 6 to 7 dB. The power row is judged at tt only; the
ff_cold_wcs figure is printed for the record.

Device ratings at the highest supply
------------------------------------

`signoff sim crossings/ebemix.toml switching --corner ss_cold_high,ff_cold_wcs
--samples 0 -j 4 --out build/crossings/ratings`

=============================================================================================  ============  ===========
figure (limit)                                                                                 ss_cold_high  ff_cold_wcs
=============================================================================================  ============  ===========
largest oxide voltage of a device of the core block (the quad and its kick drivers), V (1.32)  **1.361**     1.312
lowest n+ diffusion, V (-0.3)                                                                  -0.075        -0.036
highest p+ over its n-well, V (0.3)                                                            0.028         0.014
VB, V                                                                                          0.519         0.419
gate rise to VB - 10 mV, ps                                                                    185           109
gate fall to 50 mV, ps                                                                         130           104
plateau below VB, mV                                                                           0.7           3.9
=============================================================================================  ============  ===========

At ss_cold_high the largest oxide voltage is 1.361 V on a kicked pull-up (xq.x90, gate
K4 against its source on VB): the kick's depth follows VDD and VB is highest at ss and
-40 C, so K goes about 0.84 V below VSS while the source sits at 0.519 V. This is the
case that the second reading of the built gate switch (design review, Z2) put at about
1.29 V extracted by hand; the extracted quad gives 1.36 V, within 20 mV of the
schematic's 1.381 V. It is no CI corner, so it stands under crossings in
signoff/pending, and a locked corner at ss, 1.32 V and -40 C is asked for. The gate
reaches VB there (185 ps rise, 0.7 mV short), as it does at ff_cold_wcs.

LO buffer
---------

The figures are the block bench's (lo_buffer_block) in the same run.

========================  ========  ========  ========  ========  ==========  ===========  ===========  ===========
figure (budget)           fs_cold   fs_hot    sf_cold   sf_hot    ff_hot_low  ss_cold_bcs  ff_cold_wcs  fs_cold_wcs
========================  ========  ========  ========  ========  ==========  ===========  ===========  ===========
delay, ps (60)            41.9      39.3      41.1      37.9      19.5        39.8         27.6         50.9
delay for +20 mV, ps (2)  **2.06**  1.60      **2.03**  1.56      1.29        **2.68**     0.93         **2.02**
rise 20-80 %, ps (50)     43.9      **51.0**  44.8      **52.9**  **55.9**    47.3         41.5         42.2
fall 20-80 %, ps (50)     34.9      39.8      34.5      38.6      39.7        39.5         31.5         33.8
duty, % (47 to 53)        50.1      51.2      49.8      51.0      52.1        49.0         52.7         50.2
LOA/LOB swing, V (1.32)   1.070     1.064     1.075     1.069     1.066       1.070        1.310        1.072
LOA-LOB skew, ps          1.6       15.5      1.9       13.3      26.9        12.1         34.4         3.2
power, mW                 1.86      2.13      1.98      2.32      2.89        1.78         4.31         1.75
========================  ========  ========  ========  ========  ==========  ===========  ===========  ===========

The delay's supply sensitivity misses at the cold crossings for the reason of the
lo_delay_supply row (the input stage's PMOS reference current follows VDD through its
resistor), and the rise at the hot ones, where the slow output stage drives the
extracted core.

VB bias
-------

The figures are the block bench's (vb_bias_block) in the same run.

=============================  =========  ======  =======  ======  ==========  ===========  ===========  ===========
figure (budget)                fs_cold    fs_hot  sf_cold  sf_hot  ff_hot_low  ss_cold_bcs  ff_cold_wcs  fs_cold_wcs
=============================  =========  ======  =======  ======  ==========  ===========  ===========  ===========
follower gate, LO stopped, V   **0.140**  0.239   0.243    0.346   0.293       0.189        0.187        **0.142**
(0.15)
follower gate, LO running, V   **0.136**  0.237   0.239    0.344   0.291       0.185        0.184        **0.139**
(0.15)
amplifier tail V_SD, V (0.15)  0.169      0.246   0.198    0.280   0.264       **0.115**    0.290        0.203
VB source V_SD, V (0.15)       0.632      0.691   0.581    0.638   0.719       0.557        0.902        0.630
VB tone for 20 mV, mV          1.65       0.79    1.85     0.76    0.21        1.93         1.37         1.71
block start-up overshoot, %    27.4       6.3     20.9     3.8     3.8         24.7         21.5         28.2
block start-up settle, ns      800        720     770      750     700         720          820          950
=============================  =========  ======  =======  ======  ==========  ===========  ===========  ===========

The block bench models the core's switched load with an ideal source, so its start-up
figures and its VB tone only rank the corners; the locked rows come from the whole
mixer, whose VB tone is in the first table. The vb_bias block did not change with the
gate switch, and its figures at the old crossings equal those recorded before.

IF buffer
---------

The figures are the block bench's (if_buffer_block) in the same run.

=========================  =======  ======  =======  ======  ==========  ===========  ===========  ===========
figure (budget)            fs_cold  fs_hot  sf_cold  sf_hot  ff_hot_low  ss_cold_bcs  ff_cold_wcs  fs_cold_wcs
=========================  =======  ======  =======  ======  ==========  ===========  ===========  ===========
current source V_SD, V     0.418    0.485   0.480    0.553   0.585       0.386        0.749        0.418
(0.15)
gain with coupling (0.85)  0.897    0.890   0.898    0.892   0.889       0.892        0.905        0.900
output pole, MHz (400)     592      477     588      477     479         597          596          592
=========================  =======  ======  =======  ======  ==========  ===========  ===========  ===========

Mismatch and start-up cases
---------------------------

The replica's mismatch moves every device's current, so the conversion gain ran on 16
fixed mismatch seeds at ss_hot: `signoff sim crossings/ebemix.toml conv --corner ss_hot
--samples 16 -j 4 --out build/crossings/seeds`. It spans 8.77 to 8.94 dB
(sigma 0.050 dB over the 16 seeds) against 8.88 dB without mismatch, and the supply power
6.64 to 6.77 mW. ss_hot is the lowest-gain CI corner of the built circuit.

The start-up cases ran at tt on the startup bench, each with
`signoff sim crossings/ebemix.toml startup --corner tt --at NAME=VALUE`, the three side
by side, in the same tree. The locked run ramps VDD and IREF in 100 ns; here the ramp is
10 ns or 1 us, or the LO starts 500 ns after the supply.

=====================================  ==========  =========  ============
figure (limit)                         ramp 10 ns  ramp 1 us  LO at 500 ns
=====================================  ==========  =========  ============
VB settle from 90 % of VDD, ns (1000)  651         120        610
VB overshoot, % (10)                   **14.1**    6.9        **12.2**
IF settle from 90 % of VDD, ns (1000)  521         40         450
VB end against steady state, % (1)     0.026       0.026      0.004
IF end against steady state, dB (1)    0.001       0.001      not valid
=====================================  ==========  =========  ============

With the LO starting late, the bench's steady-state reference run also starts its LO at
500 ns, so its 300 ns window holds no IF and the IF comparison (204.0 dB) measures
nothing; the ramped run's own IF settles 450 ns after 90 % of VDD. With the 1 us ramp the
power-on hold releases before VDD is up, and VB follows the ramp (6.9 % overshoot). The
10 ns ramp and the late LO overshoot as the locked 100 ns ramp does at tt (14.0 %), the
open vb_startup_overshoot row.

The LO stopped and then started is the case that every steady-state bench starts from
(the operating point has no LO edges); vb_bias_block runs it too and meets its window
rows at every CI corner and at every crossing but fs_cold and fs_cold_wcs.

The transistor two-tone at tt, ss_cold and fs_cold is recorded in doc/twotone.rst.
