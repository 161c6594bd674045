Crossings
=========

The CI corners hold process, supply and temperature together. The crossings below are
the combinations that the specification's ranges also allow, where devices of one kind
move against the other or the passives move against the transistors. Each block's
shortest bench ran once at each crossing, on the extracted quad, from
crossings/ebemix.toml (`make crossings`, which runs the commands below one after the
other). The figures come from `signoff sim crossings/ebemix.toml conv lo_buffer_block
vb_bias_block if_buffer_block --corner fs_cold,fs_hot,sf_cold,sf_hot,ff_hot_low,
ss_cold_bcs,ff_cold_wcs --samples 0` on the commit "Layout script: coupling capacitor and
kick resistor sizes in one place; CI prints the open items and installs klayout's
module". Misses are in bold; none of these corners is a CI corner, so the misses are
listed under `crossings` in signoff/pending.

The crossings are: fs and sf at 1.08 V, cold (-40 C) and hot (85 C), with typical
passives; ff at 1.08 V and 85 C with bcs passives (ff_hot_low); ss at 1.08 V and -40 C
with bcs passives (ss_cold_bcs); ff at 1.32 V and -40 C with wcs passives (ff_cold_wcs).

Whole mixer
-----------

===================  =======  ======  =======  ========  ==========  ===========  ===========
figure (limit)       fs_cold  fs_hot  sf_cold  sf_hot    ff_hot_low  ss_cold_bcs  ff_cold_wcs
===================  =======  ======  =======  ========  ==========  ===========  ===========
conversion gain, dB  11.97    9.84    6.78     **4.35**  5.84        10.61        7.92
(at least 5)
supply power, mW     7.12     7.41    7.76     8.06      8.70        6.82         12.46
===================  =======  ======  =======  ========  ==========  ===========  ===========

At sf_hot the pull-up's weak state is too strong: VB sits near 0.5 V for the slow NMOS
while the fast PMOS's threshold is low, so the gate node loses its high impedance to the
RF (design notes, "Hold too strong at sf_hot"). The power row is judged at tt only; the
ff_cold_wcs figure is printed for the record.

LO buffer
---------

========================  ========  ======  ========  ========  ==========  ===========  ===========
figure (budget)           fs_cold   fs_hot  sf_cold   sf_hot    ff_hot_low  ss_cold_bcs  ff_cold_wcs
========================  ========  ======  ========  ========  ==========  ===========  ===========
delay, ps (60)            42.6      39.9    41.8      38.6      20.0        40.7         27.9
delay for +20 mV, ps (2)  **2.09**  1.62    **2.06**  1.58      1.33        **2.71**     0.95
rise 20-80 %, ps (50)     42.5      49.0    43.9      **51.5**  **54.0**    46.3         40.3
fall 20-80 %, ps (50)     35.4      40.3    35.1      39.2      39.8        40.2         31.3
duty, % (47 to 53)        50.1      51.2    49.8      51.1      52.2        49.0         52.8
output stress, V (1.32)   1.070     1.064   1.075     1.069     1.066       1.070        1.310
LOA-LOB skew, ps          1.6       15.9    1.9       13.6      27.4        12.2         34.7
power, mW                 1.86      2.13    1.99      2.32      2.89        1.78         4.32
========================  ========  ======  ========  ========  ==========  ===========  ===========

VB bias
-------

=============================  =========  ======  =======  ======  ==========  ===========  ===========
figure (budget)                fs_cold    fs_hot  sf_cold  sf_hot  ff_hot_low  ss_cold_bcs  ff_cold_wcs
=============================  =========  ======  =======  ======  ==========  ===========  ===========
follower gate, LO stopped, V   **0.140**  0.239   0.243    0.346   0.293       0.189        0.187
(0.15)
follower gate, LO running, V   **0.136**  0.237   0.239    0.344   0.291       0.185        0.184
(0.15)
amplifier tail V_SD, V (0.15)  0.169      0.246   0.198    0.280   0.264       **0.115**    0.290
VB source V_SD, V (0.15)       0.632      0.691   0.581    0.638   0.719       0.557        0.902
VB tone for 20 mV, mV          1.65       0.79    1.85     0.76    0.21        1.93         1.37
block start-up overshoot, %    27.4       6.3     20.9     3.8     3.8         24.7         21.5
block start-up settle, ns      800        720     770      750     700         720          820
=============================  =========  ======  =======  ======  ==========  ===========  ===========

The block bench models the core's switched load with an ideal source, so its start-up
figures only rank the corners; the locked start-up rows come from the whole mixer.

IF buffer
---------

=========================  =======  ======  =======  ======  ==========  ===========  ===========
figure (budget)            fs_cold  fs_hot  sf_cold  sf_hot  ff_hot_low  ss_cold_bcs  ff_cold_wcs
=========================  =======  ======  =======  ======  ==========  ===========  ===========
current source V_SD, V     0.418    0.485   0.480    0.553   0.585       0.386        0.749
(0.15)
gain with coupling (0.85)  0.897    0.890   0.898    0.892   0.889       0.892        0.905
output pole, MHz (400)     592      477     588      477     479         597          596
=========================  =======  ======  =======  ======  ==========  ===========  ===========

Mismatch and start-up cases
---------------------------

The start-up cases ran at tt on the startup bench, each with
`signoff sim crossings/ebemix.toml startup --corner tt --at NAME=VALUE` on the same
commit. The locked run ramps VDD and IREF in 100 ns; here the ramp is 10 ns or 1 us, or
the LO starts 500 ns after the supply.

=====================================  ==========  =========  ============
figure (limit)                         ramp 10 ns  ramp 1 us  LO at 500 ns
=====================================  ==========  =========  ============
VB settle from 90 % of VDD, ns (1000)  671         160        640
VB overshoot, % (10)                   **14.8**    9.95       **13.2**
IF settle from 90 % of VDD, ns (1000)  581         100        550
VB end against steady state, % (1)     0.034       0.034      0.006
IF end against steady state, dB (1)    0.002       0.002      not valid
=====================================  ==========  =========  ============

With the LO starting late, the bench's steady-state reference run also starts its LO at
500 ns, so its 300 ns window holds no IF and the IF comparison (203.6 dB) measures
nothing; the ramped run's own IF settles 550 ns after 90 % of VDD, 50 ns after the LO
starts. With the 1 us ramp the power-on hold releases before VDD is up, and VB follows
the ramp (9.95 % overshoot, just inside the limit). The LO stopped and then started is
the case that every steady-state bench starts from (the operating point has no LO
edges); vb_bias_block runs it too and meets its window rows at every CI corner and at
every crossing but fs_cold.

The replica's mismatch moves every device's current, so the conversion gain ran on 16
fixed mismatch seeds at ss_hot, the lowest-gain CI corner of the first cut:
`signoff sim crossings/ebemix.toml conv --corner ss_hot --samples 16`. It spans 9.34 to
9.54 dB (sigma 0.043 dB) against 9.45 dB without mismatch, and the supply power 6.86 to
7.04 mW.

The transistor two-tone at tt and ss_cold is recorded in doc/twotone.rst.
