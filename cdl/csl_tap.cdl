* ------------------------------------------------------------------------------
* csl_tap.cdl    well ties and bias-line decoupling
* ------------------------------------------------------------------------------
.SUBCKT csl_tap VDD VSS VBP VBC
*.PININFO VDD:B VSS:B VBP:B VBC:B
MCP VDD VBP VDD VDD sg13_lv_pmos w=4u l=1.01u ng=1
MCC VDD VBC VDD VDD sg13_lv_pmos w=3.48u l=1.6u ng=1
.ENDS
