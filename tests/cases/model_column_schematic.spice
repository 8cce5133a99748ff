* column, schematic, two cells
.subckt column WBL WBLB RWL0 RWL1 RFOOT0 RFOOT1 PRE_B SO VDD VSS
Xcell0   WBL WBLB RBL 0 RWL0 RFOOT0 VDD VSS  bitcell
Xcell1   WBL WBLB RBL 0 RWL1 RFOOT1 VDD VSS  bitcell
Xprecharge  RBL PRE_B VDD VSS  precharge
Xsense      RBL SO VDD VSS  sense
.ends column
