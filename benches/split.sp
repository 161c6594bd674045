Ebemix supply split, 20 mV at 10 MHz on the supplies of chosen blocks
.include cells/core.sp

* Each block has a supply of its own, so the tone can sit on any set of them. The bits
* of toned pick the set: 1 LO buffer, 2 kick drivers, 4 vb_bias with IREF and the trim
* pins, 8 the quad's loads, 16 the IF buffer; 31 is the ripple bench's case.
.param toned=31
.param mask={toned}
.param tone_lo={20m * (floor(mask / 1) - 2 * floor(mask / 2))}
.param tone_kick={20m * (floor(mask / 2) - 2 * floor(mask / 4))}
.param tone_bias={20m * (floor(mask / 4) - 2 * floor(mask / 8))}
.param tone_loads={20m * (floor(mask / 8) - 2 * floor(mask / 16))}
.param tone_ifb={20m * (floor(mask / 16) - 2 * floor(mask / 32))}
VDDL VDDL 0 SIN({vdd} {tone_lo} 10meg)
VDDK VDDK 0 SIN({vdd} {tone_kick} 10meg)
VDDB VDDB 0 SIN({vdd} {tone_bias} 10meg)
VDDQ VDDQ 0 SIN({vdd} {tone_loads} 10meg)
VDDI VDDI 0 SIN({vdd} {tone_ifb} 10meg)

* RF, LO, bias and load as in the bench stimulus, the bias on the vb_bias supply
.param rf_emf=4.472m rf_hz=900meg
VRFP RFPS 0 SIN(0 {rf_emf} {rf_hz})
VRFN RFNS 0 SIN(0 {-rf_emf} {rf_hz})
RRFP RFPS RFP 50
RRFN RFNS RFN 50
VLOP LOPS 0 SIN(0 0.4472 800meg 0)
VLON LONS 0 SIN(0 -0.4472 800meg 0)
RLOP LOPS LOP 50
RLON LONS LON 50
IREF VDDB IREF 50u
VTRIM2 TRIM2 VDDB 0
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0
CLOAD IFP IFN 1p

* the top level and the core, one supply a block
XLO VDDL 0 LOP LON LOA LOB lo_buffer
XQ VDDQ 0 VB RFP RFN LOA LOB KA KB IFPC IFNC quad
XKA VDDK 0 LOB KA kick_driver
XKB VDDK 0 LOA KB kick_driver
XCIF IFPC IFNC cap_cmim w=8u l=8u
XCCMP IFPC 0 cap_cmim w=6u l=6u
XCCMN IFNC 0 cap_cmim w=6u l=6u
CWKA KA 0 10f
CWKB KB 0 10f
CWIFP IFPC 0 15f
CWIFN IFNC 0 15f
XBIAS VDDB 0 IREF TRIM2 TRIM1 TRIM0 VB PBIAS VGB vb_bias
XIFB VDDI 0 IFPC IFNC IFP IFN PBIAS VGB if_buffer

.option method=gear reltol=1e-4
.save v(IFP) v(IFN) v(VB)

.control
set num_threads=1
* the ripple bench's run and window
tran 1p 500n 0 5p
wrdata split.dat v(IFP) v(IFN)
wrdata split_vb.dat v(VB)
.endc
.end
