* Ebemix blocks with the LO buffer's outputs held static, for frozen-quad analyses
* lo_state 0 turns phase A on (LOA low), 1 turns phase B on
.include cells/core.sp

.param lo_state=0
VLOA LOA 0 {lo_state*vdd}
VLOB LOB 0 {(1-lo_state)*vdd}

* differential RF, 1 V EMF in all
VRFP RFPS 0 DC 0 AC 0.5
VRFN RFNS 0 DC 0 AC 0.5 180
RRFP RFPS RFP 50
RRFN RFNS RFN 50

IREF VDD IREF 50u
VTRIM2 TRIM2 VDD 0
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0
CLOAD IFP IFN 1p

XBIAS VDD 0 IREF TRIM2 TRIM1 TRIM0 VB PBIAS VGB vb_bias
XCORE VDD 0 VB RFP RFN LOA LOB IFPC IFNC core
XIFB VDD 0 IFPC IFNC IFP IFN PBIAS VGB if_buffer
