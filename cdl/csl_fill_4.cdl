* ------------------------------------------------------------------------------
* csl_fill_4.cdl    fill of four sites, VBP decoupling
* ------------------------------------------------------------------------------
.SUBCKT csl_fill_4 VDD VSS VBP VBC
*.PININFO VDD:B VSS:B VBP:B VBC:B
MCP VDD VBP VDD VDD sg13_lv_pmos w=4u l=1.03u ng=1
.ENDS
