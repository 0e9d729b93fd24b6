* pt_cell: one ID bit, a matched pair of cell devices

.subckt pt_cell BLP BLN GP GN CS VSS
* minimum-area pair so threshold mismatch dominates
* sources on the column's footed source line, bodies on VSS
XMP BLP GP CS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN BLN GN CS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pt_cell
