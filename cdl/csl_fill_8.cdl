* ------------------------------------------------------------------------------
* csl_fill_8.cdl    fill of eight sites, VBC and VBP decoupling
* ------------------------------------------------------------------------------
.SUBCKT csl_fill_8 VDD VSS VBP VBC
*.PININFO VDD:B VSS:B VBP:B VBC:B
MCC VDD VBC VDD VDD sg13_lv_pmos w=3.48u l=0.86u ng=1
MCP VDD VBP VDD VDD sg13_lv_pmos w=3.48u l=1.71u ng=1
.ENDS
