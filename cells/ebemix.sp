* Ebemix top level
.subckt ebemix VDD VSS RFP RFN LOP LON IFP IFN IREF TRIM2 TRIM1 TRIM0
XLO VDD VSS LOP LON LOA LOB lo_buffer
XCORE VDD VSS VB RFP RFN LOA LOB IFPC IFNC core
XBIAS VDD VSS IREF TRIM2 TRIM1 TRIM0 VB PBIAS VGB vb_bias
XIFB VDD VSS IFPC IFNC IFP IFN PBIAS VGB if_buffer
.ends ebemix
