if_buffer block testbench

.param dvdd=0 vgb=0.1 vtone=0.02
.param idc={(vdd-0.5)/2000} iif=57u ilo=20u
.option method=gear reltol=1e-4

* supplies, 10 MHz ripple tone for the transient
Vdd VDD 0 dc {vdd+dvdd} ac 0 sin({vdd+dvdd} {vtone} 10e6)
Vsense VDD VDDB 0
Vcore VCORE 0 dc {vdd+dvdd} ac 0 sin({vdd+dvdd} {vtone} 10e6)

* PBIAS diode as in the bias block
XMB PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=0.5u
IB PBIAS 0 25u
Vgb VGB 0 {vgb}

* core IF nodes, 2 kOhm loads to VDD and 0.25 pF pole caps
* The core current is a sink, so its DC sets the node near 0.5 V and its AC carries the
* 100 MHz IF (differential) and a 1.6 GHz LO residue (common mode).
RLP VCORE INPS 2k
RLN VCORE INNS 2k
CPP INPS 0 0.25p
CPN INNS 0 0.25p
IPD INPS 0 dc {idc} ac 1 0 sin({idc} {iif} 100e6)
IND INNS 0 dc {idc} ac 1 180 sin({idc} {-iif} 100e6)
IPL INPS 0 sin(0 {ilo} 1.6e9)
INL INNS 0 sin(0 {ilo} 1.6e9)
VSP INPS INP 0
VSN INNS INN 0

XDUT VDDB 0 INP INN OUTP OUTN PBIAS VGB if_buffer
CL OUTP OUTN 1p

.save v(VDD) v(VDDB) v(INP) v(INN) v(OUTP) v(OUTN) v(PBIAS) i(Vsense) i(VSP)

.control
set num_threads=1

* bias point
op
let vsd_p = v(VDDB) - v(OUTP)
let vsd_n = v(VDDB) - v(OUTN)
let vsd_min = min(vsd_p, vsd_n)
let power = v(VDD) * abs(i(Vsense)) * 1e3
let out_dc = v(OUTP)
let in_dc = v(INP)
let pbias_sg = v(VDD) - v(PBIAS)
echo "vsd_p_v = $&vsd_p"
echo "vsd_n_v = $&vsd_n"
echo "vsd_min_v = $&vsd_min"
echo "power_mw = $&power"
echo "out_dc_v = $&out_dc"
echo "in_dc_v = $&in_dc"
echo "pbias_vsg_v = $&pbias_sg"

* differential gain and input load at 100 MHz
ac lin 1 100e6 100e6
let gain = mag((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
let gain_db = 20 * log10(gain)
let cin = imag(i(VSP) / v(INP)) / (2 * pi * frequency) * 1e15
echo "gain = $&gain"
echo "gain_db = $&gain_db"
echo "cin_ff = $&cin"
set gain_ref = $&gain

* output pole, 1 MHz steps above the 30 MHz mid band
* Crossings come from counting points and interpolating, since meas would print its
* intermediate results in Hz beside the figures.
ac lin 1971 30e6 2e9
let h = mag((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
let h3 = h[0] / sqrt(2)
set h3_ref = $&h3
let above = floor(mean(h gt h3) * length(h) + 0.5) - 1
let next = above + 1
let h_before = h[$&above]
let h_after = h[$&next]
let pole_mhz = 30 + above + (h_before - h3) / (h_before - h_after)
echo "pole_mhz = $&pole_mhz"

* input high-pass corner, 10 kHz steps
ac lin 951 0.5e6 10e6
let h = mag((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
let below = floor(mean(h lt $h3_ref) * length(h) + 0.5) - 1
let next = below + 1
let h_before = h[$&below]
let h_after = h[$&next]
let corner_mhz = 0.5 + 0.01 * (below + ($h3_ref - h_before) / (h_after - h_before))
echo "hp_corner_mhz = $&corner_mhz"

* supply tone, 20 mV at 10 MHz, small signal
alter IPD acmag = 0
alter IND acmag = 0
alter Vdd acmag = 0.02
alter Vcore acmag = 0.02
ac lin 1 10e6 10e6
* Without mismatch the bench is symmetric, so the differential part is rounded to 1 nV.
let dm = floor(mag(v(OUTP) - v(OUTN)) * 1e9 + 0.5) / 1e3
let cm = mag(v(OUTP) + v(OUTN)) / 2 * 1e3
echo "vdd_dm_out_uv = $&dm"
echo "vdd_cm_out_mv = $&cm"
alter Vcore acmag = 0
ac lin 1 10e6 10e6
let cmb = mag(v(OUTP) + v(OUTN)) / 2 * 1e3
echo "vdd_cm_buffer_mv = $&cmb"
alter Vdd acmag = 0
alter IPD acmag = 1
alter IND acmag = 1

* static gain change for VDD +/- 20 mV
alterparam dvdd = 0.02
reset
ac lin 1 100e6 100e6
let gain_hi = mag((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
let gain_hi_pct = (gain_hi / $gain_ref - 1) * 100
echo "gain_vdd_hi_pct = $&gain_hi_pct"
alterparam dvdd = -0.02
reset
op
let vsd_vdd_lo = min(v(VDDB) - v(OUTP), v(VDDB) - v(OUTN))
echo "vsd_min_vdd_lo_v = $&vsd_vdd_lo"
ac lin 1 100e6 100e6
let gain_lo = mag((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
let gain_lo_pct = (gain_lo / $gain_ref - 1) * 100
echo "gain_vdd_lo_pct = $&gain_lo_pct"
alterparam dvdd = 0

* VGB at the ends of its range
alterparam vgb = 0.05
reset
op
let vsd_vgb_lo = min(v(VDDB) - v(OUTP), v(VDDB) - v(OUTN))
echo "vsd_min_vgb_050_v = $&vsd_vgb_lo"
ac lin 1 100e6 100e6
let gain_vgb_lo = mag((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
echo "gain_vgb_050 = $&gain_vgb_lo"
alterparam vgb = 0.15
reset
op
let vsd_vgb_hi = min(v(VDDB) - v(OUTP), v(VDDB) - v(OUTN))
echo "vsd_min_vgb_150_v = $&vsd_vgb_hi"
ac lin 1 100e6 100e6
let gain_vgb_hi = mag((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
echo "gain_vgb_150 = $&gain_vgb_hi"
alterparam vgb = 0.1
reset

* large signal with ripple, 100 mV IF per side, LO residue and VDD tone
* The window opens after eight time constants of the input high-pass, whose start-up
* step would otherwise leak into the 10 MHz bin. It holds 20000 points over whole
* periods of every tone and leaves out the end point, which would leak the IF there too.
tran 10p 599.99n 400n
linearize v(INP) v(INN) v(OUTP) v(OUTN)
let vod = v(OUTP) - v(OUTN)
let voc = (v(OUTP) + v(OUTN)) / 2
let vid = v(INP) - v(INN)
let phase10 = 2 * pi * 10e6 * time
let phase90 = 2 * pi * 90e6 * time
let phase100 = 2 * pi * 100e6 * time
let phase110 = 2 * pi * 110e6 * time
let phase1600 = 2 * pi * 1.6e9 * time
let od100 = 2 * sqrt(mean(vod * cos(phase100))^2 + mean(vod * sin(phase100))^2)
let id100 = 2 * sqrt(mean(vid * cos(phase100))^2 + mean(vid * sin(phase100))^2)
let od90 = 2 * sqrt(mean(vod * cos(phase90))^2 + mean(vod * sin(phase90))^2)
let od110 = 2 * sqrt(mean(vod * cos(phase110))^2 + mean(vod * sin(phase110))^2)
let od10 = 2 * sqrt(mean(vod * cos(phase10))^2 + mean(vod * sin(phase10))^2)
let oc10 = 2 * sqrt(mean(voc * cos(phase10))^2 + mean(voc * sin(phase10))^2)
let oc1600 = 2 * sqrt(mean(voc * cos(phase1600))^2 + mean(voc * sin(phase1600))^2)
let gain_tran = od100 / id100
let in_pk = id100 / 2 * 1e3
let sideband_rej = 20 * log10(od100 / max(od90, od110))
let tone_dm = od10 * 1e6
let tone_cm = oc10 * 1e3
let lo_cm = oc1600 * 1e3
echo "if_in_pk_mv = $&in_pk"
echo "gain_tran = $&gain_tran"
echo "sideband_rej_db = $&sideband_rej"
echo "tran_tone_dm_out_uv = $&tone_dm"
echo "tran_tone_cm_out_mv = $&tone_cm"
echo "lo_cm_out_mv = $&lo_cm"
.endc
.end
