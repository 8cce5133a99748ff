* ==============================================================================
* row_decoder.spice  4-to-16 row decoder, word-line drivers, replica row
* ==============================================================================
.subckt row_decoder A0 A1 A2 A3 RDEN WREN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RFOOT0 RFOOT1 RFOOT2 RFOOT3 RFOOT4 RFOOT5 RFOOT6 RFOOT7 RFOOT8 RFOOT9 RFOOT10 RFOOT11 RFOOT12 RFOOT13 RFOOT14 RFOOT15
+ REPL VHEADER VDD VSS

* predecode
Xpredecoder  A0 A1 A2 A3
+            pre0_0 pre0_1 pre0_2 pre0_3 pre1_0 pre1_1 pre1_2 pre1_3  VDD VSS  predecoder

* word-line supply header
Xheader      RDEN WREN vwl VHEADER  VDD VSS  wl_header

* rows, row r on PRE0 line r mod 4 and PRE1 line r div 4
Xrow0        pre0_0 pre1_0  RDEN WREN  WWL0  RWL0  RFOOT0   vwl  VDD VSS  row_cell
Xrow1        pre0_1 pre1_0  RDEN WREN  WWL1  RWL1  RFOOT1   vwl  VDD VSS  row_cell
Xrow2        pre0_2 pre1_0  RDEN WREN  WWL2  RWL2  RFOOT2   vwl  VDD VSS  row_cell
Xrow3        pre0_3 pre1_0  RDEN WREN  WWL3  RWL3  RFOOT3   vwl  VDD VSS  row_cell
Xrow4        pre0_0 pre1_1  RDEN WREN  WWL4  RWL4  RFOOT4   vwl  VDD VSS  row_cell
Xrow5        pre0_1 pre1_1  RDEN WREN  WWL5  RWL5  RFOOT5   vwl  VDD VSS  row_cell
Xrow6        pre0_2 pre1_1  RDEN WREN  WWL6  RWL6  RFOOT6   vwl  VDD VSS  row_cell
Xrow7        pre0_3 pre1_1  RDEN WREN  WWL7  RWL7  RFOOT7   vwl  VDD VSS  row_cell
Xrow8        pre0_0 pre1_2  RDEN WREN  WWL8  RWL8  RFOOT8   vwl  VDD VSS  row_cell
Xrow9        pre0_1 pre1_2  RDEN WREN  WWL9  RWL9  RFOOT9   vwl  VDD VSS  row_cell
Xrow10       pre0_2 pre1_2  RDEN WREN  WWL10 RWL10 RFOOT10  vwl  VDD VSS  row_cell
Xrow11       pre0_3 pre1_2  RDEN WREN  WWL11 RWL11 RFOOT11  vwl  VDD VSS  row_cell
Xrow12       pre0_0 pre1_3  RDEN WREN  WWL12 RWL12 RFOOT12  vwl  VDD VSS  row_cell
Xrow13       pre0_1 pre1_3  RDEN WREN  WWL13 RWL13 RFOOT13  vwl  VDD VSS  row_cell
Xrow14       pre0_2 pre1_3  RDEN WREN  WWL14 RWL14 RFOOT14  vwl  VDD VSS  row_cell
Xrow15       pre0_3 pre1_3  RDEN WREN  WWL15 RWL15 RFOOT15  vwl  VDD VSS  row_cell

* replica row
Xreplica     RDEN WREN REPL vwl  VDD VSS  replica_driver

.ends row_decoder
