* ------------------------------------------------------------------------------
* csl_fill_4.cdl    fill of four sites, VBC decoupling
* ------------------------------------------------------------------------------
.SUBCKT csl_fill_4 VDD VSS VBP VBC
*.PININFO VDD:B VSS:B VBP:B VBC:B
MCC VDD VBC VDD VDD sg13_lv_pmos w=3.48u l=0.62u ng=1
.ENDS
