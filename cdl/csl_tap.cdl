* ------------------------------------------------------------------------------
* csl_tap.cdl    well ties and VBP decoupling
* ------------------------------------------------------------------------------
.SUBCKT csl_tap VDD VSS VBP
*.PININFO VDD:B VSS:B VBP:B
MC VDD VBP VDD VDD sg13_lv_pmos w=4u l=2.54u ng=1
.ENDS
