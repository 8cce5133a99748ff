* column whose read bitline is named otherwise
.subckt column WBL WBLB RWL0 RWL1 RFOOT0 RFOOT1 PRE_B SO VDD VSS
Xcell0   WBL WBLB RBL_A 0 RWL0 RFOOT0 VDD VSS  bitcell
Xcell1   WBL WBLB RBL_A 0 RWL1 RFOOT1 VDD VSS  bitcell
Xprecharge  RBL_A PRE_B VDD VSS  precharge
Xsense      RBL_A SO VDD VSS  sense
.ends column
